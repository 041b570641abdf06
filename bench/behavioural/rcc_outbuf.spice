* Behavioural output buffer
* Divide by 1 only; OUTSEL and BYPASS are not modelled.
.subckt rcc_outbuf CKIN REF OUTSEL1 OUTSEL0 BYPASS OUT_EN CLKOUT VDD VSS
bout drive VSS V = v(CKIN)*u(v(OUT_EN)-0.5*vdd)
rout drive CLKOUT 200
.ends

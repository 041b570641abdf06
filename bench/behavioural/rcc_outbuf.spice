* Behavioural output buffer
* Divide by 1 only; OUTSEL and the REF select are not modelled, and REF_SELD follows SEL_REF.
.subckt rcc_outbuf CKIN REF OUTSEL1 OUTSEL0 SEL_REF OUT_EN CLKOUT REF_SELD VDD VSS
rseld SEL_REF REF_SELD 1k
bout drive VSS V = v(CKIN)*u(v(OUT_EN)-0.5*vdd)
rout drive CLKOUT 200
.ends

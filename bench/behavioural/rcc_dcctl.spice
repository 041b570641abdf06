* Behavioural DC control
.subckt rcc_dcctl VCP VI REF VL VH DC_EN DC_FUP DC_FDN DC_FINE TRIM3 TRIM2 TRIM1 TRIM0 IBIAS CMP_HI CMP_LO VDD VSS
rbias IBIAS VSS 60k
* comparators latched on REF
bhi hi VSS V = vdd*u(v(VCP)-v(VH))
blo lo VSS V = vdd*u(v(VL)-v(VCP))
ain [hi lo REF] [dhi dlo dref] dc_adc
azero zero dc_zero
ahi dhi dref zero zero qhi qhib dc_dff
alo dlo dref zero zero qlo qlob dc_dff
aout [qhi qlo] [CMP_HI CMP_LO] dc_dac
* gated currents
bdn dn VSS V = min(1, u(v(CMP_HI)-0.5*vdd)*u(v(DC_EN)-0.5*vdd) + u(v(DC_FDN)-0.5*vdd))
bup up VSS V = min(1, u(v(CMP_LO)-0.5*vdd)*u(v(DC_EN)-0.5*vdd) + u(v(DC_FUP)-0.5*vdd))
bscale scale VSS V = 1 - 0.9375*u(v(DC_FINE)-0.5*vdd)
btrim trim VSS V = 1 + (8*u(v(TRIM3)-0.5*vdd) + 4*u(v(TRIM2)-0.5*vdd) + 2*u(v(TRIM1)-0.5*vdd) + u(v(TRIM0)-0.5*vdd) - 8)/32
birc VCP VSS I = 15e-6*v(scale)*(v(dn) - v(up))
bicomp VSS VI I = 15e-6/45*v(scale)*v(trim)*(v(dn) - v(up))
.model dc_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model dc_zero d_pulldown
.model dc_dff d_dff(clk_delay=100e-12 set_delay=100e-12 reset_delay=100e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model dc_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100e-12 t_fall=100e-12)
.ends

* Behavioural counter
* The modulus is the parameter beh_nhalf, not the NHALF pins.
.subckt rcc_count CKIN RUN_CK NHALF2 NHALF1 NHALF0 DIVOUT VDD VSS
.param beh_nhalf=8
ain [CKIN] [dck] count_adc
adiv dck dout count_div
aout [dout] [DIVOUT] count_dac
.model count_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model count_div d_fdiv(div_factor={beh_nhalf} high_cycles=1 i_count=0 rise_delay=100e-12 fall_delay=100e-12)
.model count_dac dac_bridge(out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12)
.ends

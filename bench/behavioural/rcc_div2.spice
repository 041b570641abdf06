* Behavioural divide by 2
.subckt rcc_div2 CKIN RUN CKOUT RUN_CK VDD VSS
* RUN passes straight to the counter; the stand-in divides from the start
rrun RUN RUN_CK 1k
ain [CKIN] [dck] div_adc
adiv dck dout div_half
aout [dout] [CKOUT] div_dac
.model div_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model div_half d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=60e-12 fall_delay=60e-12)
.model div_dac dac_bridge(out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12)
.ends

* Behavioural PFD
.subckt rcc_pfd REF FB LOOP_EN UP UPB DN DNB LD_NEAR LD_FAR VDD VSS
* The lock flags are not modelled and stay low.
rnear LD_NEAR VSS 1k
rfar LD_FAR VSS 1k
* sample inputs
aref [REF FB LOOP_EN] [dref dfb den] pfd_adc
* flops with a delayed reset
aone one pfd_one
azero zero pfd_zero
aup one dref zero clr dup dupb pfd_dff
adn one dfb zero clr ddn ddnb pfd_dff
aboth [dup ddn] both pfd_and
aen den nen pfd_inv
aclr [both nen] clr pfd_or
* outputs
aout [dup dupb ddn ddnb] [UP UPB DN DNB] pfd_dac
.model pfd_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model pfd_one d_pullup
.model pfd_zero d_pulldown
.model pfd_dff d_dff(clk_delay=50e-12 set_delay=50e-12 reset_delay=50e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model pfd_and d_and(rise_delay=250e-12 fall_delay=1e-12)
.model pfd_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50e-12 t_fall=50e-12)
.ends

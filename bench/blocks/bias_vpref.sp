* VPREF buffer impedance, step and load pulses
.param cext=0

vdd vdd 0 {vdd}

* impedance copy, driven by a test current
xz 0 z_cpp z_cpi z_dc z_vpref z_vl z_vh z_vipre z_vcppre vdd 0 rcc_bias
xdz1 z_cpp z_cpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdz2 z_cpi z_cpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdz3 z_dc z_dc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rfz z_vpref z_vp 34k
cpz z_vp 0 0.33p
clz z_vpref 0 {cext}
iz 0 z_vpref dc 0 ac 1

* step copy, reference tap forced through 100 Ohm
xs 0 s_cpp s_cpi s_dc s_vpref s_vl s_vh s_vipre s_vcppre vdd 0 rcc_bias
xds1 s_cpp s_cpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds2 s_cpi s_cpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds3 s_dc s_dc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rfs s_vpref s_vp 34k
cps s_vp 0 0.33p
cls s_vpref 0 {cext}
vstep s_in 0 pwl(0 {vdd/2} 1u {vdd/2} {1u+100p} {vdd/2+0.02} 2u {vdd/2+0.02} {2u+100p} {vdd/2})
rstep s_in s_vipre 100

* pulse copy, pump pulses on the far end of R
xp 0 p_cpp p_cpi p_dc p_vpref p_vl p_vh p_vipre p_vcppre vdd 0 rcc_bias
xdp1 p_cpp p_cpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp2 p_cpi p_cpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp3 p_dc p_dc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rfp p_vpref p_vp 34k
cpp p_vp 0 0.33p
clp p_vpref 0 {cext}
iup 0 p_vp pulse(0 10u 1u 100p 100p 10n 20n 40)
idn p_vp 0 pulse(0 10u 3u 100p 100p 10n 20n 40)

.options method=trap
.control
set num_threads=1
echo "bias_vpref: output noise"
noise v(z_vpref) iz dec 10 1e6 1e7
setplot noise1
let vpref_noise_1m_nv = 1e9*onoise_spectrum[0]
let vpref_noise_10m_nv = 1e9*onoise_spectrum[10]
print vpref_noise_1m_nv vpref_noise_10m_nv

save z_vpref s_vpref p_vpref
echo "bias_vpref: no external load"
ac dec 50 1k 1g
let z = mag(v(z_vpref))
meas ac zout_1m_c0 find z at=1e6
meas ac zout_20m_c0 find z at=20e6
meas ac zout_max_c0 max z from=1e3 to=20e6
meas ac zout_peak_c0 max z from=1e3 to=1e9
tran 0.2n 4.2u
meas tran step_low_c0 avg v(s_vpref) from=0.8u to=0.98u
meas tran step_high_c0 avg v(s_vpref) from=1.8u to=1.98u
meas tran step_peak_c0 max v(s_vpref) from=1u to=2u
meas tran step_dip_c0 min v(s_vpref) from=2u to=2.5u
let step_c0 = step_high_c0 - step_low_c0
let rise_error_c0 = abs(v(s_vpref) - step_high_c0) - 0.01*abs(step_c0)
let fall_error_c0 = abs(v(s_vpref) - step_low_c0) - 0.01*abs(step_c0)
meas tran rise_end_c0 when rise_error_c0=0 fall=last from=1u to=1.95u
meas tran fall_end_c0 when fall_error_c0=0 fall=last from=2u to=2.95u
meas tran pulse_rest_c0 avg v(p_vpref) from=0.8u to=0.98u
meas tran pulse_peak_c0 max v(p_vpref) from=1u to=3u
meas tran pulse_dip_c0 min v(p_vpref) from=3u to=4.2u
let step_gain_c0 = step_c0/0.02
let overshoot_up_pct_c0 = 100*(step_peak_c0 - step_high_c0)/step_c0
let overshoot_dn_pct_c0 = 100*(step_low_c0 - step_dip_c0)/step_c0
let settle_up_ns_c0 = (rise_end_c0 - 1u)*1e9
let settle_dn_ns_c0 = (fall_end_c0 - 2u)*1e9
let pulse_dev_up_mv_c0 = 1e3*(pulse_peak_c0 - pulse_rest_c0)
let pulse_dev_dn_mv_c0 = 1e3*(pulse_rest_c0 - pulse_dip_c0)
print step_gain_c0 overshoot_up_pct_c0 overshoot_dn_pct_c0 settle_up_ns_c0 settle_dn_ns_c0 pulse_dev_up_mv_c0 pulse_dev_dn_mv_c0

echo "bias_vpref: 2 pF external load"
alterparam cext=2p
reset
ac dec 50 1k 1g
let z = mag(v(z_vpref))
meas ac zout_1m_c2 find z at=1e6
meas ac zout_20m_c2 find z at=20e6
meas ac zout_max_c2 max z from=1e3 to=20e6
meas ac zout_peak_c2 max z from=1e3 to=1e9
tran 0.2n 4.2u
meas tran step_low_c2 avg v(s_vpref) from=0.8u to=0.98u
meas tran step_high_c2 avg v(s_vpref) from=1.8u to=1.98u
meas tran step_peak_c2 max v(s_vpref) from=1u to=2u
meas tran step_dip_c2 min v(s_vpref) from=2u to=2.5u
let step_c2 = step_high_c2 - step_low_c2
let rise_error_c2 = abs(v(s_vpref) - step_high_c2) - 0.01*abs(step_c2)
let fall_error_c2 = abs(v(s_vpref) - step_low_c2) - 0.01*abs(step_c2)
meas tran rise_end_c2 when rise_error_c2=0 fall=last from=1u to=1.95u
meas tran fall_end_c2 when fall_error_c2=0 fall=last from=2u to=2.95u
meas tran pulse_rest_c2 avg v(p_vpref) from=0.8u to=0.98u
meas tran pulse_peak_c2 max v(p_vpref) from=1u to=3u
meas tran pulse_dip_c2 min v(p_vpref) from=3u to=4.2u
let overshoot_up_pct_c2 = 100*(step_peak_c2 - step_high_c2)/step_c2
let overshoot_dn_pct_c2 = 100*(step_low_c2 - step_dip_c2)/step_c2
let settle_up_ns_c2 = (rise_end_c2 - 1u)*1e9
let settle_dn_ns_c2 = (fall_end_c2 - 2u)*1e9
let pulse_dev_up_mv_c2 = 1e3*(pulse_peak_c2 - pulse_rest_c2)
let pulse_dev_dn_mv_c2 = 1e3*(pulse_rest_c2 - pulse_dip_c2)
print overshoot_up_pct_c2 overshoot_dn_pct_c2 settle_up_ns_c2 settle_dn_ns_c2 pulse_dev_up_mv_c2 pulse_dev_dn_mv_c2

.endc
.end

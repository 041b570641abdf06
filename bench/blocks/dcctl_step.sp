* DC control steps on the scaled filter
* Set the supply, a separate one for the DC control block's power
vsup vdd 0 {vdd}
vsupdc vdddc 0 {vdd}
vipre vipre 0 {vdd/2}
vpd pd 0 0

* Take the levels and reference currents from rcc_bias, as in the macro
xbias pd ibcpp ibcpi ibias vpref vl vh vipre_bias vcppre_bias vdd 0 rcc_bias

* Preset VCP just under VH, then just over VL, then to mid-range
vcppre vcppre 0 pwl(0 {0.639*vdd-0.02} 255n {0.639*vdd-0.02} 255.1n {0.306*vdd+0.02} 470n {0.306*vdd+0.02} 470.1n {0.472*vdd})
vpre presetsrc 0 pwl(0 {vdd} 150n {vdd} 150.1n 0 260n 0 260.1n {vdd} 360n {vdd} 360.1n 0 480n 0 480.1n {vdd} 560n {vdd} 560.1n 0)
rpre presetsrc preset 1k

* Drive REF at 50 MHz, rising edges at 10 ns + k 20 ns
vref refsrc 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
rref refsrc ref 1k

* Enable the automatic events, then force coarse and fine events half a ns after a REF edge
* DC_FINE is driven as the logic drives a walk: it rises one cycle before the first fine event, holds
* through the walk, whose events come every second cycle, and falls on an edge with no event.
ven ensrc 0 pwl(0 {vdd} 470.45n {vdd} 470.55n 0)
vfdn fdnsrc 0 pwl(0 0 610.45n 0 610.55n {vdd} 630.45n {vdd} 630.55n 0 770.45n 0 770.55n {vdd} 790.45n {vdd} 790.55n 0
+ 810.45n 0 810.55n {vdd} 830.45n {vdd} 830.55n 0)
vfup fupsrc 0 pwl(0 0 690.45n 0 690.55n {vdd} 710.45n {vdd} 710.55n 0 910.45n 0 910.55n {vdd} 930.45n {vdd} 930.55n 0
+ 950.45n 0 950.55n {vdd} 970.45n {vdd} 970.55n 0)
vfine finesrc 0 pwl(0 0 750.45n 0 750.55n {vdd} 850.45n {vdd} 850.55n 0 890.45n 0 890.55n {vdd} 990.45n {vdd} 990.55n 0)
ren ensrc en 1k
rfdn fdnsrc fdn 1k
rfup fupsrc fup 1k
rfine finesrc fine 1k

* Set the trim code from the control section
vt3 t3src 0 {vdd}
vt2 t2src 0 0
vt1 t1src 0 0
vt0 t0src 0 0
rt3 t3src t3 1k
rt2 t2src t2 1k
rt1 t1src t1 1k
rt0 t0src t0 1k

* Nudge VCP across VH and VL between REF edges with 3 ns pump pulses
* The pump's bias falls to 6.2 uA at the cold crossings, where 3 ns still carry VCP past VH from its preset.
vup upsrc 0 pwl(0 0 190n 0 190.1n {vdd} 193.1n {vdd} 193.2n 0)
vupb upbsrc 0 pwl(0 {vdd} 190n {vdd} 190.1n 0 193.1n 0 193.2n {vdd})
vdn dnsrc 0 pwl(0 0 390n 0 390.1n {vdd} 393.1n {vdd} 393.2n 0)
vdnb dnbsrc 0 pwl(0 {vdd} 390n {vdd} 390.1n 0 393.1n 0 393.2n {vdd})
rup upsrc up 1k
rupb upbsrc upb 1k
rdn dnsrc dn 1k
rdnb dnbsrc dnb 1k

* Load VCP and VP with the pumps, code 8, the proportional one idle
xcpi up upb dn dnb vdd 0 0 0 ibcpi vcp vdd 0 rcc_cp_int
xcpp 0 vdd 0 vdd vdd 0 0 0 ibcpp vp vdd 0 rcc_cp_prop

* Load VI and VP with the input devices of rcc_vco and their diode
xmvi sum vi svi 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrvh svi 0 0 sky130_fd_pr__res_high_po w=0.35 l=80.32
xmvp sum vp svp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrph svp 0 0 sky130_fd_pr__res_high_po w=0.35 l=245.90
xmsum sum sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

xfilter vcp vi vp vpref vipre vcppre preset vdd 0 rcc_filter

* The ammeters carry the charge of Irc and Icomp
vmrc vcp vcpdc 0
vmcomp vi vidc 0
xdcctl vcpdc vidc ref vl vh en fup fdn fine t3 t2 t1 t0 ibias cmphi cmplo vdddc 0 rcc_dcctl
chi cmphi 0 10f
clo cmplo 0 10f

.options method=trap
.control
set num_threads=1
op
let supply = v(vdd)
set sup = "$&supply"

* Run the whole sequence at TRIM = 8
echo "dcctl_step: TRIM = 8, automatic and forced events"
tran 0.2n 1030n
meas tran vi_ad0 find v(vi) at=205n
meas tran vi_ad1 find v(vi) at=250n
meas tran vcp_ad0 find v(vcp) at=205n
meas tran vcp_ad1 find v(vcp) at=250n
meas tran vi_ad_max max v(vi) from=206n to=240n
meas tran vi_ad_min min v(vi) from=206n to=240n
meas tran vi_au0 find v(vi) at=405n
meas tran vi_au1 find v(vi) at=450n
meas tran vcp_au0 find v(vcp) at=405n
meas tran vcp_au1 find v(vcp) at=450n
meas tran vi_au_max max v(vi) from=406n to=440n
meas tran vi_au_min min v(vi) from=406n to=440n
meas tran vi_fd0 find v(vi) at=605n
meas tran vi_fd1 find v(vi) at=650n
meas tran vcp_fd0 find v(vcp) at=605n
meas tran vcp_fd1 find v(vcp) at=650n
meas tran vi_fu0 find v(vi) at=685n
meas tran vi_fu1 find v(vi) at=730n
meas tran vcp_fu0 find v(vcp) at=685n
meas tran vcp_fu1 find v(vcp) at=730n
meas tran vi_fr0 find v(vi) at=745n
meas tran vi_fr1 find v(vi) at=765n
meas tran vcp_fr0 find v(vcp) at=745n
meas tran vcp_fr1 find v(vcp) at=765n
meas tran q_rc_fr integ i(vmrc) from=745n to=765n
meas tran q_comp_fr integ i(vmcomp) from=745n to=765n
meas tran vi_nd2 find v(vi) at=805n
meas tran vcp_nd2 find v(vcp) at=805n
meas tran vi_nd3 find v(vi) at=845n
meas tran vcp_nd3 find v(vcp) at=845n
meas tran vi_ff1 find v(vi) at=885n
meas tran vcp_ff1 find v(vcp) at=885n
meas tran q_rc_ff integ i(vmrc) from=845n to=885n
meas tran q_comp_ff integ i(vmcomp) from=845n to=885n
meas tran vi_gr1 find v(vi) at=905n
meas tran vcp_gr1 find v(vcp) at=905n
meas tran q_rc_gr integ i(vmrc) from=885n to=905n
meas tran q_comp_gr integ i(vmcomp) from=885n to=905n
meas tran vi_nu2 find v(vi) at=945n
meas tran vcp_nu2 find v(vcp) at=945n
meas tran vi_nu3 find v(vi) at=985n
meas tran vcp_nu3 find v(vcp) at=985n
meas tran vi_gf1 find v(vi) at=1025n
meas tran vcp_gf1 find v(vcp) at=1025n
meas tran q_rc_gf integ i(vmrc) from=985n to=1025n
meas tran q_comp_gf integ i(vmcomp) from=985n to=1025n
meas tran idd_idle avg i(vsupdc) from=575n to=605n
meas tran idd_event avg i(vsupdc) from=611n to=630n

let vcp_auto_down_mv = (vcp_ad1 - vcp_ad0)*1000
let vi_auto_down_mv = (vi_ad1 - vi_ad0)*1000
let vcp_auto_up_mv = (vcp_au1 - vcp_au0)*1000
let vi_auto_up_mv = (vi_au1 - vi_au0)*1000
let vi_peak_down_mv = max(abs(vi_ad_max - vi_ad0), abs(vi_ad_min - vi_ad0))*1000
let vi_peak_up_mv = max(abs(vi_au_max - vi_au0), abs(vi_au_min - vi_au0))*1000
let vcp_forced_down_mv = (vcp_fd1 - vcp_fd0)*1000
let vi_forced_down_mv = (vi_fd1 - vi_fd0)*1000
let vcp_forced_up_mv = (vcp_fu1 - vcp_fu0)*1000
let vi_forced_up_mv = (vi_fu1 - vi_fu0)*1000
let vcp_fine_rise_down_mv = (vcp_fr1 - vcp_fr0)*1000
let vi_fine_rise_down_mv = (vi_fr1 - vi_fr0)*1000
let q_vcp_fine_rise_down_fc = 0 - q_rc_fr*1e15
let q_vi_fine_rise_down_fc = 0 - q_comp_fr*1e15
let vcp_fine_down_first_mv = (vcp_nd2 - vcp_fr1)*1000
let vi_fine_down_first_mv = (vi_nd2 - vi_fr1)*1000
let vcp_fine_down_later_mv = (vcp_nd3 - vcp_nd2)*1000
let vi_fine_down_later_mv = (vi_nd3 - vi_nd2)*1000
let vcp_fine_fall_down_mv = (vcp_ff1 - vcp_nd3)*1000
let vi_fine_fall_down_mv = (vi_ff1 - vi_nd3)*1000
let q_vcp_fine_fall_down_fc = 0 - q_rc_ff*1e15
let q_vi_fine_fall_down_fc = 0 - q_comp_ff*1e15
let vcp_fine_rise_up_mv = (vcp_gr1 - vcp_ff1)*1000
let vi_fine_rise_up_mv = (vi_gr1 - vi_ff1)*1000
let q_vcp_fine_rise_up_fc = 0 - q_rc_gr*1e15
let q_vi_fine_rise_up_fc = 0 - q_comp_gr*1e15
let vcp_fine_up_first_mv = (vcp_nu2 - vcp_gr1)*1000
let vi_fine_up_first_mv = (vi_nu2 - vi_gr1)*1000
let vcp_fine_up_later_mv = (vcp_nu3 - vcp_nu2)*1000
let vi_fine_up_later_mv = (vi_nu3 - vi_nu2)*1000
let vcp_fine_fall_up_mv = (vcp_gf1 - vcp_nu3)*1000
let vi_fine_fall_up_mv = (vi_gf1 - vi_nu3)*1000
let q_vcp_fine_fall_up_fc = 0 - q_rc_gf*1e15
let q_vi_fine_fall_up_fc = 0 - q_comp_gf*1e15
let vi_fine_worst_mv = max(max(abs(vi_fine_down_first_mv), abs(vi_fine_down_later_mv)), max(abs(vi_fine_up_first_mv), abs(vi_fine_up_later_mv)))
let power_idle_uw = (0 - idd_idle)*$sup*1e6
let power_event_uw = (0 - idd_event)*$sup*1e6
echo "vcp_auto_down_mv = $&vcp_auto_down_mv"
echo "vi_auto_down_mv = $&vi_auto_down_mv"
echo "vcp_auto_up_mv = $&vcp_auto_up_mv"
echo "vi_auto_up_mv = $&vi_auto_up_mv"
echo "vi_peak_down_mv = $&vi_peak_down_mv"
echo "vi_peak_up_mv = $&vi_peak_up_mv"
echo "vcp_forced_down_mv = $&vcp_forced_down_mv"
echo "vi_forced_down_mv = $&vi_forced_down_mv"
echo "vcp_forced_up_mv = $&vcp_forced_up_mv"
echo "vi_forced_up_mv = $&vi_forced_up_mv"
echo "vcp_fine_rise_down_mv = $&vcp_fine_rise_down_mv"
echo "vi_fine_rise_down_mv = $&vi_fine_rise_down_mv"
echo "q_vcp_fine_rise_down_fc = $&q_vcp_fine_rise_down_fc"
echo "q_vi_fine_rise_down_fc = $&q_vi_fine_rise_down_fc"
echo "vcp_fine_down_first_mv = $&vcp_fine_down_first_mv"
echo "vi_fine_down_first_mv = $&vi_fine_down_first_mv"
echo "vcp_fine_down_later_mv = $&vcp_fine_down_later_mv"
echo "vi_fine_down_later_mv = $&vi_fine_down_later_mv"
echo "vcp_fine_fall_down_mv = $&vcp_fine_fall_down_mv"
echo "vi_fine_fall_down_mv = $&vi_fine_fall_down_mv"
echo "q_vcp_fine_fall_down_fc = $&q_vcp_fine_fall_down_fc"
echo "q_vi_fine_fall_down_fc = $&q_vi_fine_fall_down_fc"
echo "vcp_fine_rise_up_mv = $&vcp_fine_rise_up_mv"
echo "vi_fine_rise_up_mv = $&vi_fine_rise_up_mv"
echo "q_vcp_fine_rise_up_fc = $&q_vcp_fine_rise_up_fc"
echo "q_vi_fine_rise_up_fc = $&q_vi_fine_rise_up_fc"
echo "vcp_fine_up_first_mv = $&vcp_fine_up_first_mv"
echo "vi_fine_up_first_mv = $&vi_fine_up_first_mv"
echo "vcp_fine_up_later_mv = $&vcp_fine_up_later_mv"
echo "vi_fine_up_later_mv = $&vi_fine_up_later_mv"
echo "vcp_fine_fall_up_mv = $&vcp_fine_fall_up_mv"
echo "vi_fine_fall_up_mv = $&vi_fine_fall_up_mv"
echo "q_vcp_fine_fall_up_fc = $&q_vcp_fine_fall_up_fc"
echo "q_vi_fine_fall_up_fc = $&q_vi_fine_fall_up_fc"
echo "vi_fine_worst_mv = $&vi_fine_worst_mv"
echo "power_idle_uw = $&power_idle_uw"
echo "power_event_uw = $&power_event_uw"

* Repeat the automatic events at TRIM = 8 with VI near both ends of its window
* The trimmed step is the filter bench's, which follows the logic's trim.
echo "dcctl_step: VI preset to 0.55 V"
alter vipre dc = 0.55
tran 0.2n 460n
meas tran swd0 find v(vi) at=205n
meas tran swd1 find v(vi) at=250n
meas tran swu0 find v(vi) at=405n
meas tran swu1 find v(vi) at=450n
let stepdown = (swd1 - swd0)*1000
let stepup = (swu1 - swu0)*1000
echo "vi_auto_down_mv_vi_low = $&stepdown"
echo "vi_auto_up_mv_vi_low = $&stepup"
echo "dcctl_step: VI preset to 1.25 V"
alter vipre dc = 1.25
tran 0.2n 460n
meas tran swd0 find v(vi) at=205n
meas tran swd1 find v(vi) at=250n
meas tran swu0 find v(vi) at=405n
meas tran swu1 find v(vi) at=450n
let stepdown = (swd1 - swd0)*1000
let stepup = (swu1 - swu0)*1000
echo "vi_auto_down_mv_vi_high = $&stepdown"
echo "vi_auto_up_mv_vi_high = $&stepup"
.endc
.end

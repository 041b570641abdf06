* DC control currents held steady
* Set the supplies and levels
vsup vdd 0 {vdd}
vpd pd 0 0

* Take the levels and reference current from rcc_bias, pumps' outputs loaded by their diodes
xbias pd ibcpp ibcpi ibias vpref vl vh vipre vcppre vdd 0 rcc_bias
xdcpp ibcpp ibcpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcpi ibcpi ibcpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Hold both filter nodes with sources that read the currents
vcp vcp 0 {0.6389*vdd}
vvi vi 0 0.9

* Drive REF at 50 MHz, because the recentring current's reference is switched by it
vref refsrc 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
rref refsrc ref 1k

* Park the controls, reset trim code
ven en 0 0
vfdn fdn 0 0
vfup fup 0 0
vfine fine 0 0
vt3 t3 0 {vdd}
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

xdcctl vcp vi ref vl vh en fup fdn fine t3 t2 t1 t0 ibias cmphi cmplo vdd 0 rcc_dcctl

.options method=trap
.control
set num_threads=1
op
let supply = v(vdd)
set sup = "$&supply"
let vlvalue = v(vl)
let vhvalue = v(vh)
set vlow = "$&vlvalue"
set vhigh = "$&vhvalue"
let ibdc_ua = @m.xdcctl.xmref.msky130_fd_pr__nfet_01v8[id]*1e6
echo "ibdc_ua = $&ibdc_ua"

* Each reading holds its event for 60 REF periods and averages the last five
* The NMOS Icomp mirror settles with a time constant of about five periods after REF starts, and
* takes a microsecond at the hot crossings, where the operating point's IBIAS copy is twice the running
* current. A whole number of periods takes out the reference's ripple.

* Force a down event with VCP at VH, REF still low at the operating point
echo "dcctl_current: down event with REF stopped"
alter vfdn dc = $sup
alter vcp dc = $vhigh
op
let irc_stopped_ua = -i(vcp)*1e6
echo "irc_stopped_ua = $&irc_stopped_ua"
set irc_stopped = "$&irc_stopped_ua"

* Force a down event with VCP at VH, REF running
echo "dcctl_current: down event, coarse and fine"
save all @m.xdcctl.xmrn.msky130_fd_pr__nfet_01v8[id]
tran 0.2n 1210n
meas tran q_rc avg i(vcp) from=1110n to=1210n
meas tran q_comp avg i(vvi) from=1110n to=1210n
meas tran q_ref avg @m.xdcctl.xmrn.msky130_fd_pr__nfet_01v8[id] from=1110n to=1210n
let iref_ua = q_ref*1e6
echo "iref_ua = $&iref_ua"
let irc_down_ua = -q_rc*1e6
let icomp_down_ua = q_comp*1e6
let ratio_down = irc_down_ua/icomp_down_ua
let irc_stopped_pct = ($irc_stopped/irc_down_ua - 1)*100
echo "irc_down_ua = $&irc_down_ua"
echo "icomp_down_ua = $&icomp_down_ua"
echo "ratio_down = $&ratio_down"
echo "irc_stopped_pct = $&irc_stopped_pct"
set irc_coarse = "$&irc_down_ua"
set icomp_coarse = "$&icomp_down_ua"

* Measure the compensating current across the VI window
alter vvi dc = 0.5
tran 0.2n 1210n
meas tran q_comp avg i(vvi) from=1110n to=1210n
let icomp_low = q_comp*1e6
set icomp_at_low = "$&icomp_low"
alter vvi dc = 1.3
tran 0.2n 1210n
meas tran q_comp avg i(vvi) from=1110n to=1210n
let icomp_down_span_pct = (q_comp*1e6 - $icomp_at_low)/$icomp_coarse*100
echo "icomp_down_span_pct = $&icomp_down_span_pct"
alter vvi dc = 0.9

* Measure the recentring current after VCP moves by one event
let lowered = $vhigh - 0.3
alter vcp dc = $&lowered
tran 0.2n 1210n
meas tran q_rc avg i(vcp) from=1110n to=1210n
let irc_down_span_pct = ($irc_coarse + q_rc*1e6)/$irc_coarse*100
echo "irc_down_span_pct = $&irc_down_span_pct"
alter vcp dc = $vhigh

* Divide by 16 in fine mode
alter vfine dc = $sup
tran 0.2n 1210n
meas tran q_rc avg i(vcp) from=1110n to=1210n
meas tran q_comp avg i(vvi) from=1110n to=1210n
let fine_division_irc_down = $irc_coarse/(-q_rc*1e6)
let fine_division_icomp_down = $icomp_coarse/(q_comp*1e6)
echo "fine_division_irc_down = $&fine_division_irc_down"
echo "fine_division_icomp_down = $&fine_division_icomp_down"
alter vfine dc = 0
alter vfdn dc = 0

* Force an up event with VCP at VL
echo "dcctl_current: up event, coarse and fine"
alter vfup dc = $sup
alter vcp dc = $vlow
tran 0.2n 1210n
meas tran q_rc avg i(vcp) from=1110n to=1210n
meas tran q_comp avg i(vvi) from=1110n to=1210n
let irc_up_ua = q_rc*1e6
let icomp_up_ua = -q_comp*1e6
let ratio_up = irc_up_ua/icomp_up_ua
echo "irc_up_ua = $&irc_up_ua"
echo "icomp_up_ua = $&icomp_up_ua"
echo "ratio_up = $&ratio_up"
set irc_coarse = "$&irc_up_ua"
set icomp_coarse = "$&icomp_up_ua"
alter vvi dc = 0.5
tran 0.2n 1210n
meas tran q_comp avg i(vvi) from=1110n to=1210n
let icomp_low = -q_comp*1e6
set icomp_at_low = "$&icomp_low"
alter vvi dc = 1.3
tran 0.2n 1210n
meas tran q_comp avg i(vvi) from=1110n to=1210n
let icomp_up_span_pct = (-q_comp*1e6 - $icomp_at_low)/$icomp_coarse*100
echo "icomp_up_span_pct = $&icomp_up_span_pct"
alter vvi dc = 0.9
let raised = $vlow + 0.3
alter vcp dc = $&raised
tran 0.2n 1210n
meas tran q_rc avg i(vcp) from=1110n to=1210n
let irc_up_span_pct = ($irc_coarse - q_rc*1e6)/$irc_coarse*100
echo "irc_up_span_pct = $&irc_up_span_pct"
alter vcp dc = $vlow
alter vfine dc = $sup
tran 0.2n 1210n
meas tran q_rc avg i(vcp) from=1110n to=1210n
meas tran q_comp avg i(vvi) from=1110n to=1210n
let fine_division_irc_up = $irc_coarse/(q_rc*1e6)
let fine_division_icomp_up = $icomp_coarse/(-q_comp*1e6)
echo "fine_division_irc_up = $&fine_division_irc_up"
echo "fine_division_icomp_up = $&fine_division_icomp_up"
alter vfine dc = 0

* Measure the trim range at the end codes, relative to TRIM = 8
echo "dcctl_current: trim range"
alter vt3 dc = 0
tran 0.2n 1210n
meas tran q_comp avg i(vvi) from=1110n to=1210n
let trim_code0_pct = (-q_comp*1e6/$icomp_coarse - 1)*100
echo "trim_code0_pct = $&trim_code0_pct"
alter vt3 dc = $sup
alter vt2 dc = $sup
alter vt1 dc = $sup
alter vt0 dc = $sup
tran 0.2n 1210n
meas tran q_comp avg i(vvi) from=1110n to=1210n
let trim_code15_pct = (-q_comp*1e6/$icomp_coarse - 1)*100
echo "trim_code15_pct = $&trim_code15_pct"
.endc
.end

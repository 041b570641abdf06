* DC control thresholds and recentring under a steady pump
* Set the supplies and levels
vsup vdd 0 {vdd}
vpref vpref 0 {vdd/2}
vipre vipre 0 {vdd/2}
vcppre vcppre 0 {0.472*vdd}
vpd pd 0 0

* Take the levels and reference currents from rcc_bias, one copy for each DC control
xbias pd ibcpp ibcpi ibias vpref_bias vl vh vipre_bias vcppre_bias vdd 0 rcc_bias
xbias2 pd ibcpp2 ibcpi2 ibias2 vpref_bias2 vl2 vh2 vipre_bias2 vcppre_bias2 vdd 0 rcc_bias
xdcpp ibcpp ibcpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcpi ibcpi ibcpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcpp2 ibcpp2 ibcpp2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcpi2 ibcpi2 ibcpi2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Preset for 100 ns, then run with DC_EN high
vpre presetsrc 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
rpre presetsrc preset 1k
vref refsrc 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
rref refsrc ref 1k
ven ensrc 0 pwl(0 0 110.45n 0 110.55n {vdd})
ren ensrc en 1k

* Park the controls at the reset trim code
rfdn 0 fdn 1k
rfup 0 fup 1k
rfine 0 fine 1k
vt3 t3src 0 {vdd}
rt3 t3src t3 1k
rt2 0 t2 1k
rt1 0 t1 1k
rt0 0 t0 1k

* Run the integral pump at 0.07 V a cycle, the acquisition bound, up for 1 us and then down
ipump 0 vcp pwl(0 0 110n 0 110.1n 3.6u 1110n 3.6u 1110.1n -3.6u)

xfilter vcp vi vp vpref vipre vcppre preset vdd 0 rcc_filter
xdcctl vcp vi ref vl vh en fup fdn fine t3 t2 t1 t0 ibias cmphi cmplo vdd 0 rcc_dcctl
chi cmphi 0 10f
clo cmplo 0 10f

* Ramp a second copy slowly through VL and then VH, REF parked
* The ladder's taps are 11/36 and 23/36 of VDD.
vcpstatic vcpstatic 0 pwl(0 {0.3056*vdd-0.04} 100n {0.3056*vdd-0.04} 700n {0.3056*vdd+0.04} 1300n {0.3056*vdd-0.04}
+ 1350n {0.6389*vdd-0.04} 1950n {0.6389*vdd+0.04} 2550n {0.6389*vdd-0.04})
vvistatic vistatic 0 0.9
xstatic vcpstatic vistatic 0 vl2 vh2 0 0 0 0 t3 t2 t1 t0 ibias2 hs ls vdd 0 rcc_dcctl

.options method=trap
.control
set num_threads=1
op
let supply = v(vdd)
set sup = "$&supply"
let halfvalue = supply/2
set half = "$&halfvalue"
let vlvalue = v(vl)
let vhvalue = v(vh)
let ibdc_ua = @m.xdcctl.xmref.msky130_fd_pr__nfet_01v8[id]*1e6
echo "ibdc_ua = $&ibdc_ua"
set vlow = "$&vlvalue"
set vhigh = "$&vhvalue"

* Run the pump against the recentring, up then down
echo "dcctl_trip: thresholds on slow ramps, pump stuck up, then down"
save all @m.xdcctl.xmrn.msky130_fd_pr__nfet_01v8[id]
tran 0.2n 2550n

* Read the switched-capacitor reference before DC_EN rises
meas tran iref avg @m.xdcctl.xmrn.msky130_fd_pr__nfet_01v8[id] from=90n to=110n
let iref_ua = iref*1e6
echo "iref_ua = $&iref_ua"

* Average the crossings of the ramps up and down, so the comparator delay cancels
* The comparator outputs are low while an event is due
meas tran t_low_fall when v(xstatic.low_out)=$half rise=1
meas tran t_low_rise when v(xstatic.low_out)=$half fall=1 from=700n
meas tran t_high_rise when v(xstatic.high_out)=$half fall=1 from=1350n
meas tran t_high_fall when v(xstatic.high_out)=$half rise=1 from=1950n
meas tran vl_up find v(vcpstatic) at=t_low_fall
meas tran vl_down find v(vcpstatic) at=t_low_rise
meas tran vh_up find v(vcpstatic) at=t_high_rise
meas tran vh_down find v(vcpstatic) at=t_high_fall
let trip_low_mv = (vl_up + vl_down)*500
let trip_high_mv = (vh_up + vh_down)*500
let offset_low_mv = trip_low_mv - 1000*$vlow
let offset_high_mv = trip_high_mv - 1000*$vhigh
let spread_low_mv = (vl_up - vl_down)*1000
let spread_high_mv = (vh_up - vh_down)*1000
echo "trip_low_mv = $&trip_low_mv"
echo "offset_low_mv = $&offset_low_mv"
echo "spread_low_mv = $&spread_low_mv"
echo "trip_high_mv = $&trip_high_mv"
echo "offset_high_mv = $&offset_high_mv"
echo "spread_high_mv = $&spread_high_mv"

meas tran vcp_max_up max v(vcp) from=300n to=1100n
meas tran vcp_min_up min v(vcp) from=300n to=1100n
meas tran hi_duty avg v(cmphi) from=300n to=1100n
meas tran vcp_max_down max v(vcp) from=1300n to=2500n
meas tran vcp_min_down min v(vcp) from=1300n to=2500n
meas tran lo_duty avg v(cmplo) from=1300n to=2500n
* Look for the first event after DC_EN rises, because each SR latch starts in either state
meas tran t_first when v(cmphi)=$half rise=1 from=120n
meas tran t_gate when v(xdcctl.down)=$half rise=1 from=120n
let edge = floor((t_first - 10n)/20n)*20n + 10n
let cmp_delay_ns = (t_first - edge)*1e9
meas tran step_v0 find v(vcp) at=edge
let edge_after = edge + 20n
meas tran step_v1 find v(vcp) at=edge_after
let vcp_event_step_mv = (step_v1 - step_v0 - 0.07)*1000
let window_mv = ($vhigh - $vlow)*1000
echo "vcp_event_step_mv = $&vcp_event_step_mv"
echo "window_mv = $&window_mv"

* Take the first up event of the falling half the same way
meas tran t_first_up when v(cmplo)=$half rise=1 from=1120n
let edge_up = floor((t_first_up - 10n)/20n)*20n + 10n
meas tran up_v0 find v(vcp) at=edge_up
let edge_up_after = edge_up + 20n
meas tran up_v1 find v(vcp) at=edge_up_after
let vcp_event_step_up_mv = (up_v1 - up_v0 + 0.07)*1000
echo "vcp_event_step_up_mv = $&vcp_event_step_up_mv"

* Compare the larger step with the window
let step_largest_mv = max(abs(vcp_event_step_mv), abs(vcp_event_step_up_mv))
let step_window_pct = step_largest_mv/window_mv*100
let step_margin_mv = window_mv - step_largest_mv
echo "step_window_pct = $&step_window_pct"
echo "step_margin_mv = $&step_margin_mv"
let switch_delay_ns = (t_gate - edge)*1e9
let event_duty_up = hi_duty/$sup
let event_duty_down = lo_duty/$sup
let vcp_peak_over_vh_mv = (vcp_max_up - $vhigh)*1000
let vcp_peak_under_vl_mv = ($vlow - vcp_min_down)*1000
echo "vcp_peak_over_vh_mv = $&vcp_peak_over_vh_mv"
echo "vcp_min_up_v = $&vcp_min_up"
echo "vcp_peak_under_vl_mv = $&vcp_peak_under_vl_mv"
echo "vcp_max_down_v = $&vcp_max_down"
echo "event_duty_up = $&event_duty_up"
echo "event_duty_down = $&event_duty_down"
echo "cmp_delay_ns = $&cmp_delay_ns"
echo "switch_delay_ns = $&switch_delay_ns"
.endc
.end

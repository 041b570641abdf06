* Filter preset settling
* Set the bench levels, moved away and back while the switches are open
vsup vdd 0 {vdd}
vpref vpref 0 {vdd/2}
vipre vipre 0 pwl(0 1.3 150n 1.3 150.1n {vdd/2} 720n {vdd/2} 720.1n 0.5 1050n 0.5 1050.1n {vdd/2})
vcppre vcppre 0 pwl(0 1.5 150n 1.5 150.1n {0.472*vdd} 720n {0.472*vdd} 720.1n 0.2 1050n 0.2 1050.1n {0.472*vdd})

* Open and close the switches, the measured presets start at 300 ns and 1200 ns
vpre presetsrc 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 300n 0 300.1n {vdd} 700n {vdd} 700.1n 0
+ 800n 0 800.1n {vdd} 1000n {vdd} 1000.1n 0 1200n 0 1200.1n {vdd})
rpre presetsrc preset 1k

xfilter vcp vi vp vpref vipre vcppre preset vdd 0 rcc_filter

* Push VP 0.35 V off VPREF just before each measured preset
ivp 0 vp pwl(0 0 280n 0 280.1n 10.3u 300n 10.3u 300.1n 0 1180n 0 1180.1n -10.3u 1200n -10.3u 1200.1n 0)

.options method=trap
.control
set num_threads=1
op
let mid = v(vpref)
let pumpmid = 0.472*v(vdd)
let above = mid + 0.001
let below = mid - 0.001
let pumpabove = pumpmid + 0.001
let pumpbelow = pumpmid - 0.001
set above = "$&above"
set below = "$&below"
set pumpabove = "$&pumpabove"
set pumpbelow = "$&pumpbelow"
set mid = "$&mid"
set pumpmid = "$&pumpmid"

echo "filter_preset: presets from above and from below"
tran 50p 1600n
meas tran vi_start_high find v(vi) at=300n
meas tran vcp_start_high find v(vcp) at=300n
meas tran vp_start_high find v(vp) at=300n
meas tran vi_start_low find v(vi) at=1200n
meas tran vcp_start_low find v(vcp) at=1200n
meas tran vp_start_low find v(vp) at=1200n

* Find the last entry into the 1 mV band, from above
meas tran t_vi_a when v(vi)=$above fall=last from=300n to=700n
meas tran t_vcp_a when v(vcp)=$pumpabove fall=last from=300n to=700n
meas tran t_vp_a when v(vp)=$above fall=last from=300n to=700n

* Find the last entry into the 1 mV band, from below
meas tran t_vi_b when v(vi)=$below rise=last from=1200n to=1600n
meas tran t_vcp_b when v(vcp)=$pumpbelow rise=last from=1200n to=1600n
meas tran t_vp_b when v(vp)=$below rise=last from=1200n to=1600n

meas tran vi_end find v(vi) at=1599n
meas tran vcp_end find v(vcp) at=1599n
let settle_vi_high_ns = (t_vi_a - 300n)*1e9
let settle_vcp_high_ns = (t_vcp_a - 300n)*1e9
let settle_vp_high_ns = (t_vp_a - 300n)*1e9
let settle_vi_low_ns = (t_vi_b - 1200n)*1e9
let settle_vcp_low_ns = (t_vcp_b - 1200n)*1e9
let settle_vp_low_ns = (t_vp_b - 1200n)*1e9
let vi_offset_mv = (vi_end - $mid)*1000
let vcp_offset_mv = (vcp_end - $pumpmid)*1000
echo "settle_vi_high_ns = $&settle_vi_high_ns"
echo "settle_vcp_high_ns = $&settle_vcp_high_ns"
echo "settle_vp_high_ns = $&settle_vp_high_ns"
echo "settle_vi_low_ns = $&settle_vi_low_ns"
echo "settle_vcp_low_ns = $&settle_vcp_low_ns"
echo "settle_vp_low_ns = $&settle_vp_low_ns"
echo "vi_offset_mv = $&vi_offset_mv"
echo "vcp_offset_mv = $&vcp_offset_mv"
.endc
.end

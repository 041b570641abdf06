* Filter capacitances from charge steps
* Set the bench levels
vsup vdd 0 {vdd}
vpref vpref 0 {vdd/2}
vipre vipre 0 {vdd/2}
vcppre vcppre 0 {0.472*vdd}

* Drive PRESET through the logic output impedance
vpre presetsrc 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
rpre presetsrc preset 1k

xfilter vcp vi vp vpref vipre vcppre preset vdd 0 rcc_filter

* Put 200 fC into VCP, then into VI
iqcp 0 vcp pwl(0 0 400n 0 400.1n 10u 420n 10u 420.1n 0)
iqvi 0 vi pwl(0 0 600n 0 600.1n 10u 620n 10u 620.1n 0)

.options method=trap
.control
set num_threads=1
echo "filter_cap: preset, release, charge VCP, charge VI"
tran 50p 700n
meas tran vcp0 find v(vcp) at=390n
meas tran vi0 find v(vi) at=390n
meas tran vcp1 find v(vcp) at=500n
meas tran vi1 find v(vi) at=500n
meas tran vcp2 find v(vcp) at=690n
meas tran vi2 find v(vi) at=690n
meas tran vi_held find v(vi) at=190n
meas tran vi_released find v(vi) at=300n

* Invert the measured response to get the capacitance matrix
let q = 200f
let a11 = (vcp1 - vcp0)/q
let a21 = (vi1 - vi0)/q
let a12 = (vcp2 - vcp1)/q
let a22 = (vi2 - vi1)/q
let det = a11*a22 - a12*a21
let k11 = a22/det
let k22 = a11/det
let cb = a12/det
let c1 = k11 - cb
let c2 = k22 - cb

* Report the capacitances, the scaling and the preset release step
let c1_pf = c1*1e12
let c2_pf = c2*1e12
let cb_ff = cb*1e15
let c1_over_cb = c1/cb
let ceff_pf = (c1*c2/cb + c1 + c2)*1e12
let ceff_step_pf = q/(vi1 - vi0)*1e12
let cap_ratio = ceff_pf/(c1_pf + c2_pf + cb_ff/1000)
let step_ratio = (vcp1 - vcp0)/(vi1 - vi0)
let release_mv = (vi_released - vi_held)*1000
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "cb_ff = $&cb_ff"
echo "c1_over_cb = $&c1_over_cb"
echo "ceff_pf = $&ceff_pf"
echo "ceff_step_pf = $&ceff_step_pf"
echo "cap_ratio = $&cap_ratio"
echo "step_ratio = $&step_ratio"
echo "release_mv = $&release_mv"
.endc
.end

* Filter leakage onto the control node
* Set the bench levels, switches open
vsup vdd 0 {vdd}
vpref vpref 0 {vdd/2}
vipre vipre 0 {vdd/2}
vcppre vcppre 0 {0.472*vdd}
vpreset preset 0 0

* Hold the pump node and sweep the control node across its window
vcp vcp 0 {0.472*vdd}
vvi vi 0 0.9

xfilter vcp vi vp vpref vipre vcppre preset vdd 0 rcc_filter

* Lower gmin because its default of 1 pS across every junction would read as a pA of leakage
.options gmin=1e-16

.control
set num_threads=1

* Report current into VI from the block, positive when it raises VI
echo "filter_leak: VI at 0.5, 0.9 and 1.3 V"
alter vvi dc = 0.5
op
let leak_vi_0v5_pa = i(vvi)*1e12
echo "leak_vi_0v5_pa = $&leak_vi_0v5_pa"
alter vvi dc = 0.9
op
let leak_vi_0v9_pa = i(vvi)*1e12
echo "leak_vi_0v9_pa = $&leak_vi_0v9_pa"
alter vvi dc = 1.3
op
let leak_vi_1v3_pa = i(vvi)*1e12
echo "leak_vi_1v3_pa = $&leak_vi_1v3_pa"
let leak_vcp_pa = i(vcp)*1e12
echo "leak_vcp_pa = $&leak_vcp_pa"
.endc
.end

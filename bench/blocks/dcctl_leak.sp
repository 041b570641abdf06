* DC control leakage onto the control node
* Set the supplies and levels
vsup vdd 0 {vdd}
vl vl 0 {0.306*vdd}
vh vh 0 {0.639*vdd}
ibias vdd ibias 10u

* Hold the pump node mid-range and sweep the control node across its window
vcp vcp 0 {0.472*vdd}
vvi vi 0 0.9

* Park the controls, REF low, reset trim code
vref ref 0 0
ven en 0 0
vfdn fdn 0 0
vfup fup 0 0
vfine fine 0 0
vt3 t3 0 {vdd}
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

xdcctl vcp vi ref vl vh en fup fdn fine t3 t2 t1 t0 ibias cmphi cmplo vdd 0 rcc_dcctl

* Lower gmin because its default of 1 pS across every junction would read as a pA of leakage
.options gmin=1e-16

.control
set num_threads=1

* Report current into VI from the block, positive when it raises VI
echo "dcctl_leak: VI at 0.5, 0.9 and 1.3 V"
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
let idle_supply_ua = -i(vsup)*1e6
echo "idle_supply_ua = $&idle_supply_ua"
.endc
.end

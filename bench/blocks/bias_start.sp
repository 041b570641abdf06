* Bias start-up from a supply ramp and from power-down
.param pd_rise=3u pd_fall=6u

* supply ramps from 0 V in 200 ns, PD is high from 3 to 6 us
vdd vdd 0 pwl(0 0 200n {vdd})
vpd pdin 0 pwl(0 0 {pd_rise} 0 {pd_rise+100p} {vdd} {pd_fall} {vdd} {pd_fall+100p} 0)
rpd pdin pd 1k

* block under test with its real loads
xb pd ib_cpp ib_cpi ib_dc vpref vl vh vipre vcppre vdd 0 rcc_bias
xd_cpp ib_cpp ib_cpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_cpi ib_cpi ib_cpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_dc ib_dc ib_dc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rf vpref vp 34k
cp vp 0 0.33p
cg vpref 0 5f
cl vl 0 5f
ch vh 0 5f
cipre vipre 0 20f
ccppre vcppre 0 20f

.options method=trap
.control
set num_threads=1
save v(vpref) v(vdd) v(pd) @m.xd_cpp.msky130_fd_pr__nfet_01v8[id]
echo "bias_start: supply ramp, power-down and restart"
tran 1n 9u
let ib = @m.xd_cpp.msky130_fd_pr__nfet_01v8[id]
meas tran ib_on avg ib from=2.5u to=2.95u
meas tran vpref_on avg v(vpref) from=2.5u to=2.95u
meas tran ib_again avg ib from=8.5u to=8.95u
meas tran ib_pd_max max ib from=4u to=6u

* settling is the last time the current sits outside 1% of its final value
let error_on = abs(ib - ib_on) - 0.01*ib_on
let error_vpref = abs(v(vpref) - vpref_on) - 0.01*vpref_on
let error_again = abs(ib - ib_again) - 0.01*ib_again
meas tran ib_settled when error_on=0 fall=last from=0 to=2.9u
meas tran vpref_settled when error_vpref=0 fall=last from=0 to=2.9u
meas tran ib_resettled when error_again=0 fall=last from=6u to=8.9u
let start_ib_ns = ib_settled*1e9
let start_vpref_ns = vpref_settled*1e9
let restart_ns = (ib_resettled - 6u)*1e9
let ib_on_ua = ib_on*1e6
let ib_pd_na = ib_pd_max*1e9
let restart_shift_pct = 100*(ib_again - ib_on)/ib_on
print ib_on_ua start_ib_ns start_vpref_ns restart_ns restart_shift_pct ib_pd_na
.endc
.end

* Bias current and levels over temperature

* supply and power-down input
vdd vdd 0 {vdd}
vpd pdin 0 0
rpd pdin pd 1k

* block under test with its real loads
xb pd ib_cpp ib_cpi ib_dc vpref vl vh vipre vcppre vdd 0 rcc_bias
vm_cpp ib_cpp s_cpp 0
xd_cpp s_cpp s_cpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_cpi ib_cpi ib_cpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_dc ib_dc ib_dc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rf vpref vp 34k
cp vp 0 0.33p

.options method=trap
.control
set num_threads=1
echo "bias_temp: sweeping -40 to 125 C"
dc temp -40 125 1
let ib_ua = i(vm_cpp)*1e6
let vsup = v(vdd)
let vpref_err = 1e3*(v(vpref) - 0.5*vsup)
let vh_err = 1e3*(v(vh) - 23/36*vsup)
let vl_err = 1e3*(v(vl) - 11/36*vsup)
meas dc ib_m40_ua find ib_ua at=-40
meas dc ib_27_ua find ib_ua at=27
meas dc ib_125_ua find ib_ua at=125
let ib_hot_cold_ratio = ib_125_ua/ib_m40_ua
let vpref_err_max_mv = vecmax(abs(vpref_err))
let vh_err_max_mv = vecmax(abs(vh_err))
let vl_err_max_mv = vecmax(abs(vl_err))
let isup_max_ua = -vecmin(i(vdd))*1e6
print ib_hot_cold_ratio vpref_err_max_mv vh_err_max_mv vl_err_max_mv isup_max_ua
.endc
.end

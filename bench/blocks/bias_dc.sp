* Bias currents, levels and supply current
.param power_down=0 inject_vipre=0 inject_vcppre=0

* supply and power-down input
vdd vdd 0 {vdd}
vpd pdin 0 {vdd*power_down}
rpd pdin pd 1k

* block under test with its real loads
xb pd ib_cpp ib_cpi ib_dc vpref vl vh vipre vcppre vdd 0 rcc_bias
vm_cpp ib_cpp s_cpp 0
vm_cpi ib_cpi s_cpi 0
vm_dc ib_dc s_dc 0
xd_cpp s_cpp s_cpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_cpi s_cpi s_cpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_dc s_dc s_dc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rf vpref vp 34k
cp vp 0 0.33p
cg vpref 0 5f
cl vl 0 5f
ch vh 0 5f
cipre vipre 0 20f
ccppre vcppre 0 20f
iipre 0 vipre dc 0 ac {inject_vipre}
icppre 0 vcppre dc 0 ac {inject_vcppre}

* second copy for the compliance sweep, all sinks on one source
vdds vdds 0 {vdd}
xs 0 o_cpp o_cpi o_dc s_vpref s_vl s_vh s_vipre s_vcppre vdds 0 rcc_bias
vk_cpp o_cpp sink 0
vk_cpi o_cpi sink 0
vk_dc o_dc sink 0
vsink sink 0 0.8

.options method=trap
.control
set num_threads=1
echo "bias_dc: operating point"
op
let vsup = v(vdd)
let ib_cpp_ua = i(vm_cpp)*1e6
let ib_cpi_ua = i(vm_cpi)*1e6
let ib_dc_ua = i(vm_dc)*1e6
let sink_v = v(s_cpp)
let vpref_err_mv = 1e3*(v(vpref) - 0.5*vsup)
let vipre_err_mv = 1e3*(v(vipre) - 0.5*vsup)
let vcppre_err_mv = 1e3*(v(vcppre) - 17/36*vsup)
let vl_err_mv = 1e3*(v(vl) - 11/36*vsup)
let vh_err_mv = 1e3*(v(vh) - 23/36*vsup)
let isup_ua = -i(vdd)*1e6
let power_uw = isup_ua*vsup
let startup_leak_na = 1e9*(@m.xb.xms3.msky130_fd_pr__nfet_01v8[id] + @m.xb.xms4.msky130_fd_pr__nfet_01v8[id])
let startup_gate_mv = 1e3*v(xb.st)
print ib_cpp_ua ib_cpi_ua ib_dc_ua sink_v
print vpref_err_mv vipre_err_mv vcppre_err_mv vl_err_mv vh_err_mv
print isup_ua power_uw startup_leak_na startup_gate_mv

echo "bias_dc: preset level source resistance"
alterparam inject_vipre=1
reset
ac lin 1 1k 1k
let rth_vipre_kohm = mag(v(vipre))/1e3
print rth_vipre_kohm
alterparam inject_vipre=0
alterparam inject_vcppre=1
reset
ac lin 1 1k 1k
let rth_vcppre_kohm = mag(v(vcppre))/1e3
print rth_vcppre_kohm

echo "bias_dc: output compliance from 0.4 to 1.2 V"
alterparam inject_vcppre=0
reset
dc vsink 0.4 1.2 0.01
let i_cpp = i(vk_cpp)
let i_cpi = i(vk_cpi)
let i_dc = i(vk_dc)
let swing_hi = vecmax(max(max(i_cpp, i_cpi), i_dc))
let swing_lo = vecmin(min(min(i_cpp, i_cpi), i_dc))
let compliance_spread_pct = 100*(swing_hi - swing_lo)/mean(i_cpp)
print compliance_spread_pct

echo "bias_dc: power-down"
alterparam power_down=1
reset
op
let isup_pd_na = -i(vdd)*1e9
let ib_pd_na = i(vm_cpp)*1e9
print isup_pd_na ib_pd_na
.endc
.end

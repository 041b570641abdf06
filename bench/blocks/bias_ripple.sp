* Pump reference under the DC control's REF-rate kicks on VL
* rcc_dcctl's preamplifiers and its VL follower take VL at their gates, and their switching kicks it at each
* REF edge; IB_CPP follows VL through the pump reference's amplifier, whose 0.2 pF pole filters the kicks.

* supply, power-down off, REF at 50 MHz
vsup vdd 0 {vdd}
vpd pd 0 0
vref refsrc 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
rref refsrc ref 1k
ven en 0 pwl(0 0 15n 0 15.1n {vdd})

* bias with its pump loads, the DC control at TRIM = 8 with VCP and VI held mid-window
xbias pd ibcpp ibcpi ibdc vpref vl vh vipre vcppre vdd 0 rcc_bias
xdcpp ibcpp ibcpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcpi ibcpi ibcpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vvcp vcp 0 {vdd/2}
vvi vi 0 {vdd/2}
rt3 vdd t3 1k
rt2 0 t2 1k
rt1 0 t1 1k
rt0 0 t0 1k
rfup 0 fup 1k
rfdn 0 fdn 1k
rfine 0 fine 1k
xdcctl vcp vi ref vl vh en fup fdn fine t3 t2 t1 t0 ibdc cmphi cmplo vdd 0 rcc_dcctl

.options method=trap klu
.control
set num_threads=1
save v(vl) @m.xdcpp.msky130_fd_pr__nfet_01v8[id]
echo "bias_ripple: 2 us with REF running, read over the last 0.5 us"
tran 20p 2u
let ib = @m.xdcpp.msky130_fd_pr__nfet_01v8[id]
meas tran vl_pp pp v(vl) from=1.5u to=2u
meas tran ib_avg avg ib from=1.5u to=2u
meas tran ib_pp pp ib from=1.5u to=2u
let vl_pp_mv = vl_pp*1e3
let ib_avg_ua = ib_avg*1e6
let ib_pp_na = ib_pp*1e9
let ib_pp_pct = 100*ib_pp/ib_avg
print vl_pp_mv ib_avg_ua ib_pp_na ib_pp_pct
.endc
.end

* Bias mismatch, ten copies with their own draws

* switch on the kit mismatch, each copy draws its own devices
.param MC_MM_SWITCH=1

vdd vdd 0 {vdd}

* copy 0
x0 0 c0_cpp c0_cpi c0_dc c0_vpref c0_vl c0_vh c0_vipre c0_vcppre vdd 0 rcc_bias
vm0_cpp c0_cpp s0_cpp 0
xd0_cpp s0_cpp s0_cpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm0_cpi c0_cpi s0_cpi 0
xd0_cpi s0_cpi s0_cpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm0_dc c0_dc s0_dc 0
xd0_dc s0_dc s0_dc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* copy 1
x1 0 c1_cpp c1_cpi c1_dc c1_vpref c1_vl c1_vh c1_vipre c1_vcppre vdd 0 rcc_bias
vm1_cpp c1_cpp s1_cpp 0
xd1_cpp s1_cpp s1_cpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm1_cpi c1_cpi s1_cpi 0
xd1_cpi s1_cpi s1_cpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm1_dc c1_dc s1_dc 0
xd1_dc s1_dc s1_dc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* copy 2
x2 0 c2_cpp c2_cpi c2_dc c2_vpref c2_vl c2_vh c2_vipre c2_vcppre vdd 0 rcc_bias
vm2_cpp c2_cpp s2_cpp 0
xd2_cpp s2_cpp s2_cpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm2_cpi c2_cpi s2_cpi 0
xd2_cpi s2_cpi s2_cpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm2_dc c2_dc s2_dc 0
xd2_dc s2_dc s2_dc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* copy 3
x3 0 c3_cpp c3_cpi c3_dc c3_vpref c3_vl c3_vh c3_vipre c3_vcppre vdd 0 rcc_bias
vm3_cpp c3_cpp s3_cpp 0
xd3_cpp s3_cpp s3_cpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm3_cpi c3_cpi s3_cpi 0
xd3_cpi s3_cpi s3_cpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm3_dc c3_dc s3_dc 0
xd3_dc s3_dc s3_dc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* copy 4
x4 0 c4_cpp c4_cpi c4_dc c4_vpref c4_vl c4_vh c4_vipre c4_vcppre vdd 0 rcc_bias
vm4_cpp c4_cpp s4_cpp 0
xd4_cpp s4_cpp s4_cpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm4_cpi c4_cpi s4_cpi 0
xd4_cpi s4_cpi s4_cpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm4_dc c4_dc s4_dc 0
xd4_dc s4_dc s4_dc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* copy 5
x5 0 c5_cpp c5_cpi c5_dc c5_vpref c5_vl c5_vh c5_vipre c5_vcppre vdd 0 rcc_bias
vm5_cpp c5_cpp s5_cpp 0
xd5_cpp s5_cpp s5_cpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm5_cpi c5_cpi s5_cpi 0
xd5_cpi s5_cpi s5_cpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm5_dc c5_dc s5_dc 0
xd5_dc s5_dc s5_dc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* copy 6
x6 0 c6_cpp c6_cpi c6_dc c6_vpref c6_vl c6_vh c6_vipre c6_vcppre vdd 0 rcc_bias
vm6_cpp c6_cpp s6_cpp 0
xd6_cpp s6_cpp s6_cpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm6_cpi c6_cpi s6_cpi 0
xd6_cpi s6_cpi s6_cpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm6_dc c6_dc s6_dc 0
xd6_dc s6_dc s6_dc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* copy 7
x7 0 c7_cpp c7_cpi c7_dc c7_vpref c7_vl c7_vh c7_vipre c7_vcppre vdd 0 rcc_bias
vm7_cpp c7_cpp s7_cpp 0
xd7_cpp s7_cpp s7_cpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm7_cpi c7_cpi s7_cpi 0
xd7_cpi s7_cpi s7_cpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm7_dc c7_dc s7_dc 0
xd7_dc s7_dc s7_dc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* copy 8
x8 0 c8_cpp c8_cpi c8_dc c8_vpref c8_vl c8_vh c8_vipre c8_vcppre vdd 0 rcc_bias
vm8_cpp c8_cpp s8_cpp 0
xd8_cpp s8_cpp s8_cpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm8_cpi c8_cpi s8_cpi 0
xd8_cpi s8_cpi s8_cpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm8_dc c8_dc s8_dc 0
xd8_dc s8_dc s8_dc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* copy 9
x9 0 c9_cpp c9_cpi c9_dc c9_vpref c9_vl c9_vh c9_vipre c9_vcppre vdd 0 rcc_bias
vm9_cpp c9_cpp s9_cpp 0
xd9_cpp s9_cpp s9_cpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm9_cpi c9_cpi s9_cpi 0
xd9_cpi s9_cpi s9_cpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm9_dc c9_dc s9_dc 0
xd9_dc s9_dc s9_dc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.options method=trap
.control
set num_threads=1
echo "bias_match: ten mismatch copies"
op
let spread = vector(10)
let offset = vector(10)
let ib = vector(10)
let hi = max(max(i(vm0_cpp), i(vm0_cpi)), i(vm0_dc))
let lo = min(min(i(vm0_cpp), i(vm0_cpi)), i(vm0_dc))
let spread[0] = 100*(hi - lo)/i(vm0_cpp)
let offset[0] = 1e3*(v(c0_vpref) - v(c0_vipre))
let ib[0] = 1e6*i(vm0_cpp)
let hi = max(max(i(vm1_cpp), i(vm1_cpi)), i(vm1_dc))
let lo = min(min(i(vm1_cpp), i(vm1_cpi)), i(vm1_dc))
let spread[1] = 100*(hi - lo)/i(vm1_cpp)
let offset[1] = 1e3*(v(c1_vpref) - v(c1_vipre))
let ib[1] = 1e6*i(vm1_cpp)
let hi = max(max(i(vm2_cpp), i(vm2_cpi)), i(vm2_dc))
let lo = min(min(i(vm2_cpp), i(vm2_cpi)), i(vm2_dc))
let spread[2] = 100*(hi - lo)/i(vm2_cpp)
let offset[2] = 1e3*(v(c2_vpref) - v(c2_vipre))
let ib[2] = 1e6*i(vm2_cpp)
let hi = max(max(i(vm3_cpp), i(vm3_cpi)), i(vm3_dc))
let lo = min(min(i(vm3_cpp), i(vm3_cpi)), i(vm3_dc))
let spread[3] = 100*(hi - lo)/i(vm3_cpp)
let offset[3] = 1e3*(v(c3_vpref) - v(c3_vipre))
let ib[3] = 1e6*i(vm3_cpp)
let hi = max(max(i(vm4_cpp), i(vm4_cpi)), i(vm4_dc))
let lo = min(min(i(vm4_cpp), i(vm4_cpi)), i(vm4_dc))
let spread[4] = 100*(hi - lo)/i(vm4_cpp)
let offset[4] = 1e3*(v(c4_vpref) - v(c4_vipre))
let ib[4] = 1e6*i(vm4_cpp)
let hi = max(max(i(vm5_cpp), i(vm5_cpi)), i(vm5_dc))
let lo = min(min(i(vm5_cpp), i(vm5_cpi)), i(vm5_dc))
let spread[5] = 100*(hi - lo)/i(vm5_cpp)
let offset[5] = 1e3*(v(c5_vpref) - v(c5_vipre))
let ib[5] = 1e6*i(vm5_cpp)
let hi = max(max(i(vm6_cpp), i(vm6_cpi)), i(vm6_dc))
let lo = min(min(i(vm6_cpp), i(vm6_cpi)), i(vm6_dc))
let spread[6] = 100*(hi - lo)/i(vm6_cpp)
let offset[6] = 1e3*(v(c6_vpref) - v(c6_vipre))
let ib[6] = 1e6*i(vm6_cpp)
let hi = max(max(i(vm7_cpp), i(vm7_cpi)), i(vm7_dc))
let lo = min(min(i(vm7_cpp), i(vm7_cpi)), i(vm7_dc))
let spread[7] = 100*(hi - lo)/i(vm7_cpp)
let offset[7] = 1e3*(v(c7_vpref) - v(c7_vipre))
let ib[7] = 1e6*i(vm7_cpp)
let hi = max(max(i(vm8_cpp), i(vm8_cpi)), i(vm8_dc))
let lo = min(min(i(vm8_cpp), i(vm8_cpi)), i(vm8_dc))
let spread[8] = 100*(hi - lo)/i(vm8_cpp)
let offset[8] = 1e3*(v(c8_vpref) - v(c8_vipre))
let ib[8] = 1e6*i(vm8_cpp)
let hi = max(max(i(vm9_cpp), i(vm9_cpi)), i(vm9_dc))
let lo = min(min(i(vm9_cpp), i(vm9_cpi)), i(vm9_dc))
let spread[9] = 100*(hi - lo)/i(vm9_cpp)
let offset[9] = 1e3*(v(c9_vpref) - v(c9_vipre))
let ib[9] = 1e6*i(vm9_cpp)
let ib_spread_max_pct = vecmax(spread)
let vpref_offset_max_mv = vecmax(abs(offset))
let ib_min_ua = vecmin(ib)
let ib_max_ua = vecmax(ib)
let ib_sigma_pct = 100*sqrt(mean((ib - mean(ib))^2))/mean(ib)
print ib_spread_max_pct vpref_offset_max_mv ib_min_ua ib_max_ua ib_sigma_pct
.endc
.end

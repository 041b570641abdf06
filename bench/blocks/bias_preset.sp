* Preset levels charging the filter nodes
.model preset_switch sw vt=0.9 vh=0.1 ron=2k roff=1e12

vdd vdd 0 {vdd}

* block under test with its real loads
xb 0 ib_cpp ib_cpi ib_dc vpref vl vh vipre vcppre vdd 0 rcc_bias
xd_cpp ib_cpp ib_cpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_cpi ib_cpi ib_cpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_dc ib_dc ib_dc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rf vpref vp 34k
cp vp 0 0.33p

* 1 pF filter nodes are held empty, then switched over at 2 us
cvi vi 0 1p
cvcp vcp 0 1p
vpreset preset 0 pwl(0 0 2u 0 {2u+100p} {vdd})
vhold hold 0 pwl(0 {vdd} 2u {vdd} {2u+100p} 0)
svi_clear vi 0 hold 0 preset_switch
svcp_clear vcp 0 hold 0 preset_switch
svi vi vipre preset 0 preset_switch
svcp vcp vcppre preset 0 preset_switch

.options method=trap
.control
set num_threads=1
echo "bias_preset: closing the preset switches on empty nodes"
tran 0.5n 4u
meas tran vi_final avg v(vi) from=3.8u to=3.99u
meas tran vcp_final avg v(vcp) from=3.8u to=3.99u
meas tran vpref_before avg v(vpref) from=1.8u to=1.99u
meas tran vpref_low min v(vpref) from=2u to=4u
let vi_error = abs(v(vi) - vi_final) - 1m
let vcp_error = abs(v(vcp) - vcp_final) - 1m
meas tran vi_settled when vi_error=0 fall=last from=2u to=3.9u
meas tran vcp_settled when vcp_error=0 fall=last from=2u to=3.9u
let preset_vi_ns = (vi_settled - 2u)*1e9
let preset_vcp_ns = (vcp_settled - 2u)*1e9
let vpref_dip_mv = 1e3*(vpref_before - vpref_low)
print preset_vi_ns preset_vcp_ns vpref_dip_mv
.endc
.end

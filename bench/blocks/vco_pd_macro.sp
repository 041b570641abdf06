* Power-down current of the whole macro

* macro supply alone, the logic's outputs have their own
vsup vdd 0 {vdd}
vlog hi 0 {vdd}

* REF keeps running through power-down
vref refsrc 0 pulse(0 {vdd} 3n 100p 100p {10n-100p} 20n)
rref refsrc ref 1k
rpd hi pd 1k

* logic outputs of the off state: band 13, N = 8, pumps and trim at code 8, loop open and preset
rb5 band5 0 1k
rb4 band4 0 1k
rb3 hi band3 1k
rb2 hi band2 1k
rb1 band1 0 1k
rb0 hi band0 1k
rn2 hi nhalf2 1k
rn1 nhalf1 0 1k
rn0 nhalf0 0 1k
rp3 hi ipc3 1k
rp2 ipc2 0 1k
rp1 ipc1 0 1k
rp0 ipc0 0 1k
ri3 hi iic3 1k
ri2 iic2 0 1k
ri1 iic1 0 1k
ri0 iic0 0 1k
rt3 hi trim3 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k
rle loop_en 0 1k
rpre hi preset 1k
rdr div_run 0 1k
rde dc_en 0 1k
rfu dc_fup 0 1k
rfd dc_fdn 0 1k
rff dc_fine 0 1k
ro1 outsel1 0 1k
ro0 outsel0 0 1k
rsr hi sel_ref 1k
roe out_en 0 1k

* whole macro with its pad and flag loads
xpll ref clkout divclk band5 band4 band3 band2 band1 band0 nhalf2 nhalf1 nhalf0
+ ipc3 ipc2 ipc1 ipc0 iic3 iic2 iic1 iic0 trim3 trim2 trim1 trim0
+ loop_en preset div_run dc_en dc_fup dc_fdn dc_fine outsel1 outsel0 sel_ref out_en pd
+ cmp_hi cmp_lo ld_near ld_far ref_seld vdd 0 rcc_pll
cclkout clkout 0 200f
cdivclk divclk 0 10f
ccmphi cmp_hi 0 10f
ccmplo cmp_lo 0 10f
cldnear ld_near 0 10f
cldfar ld_far 0 10f
crefseld ref_seld 0 10f

.options method=trap klu

.control
set num_threads=1
echo "vco_pd_macro: rcc_pll of rcc_bias rcc_pfd rcc_cp_prop rcc_cp_int rcc_filter rcc_dcctl rcc_vco rcc_div2 rcc_count rcc_outbuf"

* Take the static current from the operating point, REF low.
echo "vco_pd_macro: operating point in power-down"
op
let istatic = -i(vsup)
let supply = v(vdd)
setplot const
let supply = op1.supply
let istatic = op1.istatic
let vth = supply/2

* Run 1 us of power-down with REF running.
* The ring is stopped, so a 0.5 ns cap on the step is enough for the REF edges.
echo "vco_pd_macro: 1 us in power-down"
tran 0.5n 1u 0 0.5n
let ivdd = -i(vsup)
meas tran ipd avg ivdd from=0.2u to=1u > /dev/null
meas tran ckv_level find v(xpll.ckv) at=0.99u > /dev/null

* Count every crossing of VDD/2 by CKV, DIVCLK and CLKOUT.
let points = length(time)
let above = v(xpll.ckv) gt const.vth
let flips = abs(above[1,points-1] - above[0,points-2])
let ckv_edges = mean(flips)*length(flips)
let above = v(divclk) gt const.vth
let flips = abs(above[1,points-1] - above[0,points-2])
let divclk_edges = mean(flips)*length(flips)
let above = v(clkout) gt const.vth
let flips = abs(above[1,points-1] - above[0,points-2])
let clkout_edges = mean(flips)*length(flips)

* print the figures only when CKV stood still
if ckv_edges eq 0
  let macro_pd_static_ua = 1e6*const.istatic
  let macro_pd_ref_running_ua = 1e6*ipd
  let macro_pd_ckv_v = ckv_level
  let macro_pd_ckv_edges = ckv_edges
  let macro_pd_divclk_edges = divclk_edges
  let macro_pd_clkout_edges = clkout_edges
  print macro_pd_static_ua macro_pd_ref_running_ua macro_pd_ckv_v
  print macro_pd_ckv_edges macro_pd_divclk_edges macro_pd_clkout_edges
else
  echo "vco_pd_macro: CKV toggled in power-down, no figures printed"
end
.endc

.end

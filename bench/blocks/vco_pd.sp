* Oscillator power-down and restart on its real bias
.param tfall=1u

* supply of the blocks alone, the logic's outputs have their own
vsup vdd 0 {vdd}
vlog hi 0 {vdd}

* PD falls at tfall, PRESET stays high as in the off and bias states
vpd pdsrc 0 pwl(0 {vdd} {tfall} {vdd} {tfall+100p} 0)
rpd pdsrc pd 1k
rpre hi preset 1k

* band 13 through the logic's output stage
rb5 band5 0 1k
rb4 band4 0 1k
rb3 hi band3 1k
rb2 hi band2 1k
rb1 band1 0 1k
rb0 hi band0 1k

* bias, filter and ring as in rcc_pll, each bias output into a pump or DC-control input device
xbias pd ib_cpp ib_cpi ib_dc vpref vl vh vipre vcppre vdd 0 rcc_bias
xfilter vcp vi vp vpref vipre vcppre preset vdd 0 rcc_filter
xvco vi vp vpref pd band5 band4 band3 band2 band1 band0 ckv vdd 0 rcc_vco
xd_cpp ib_cpp ib_cpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_cpi ib_cpi ib_cpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_dc ib_dc ib_dc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cl vl 0 5f
ch vh 0 5f

* divider and output buffer inputs, and the wire between them
cload ckv 0 15f
cw_ckv ckv 0 4f

.options method=trap klu

.control
set num_threads=1

* Take the static current from the operating point with PD high.
echo "vco_pd: operating point in power-down"
op
let istatic = -i(vsup)
let supply = v(vdd)
setplot const
let supply = op1.supply
let istatic = op1.istatic
let vth = supply/2
let tfall = 1u
let errors = 0
let edges = 0
let count = 0
let k = 0
let tnow = 0
let tj = 0
let tprev = 0
let perset = 0
let startns = -1

* Hold power-down for 1 us, then release PD.
echo "vco_pd: 1 us in power-down, then 1.5 us running"
tran 40p 2.5u 0 40p
let ivdd = -i(vsup)
meas tran ipd avg ivdd from=0.2u to=1u > /dev/null
meas tran ckv_level find v(ckv) at=0.99u > /dev/null

* Count every crossing of VDD/2 by CKV in power-down.
let above = v(ckv) gt const.vth
let points = length(above)
let inside = time le 1u
let flips = abs(above[1,points-1] - above[0,points-2])*inside[1,points-1]
let const.edges = mean(flips)*length(flips)

* PD's own fall at the block pins
let tpd = -1
meas tran tpd when v(pd)=$&const.vth fall=1 from=0.9u > /dev/null
if tpd < 0
  echo "vco_pd: PD never fell"
  let const.errors = const.errors + 1
end
let const.tfall = tpd

* first CKV edge after the release
let tfirst = -1
meas tran tfirst when v(ckv)=$&const.vth rise=1 from=$&const.tfall > /dev/null
if tfirst < 0
  echo "vco_pd: CKV never rose after PD fell"
  let const.errors = const.errors + 1
end

* Settled period from the rises of the last 100 ns.
* Each search starts half a period past the last edge, because a time expands to six digits only.
let ta = -1
let tb = -1
let tc = -1
meas tran ta when v(ckv)=$&const.vth rise=1 from=2.4u > /dev/null
meas tran tc when v(ckv)=$&const.vth rise=2 from=2.4u > /dev/null
meas tran tb when v(ckv)=$&const.vth rise=last from=2.4u > /dev/null
let half = 0.5*(tc - ta)
let const.count = 0
let const.tnow = ta
let const.k = 0
while (const.tnow + half < tb) & (const.k < 1000)
  let tq = const.tnow + half
  let tx = -1
  meas tran tx when v(ckv)=$&const.vth rise=1 from=$&tq > /dev/null
  let const.tnow = tx
  let const.count = const.count + 1
  let const.k = const.k + 1
end
if (const.count > 10) & (ta > 0) & (abs(const.tnow - tb) < half)
  let const.perset = (tb - ta)/const.count
else
  echo "vco_pd: no settled period"
  let const.errors = const.errors + 1
end

* Sample the period every 50 ns, then walk cycle by cycle from the last sample outside 5%.
if const.errors eq 0
  let const.tprev = const.tfall
  let const.tj = const.tfall
  let const.k = 0
  while const.k < 28
    let tedge1 = -1
    let tedge2 = -1
    meas tran tedge1 when v(ckv)=$&const.vth rise=1 from=$&const.tj > /dev/null
    meas tran tedge2 when v(ckv)=$&const.vth rise=2 from=$&const.tj > /dev/null
    if (tedge1 > 0) & (tedge2 > tedge1)
      if abs(tedge2 - tedge1 - const.perset) < 0.05*const.perset
        let const.k = 1000
      else
        let const.tprev = tedge1 - 0.5*const.perset
      end
    end
    if const.k < 1000
      let const.tj = const.tj + 50n
      let const.k = const.k + 1
    end
  end
  let const.tnow = const.tprev
  let const.k = 0
  while const.k < 200
    let tedge1 = -1
    let tedge2 = -1
    meas tran tedge1 when v(ckv)=$&const.vth rise=1 from=$&const.tnow > /dev/null
    meas tran tedge2 when v(ckv)=$&const.vth rise=2 from=$&const.tnow > /dev/null
    if (tedge1 > 0) & (tedge2 > tedge1)
      if abs(tedge2 - tedge1 - const.perset) < 0.05*const.perset
        let const.startns = 1e9*(tedge1 - const.tfall)
        let const.k = 1000
      else
        let const.tnow = 0.5*(tedge1 + tedge2)
      end
    else
      let const.k = 1000
    end
    let const.k = const.k + 1
  end
  if const.startns < 0
    echo "vco_pd: no cycle within 5% of the settled period"
    let const.errors = const.errors + 1
  end
end

setplot const
if edges > 0
  echo "vco_pd: CKV toggled in power-down"
  let errors = errors + 1
end

* print the figures only when every check passed
if errors eq 0
  let pd_static_ua = 1e6*istatic
  let pd_avg_ua = 1e6*tran1.ipd
  let pd_ckv_v = tran1.ckv_level
  let pd_ckv_edges = edges
  let restart_first_edge_ns = 1e9*(tran1.tfirst - tfall)
  let restart_ns = startns
  let settled_mhz = 1e-6/perset
  print pd_static_ua pd_avg_ua pd_ckv_v pd_ckv_edges
  print restart_first_edge_ns restart_ns settled_mhz
else
  echo "vco_pd: $&errors failed checks, no figures printed"
end
.endc

.end

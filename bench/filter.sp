* Scaled filter sign-off bench

* supply and power-down
vdd vdd 0 {vdd}
vpd pdsrc 0 0
rpd pdsrc pd 1k

xbias pd ibcpp ibcpi ibdc vpref vl vh vipre vcppre vdd 0 rcc_bias

* Drive REF at 50 MHz, rising edges at 10 ns + k 20 ns
vref refsrc 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
rref refsrc ref 1k

* Release the preset at 10 ns and raise DC_EN at 15 ns
vpre presetsrc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rpre presetsrc preset 1k
ven ensrc 0 pwl(0 0 15n 0 15.1n {vdd})
ren ensrc en 1k

* Park the forced events and the fine step
rfdn 0 fdn 1k
rfup 0 fup 1k
rfine 0 fine 1k

* Set the trim code, reset value 8
vt3 t3src 0 {vdd}
vt2 t2src 0 0
vt1 t1src 0 0
vt0 t0src 0 0
rt3 t3src t3 1k
rt2 t2src t2 1k
rt1 t1src t1 1k
rt0 t0src t0 1k

* Drive the integral pump in place of the PFD
* The control section rewrites these waveforms for each run.
vup upsrc 0 pwl(0 0 21n 0 21.1n {vdd} 26n {vdd} 26.1n 0)
vupb upbsrc 0 pwl(0 {vdd} 21n {vdd} 21.1n 0 26n 0 26.1n {vdd})
vdn dnsrc 0 pwl(0 0 36n 0 36.1n {vdd} 41n {vdd} 41.1n 0)
vdnb dnbsrc 0 pwl(0 {vdd} 36n {vdd} 36.1n 0 41n 0 41.1n {vdd})
rup upsrc up 1k
rupb upbsrc upb 1k
rdn dnsrc dn 1k
rdnb dnbsrc dnb 1k
cwup up 0 2f
cwupb upb 0 2f
cwdn dn 0 2f
cwdnb dnb 0 2f

* Hold the proportional pump idle
rpup 0 pup 1k
rpupb vdd pupb 1k
rpdn 0 pdn 1k
rpdnb vdd pdnb 1k

* Set both pump codes to 8
rc3 vdd code3 1k
rc2 0 code2 1k
rc1 0 code1 1k
rc0 0 code0 1k

* Pumps, filter and DC control
* The ammeters carry the charge of the integral pump and of each DC-control current.
xcpi up upb dn dnb code3 code2 code1 code0 ibcpi cpout vdd 0 rcc_cp_int
vmcp cpout vcp 0
xcpp pup pupb pdn pdnb code3 code2 code1 code0 ibcpp vp vdd 0 rcc_cp_prop
vmrc vcp vcpdc 0
vmcomp vi vidc 0
xfilter vcp vi vp vpref vipre vcppre preset vdd 0 rcc_filter
xdcctl vcpdc vidc ref vl vh en fup fdn fine t3 t2 t1 t0 ibdc cmphi cmplo vdd 0 rcc_dcctl
chi cmphi 0 10f
clo cmplo 0 10f

* Load VI and VP with the oscillator's input stage
* These are the input devices of rcc_vco and their diode, because the whole ring would cost a
* 30 ps step on every run of the trim search.
xmvi sum vi svi 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrvh svi 0 0 sky130_fd_pr__res_high_po w=0.35 l=80.32
xmvp sum vp svp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrph svp 0 0 sky130_fd_pr__res_high_po w=0.35 l=245.90
xmsum sum sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Add the top-level wire loads
cwvcp vcp 0 2f
cwvp vp 0 2f
cwsum sum 0 2f

* Copy the drawn capacitors alone, for the denominator of the ratio
xd1 drawn 0 sky130_fd_pr__cap_mim_m3_1 w=3.22 l=3.22 m=44 mult=44
xd2 drawn 0 sky130_fd_pr__cap_mim_m3_1 w=3.22 l=3.22 m=44 mult=44
xdb drawn 0 sky130_fd_pr__cap_mim_m3_1 w=3.22 l=3.22
vdrawn drawn 0 dc 0 ac 1

.options method=trap
.control
set num_threads=1

* Read the corner's levels
op
let supply = v(vdd)
let vhigh = v(vh)
let vlow = v(vl)
setplot const
let supply = op1.supply
let vhigh = op1.vhigh
let vlow = op1.vlow
let bad = 0
let steps_down = vector(16)*0 + 1e9
let steps_up = vector(16)*0 + 1e9
let worst = vector(16)*0 + 1e9
let qrc_down = vector(16)*0
let qrc_up = vector(16)*0
let qcomp_down = vector(16)*0
let qcomp_up = vector(16)*0
let ceff_up = 0
let ceff_dn = 0
let cdrawn = 0
let slope_up = 0
let slope_dn = 0
let vstart = 0
let code = 0
let level = 0
let dvcp = 0
let low = 0
let high = 15
let middle = 0
let runs = 0

* Measure the drawn capacitance at 1 MHz
echo "filter: drawn capacitance"
ac lin 1 1meg 1meg
let const.cdrawn = mag(i(vdrawn))/(2*pi*1e6)

* Calibrate the pump slope on VCP with the DC control off
echo "filter: pump calibration, DC_EN low"
alter @ven[pwl] = [ 0 0 100n 0 ]
tran 0.2n 50n
meas tran cal_v0 avg v(vcp) from=17n to=20n > /dev/null
meas tran cal_v1 avg v(vcp) from=30n to=33n > /dev/null
meas tran cal_v2 avg v(vcp) from=45n to=48n > /dev/null
let const.slope_up = (cal_v1 - cal_v0)/5
let const.slope_dn = (cal_v1 - cal_v2)/5
let const.vstart = cal_v0
setplot const
if slope_up < 0.01 | slope_dn < 0.01
  echo "filter: pump calibration failed"
  let bad = 1
end

* Time each pump pulse so VCP ends 60 mV past its threshold 3.3 ns after the REF edge at 30 ns
* Ending just after an edge keeps the crossing far from both sampling edges. A comparator whose
* mismatch leaves it undecided at 50 ns fires at 70 ns, so each run waits for both edges.
let width_up = (vhigh + 0.06 - vstart)/slope_up
let width_dn = (vstart - vlow + 0.06)/slope_dn
let up_a = (33.3 - width_up)*1n
let up_b = up_a + 0.1n
let dn_a = (33.3 - width_dn)*1n
let dn_b = dn_a + 0.1n
let end_a = 33.3n
let end_b = 33.4n
let up_pre = up_a - 2n
let up_q = up_a - 0.5n
let dn_pre = dn_a - 2n
let dn_q = dn_a - 0.5n
echo "filter: pulses of $&width_up ns up and $&width_dn ns down"
if up_a < 14n | dn_a < 14n
  echo "filter: a pump pulse would start too soon after the preset is released"
  let bad = 1
end
alter @ven[pwl] = [ 0 0 15n 0 15.1n $&supply ]

* Search the trim codes for the smallest worst step
* The worst step is the larger of two nearly linear steps of opposite slope, so it falls and then
* rises with the code. A bisection on its slope runs six or seven of the 16 codes, one a pass, and
* its first pair (7 and 8) holds the reset code. A tie moves towards code 8, as the post script
* picks. Codes not run keep 1e9 as their steps.
while low < high
  let middle = floor((low + high)/2)

  * Halve the range once both codes of the pair have run
  if worst[middle] < 1e8 & worst[middle + 1] < 1e8
    if worst[middle + 1] < worst[middle] | (worst[middle + 1] = worst[middle] & middle < 8)
      let low = middle + 1
    else
      let high = middle
    end
    continue
  end

  * Run one down event and one up event at the next code of the pair
  let code = middle
  if worst[middle] < 1e8
    let code = middle + 1
  end
  destroy all
  let level = supply*floor(code/8)
  alter vt3 dc = $&level
  let level = supply*(floor(code/4) % 2)
  alter vt2 dc = $&level
  let level = supply*(floor(code/2) % 2)
  alter vt1 dc = $&level
  let level = supply*(code % 2)
  alter vt0 dc = $&level
  set tag = "$&code"
  echo "filter: TRIM = $tag"

  * Push VCP over VH for a down event
  alter @vup[pwl] = [ 0 0 $&up_a 0 $&up_b $&supply $&end_a $&supply $&end_b 0 ]
  alter @vupb[pwl] = [ 0 $&supply $&up_a $&supply $&up_b 0 $&end_a 0 $&end_b $&supply ]
  alter @vdn[pwl] = [ 0 0 100n 0 ]
  alter @vdnb[pwl] = [ 0 $&supply 100n $&supply ]
  tran 0.2n 126n
  meas tran d_vi0_$tag avg v(vi) from=42n to=48n > /dev/null
  meas tran d_vi1_$tag avg v(vi) from=120n to=126n > /dev/null
  meas tran d_vcp0_$tag avg v(vcp) from=42n to=48n > /dev/null
  meas tran d_vcp1_$tag avg v(vcp) from=120n to=126n > /dev/null
  meas tran d_pre_$tag avg v(vi) from=$&const.up_pre to=$&const.up_q > /dev/null
  meas tran d_q_$tag integ i(vmcp) from=$&const.up_q to=48n > /dev/null
  meas tran d_qrc_$tag integ i(vmrc) from=48n to=120n > /dev/null
  meas tran d_qcomp_$tag integ i(vmcomp) from=48n to=120n > /dev/null
  let const.steps_down[const.code] = (d_vi1_{$tag} - d_vi0_{$tag})*1000
  let const.qrc_down[const.code] = d_qrc_{$tag}*1e15
  let const.qcomp_down[const.code] = 0 - d_qcomp_{$tag}*1e15
  let const.dvcp = d_vcp1_{$tag} - d_vcp0_{$tag}
  if const.code = 8
    let const.ceff_up = d_q_{$tag}/(d_vi0_{$tag} - d_pre_{$tag})
  end
  setplot const
  if dvcp > -0.2 | dvcp < -0.4
    echo "filter: down event at TRIM = $tag moved VCP by $&dvcp V"
    let bad = 1
  end

  * Pull VCP under VL for an up event
  alter @vup[pwl] = [ 0 0 100n 0 ]
  alter @vupb[pwl] = [ 0 $&supply 100n $&supply ]
  alter @vdn[pwl] = [ 0 0 $&dn_a 0 $&dn_b $&supply $&end_a $&supply $&end_b 0 ]
  alter @vdnb[pwl] = [ 0 $&supply $&dn_a $&supply $&dn_b 0 $&end_a 0 $&end_b $&supply ]
  tran 0.2n 126n
  meas tran u_vi0_$tag avg v(vi) from=42n to=48n > /dev/null
  meas tran u_vi1_$tag avg v(vi) from=120n to=126n > /dev/null
  meas tran u_vcp0_$tag avg v(vcp) from=42n to=48n > /dev/null
  meas tran u_vcp1_$tag avg v(vcp) from=120n to=126n > /dev/null
  meas tran u_pre_$tag avg v(vi) from=$&const.dn_pre to=$&const.dn_q > /dev/null
  meas tran u_q_$tag integ i(vmcp) from=$&const.dn_q to=48n > /dev/null
  meas tran u_qrc_$tag integ i(vmrc) from=48n to=120n > /dev/null
  meas tran u_qcomp_$tag integ i(vmcomp) from=48n to=120n > /dev/null
  let const.steps_up[const.code] = (u_vi1_{$tag} - u_vi0_{$tag})*1000
  let const.qrc_up[const.code] = 0 - u_qrc_{$tag}*1e15
  let const.qcomp_up[const.code] = u_qcomp_{$tag}*1e15
  let const.dvcp = u_vcp1_{$tag} - u_vcp0_{$tag}
  if const.code = 8
    let const.ceff_dn = u_q_{$tag}/(u_vi0_{$tag} - u_pre_{$tag})
  end
  setplot const
  if dvcp < 0.2 | dvcp > 0.4
    echo "filter: up event at TRIM = $tag moved VCP by $&dvcp V"
    let bad = 1
  end
  let worst[code] = abs(steps_down[code])
  if abs(steps_up[code]) > worst[code]
    let worst[code] = abs(steps_up[code])
  end
  let runs = runs + 1
end
echo "filter: the search ends at TRIM $&low after $&runs codes"

* Write the events and capacitances for the post script, only when every run measured
if ceff_up <= 0 | ceff_dn <= 0 | cdrawn <= 0 | worst[8] > 1e8
  let bad = 1
end
if bad = 0
  echo "code,step_down_mv,step_up_mv,qrc_down_fc,qrc_up_fc,qcomp_down_fc,qcomp_up_fc" > filter_events.csv
  let code = 0
  while code < 16
    if worst[code] < 1e8
      let a = steps_down[code]
      let b = steps_up[code]
      let c = qrc_down[code]
      let d = qrc_up[code]
      let e = qcomp_down[code]
      let f = qcomp_up[code]
      echo "$&code,$&a,$&b,$&c,$&d,$&e,$&f" >> filter_events.csv
      echo "filter: TRIM $&code, VI step $&a mV down and $&b mV up, Irc $&c and $&d fC, Icomp $&e and $&f fC"
    end
    let code = code + 1
  end
  let a = ceff_up*1e12
  let b = ceff_dn*1e12
  let c = cdrawn*1e12
  echo "ceff_up_pf,ceff_down_pf,cdrawn_pf" > filter_cap.csv
  echo "$&a,$&b,$&c" >> filter_cap.csv
else
  echo "filter: a measurement failed, so no result file is written"
end
.endc
.end

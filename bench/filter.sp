* Scaled filter sign-off bench

* supply and power-down
vsup vdd 0 {vdd}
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
vfdn fdnsrc 0 pwl(0 0 1u 0)
vfup fupsrc 0 pwl(0 0 1u 0)
vfine finesrc 0 pwl(0 0 1u 0)
rfdn fdnsrc fdn 1k
rfup fupsrc fup 1k
rfine finesrc fine 1k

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
* The control section rewrites these waveforms for each run. The pulse sources in series add a pulse
* pair each REF cycle for a slow approach, as the PFD gives in lock, and are idle otherwise.
vup upsrc upmid pwl(0 0 21n 0 21.1n {vdd} 26n {vdd} 26.1n 0)
vupb upbsrc upbmid pwl(0 {vdd} 21n {vdd} 21.1n 0 26n 0 26.1n {vdd})
vdn dnsrc dnmid pwl(0 0 36n 0 36.1n {vdd} 41n {vdd} 41.1n 0)
vdnb dnbsrc dnbmid pwl(0 {vdd} 36n {vdd} 36.1n 0 41n 0 41.1n {vdd})
vupc upmid 0 pulse(0 0 1u 100p 100p 1n 20n)
vupbc upbmid 0 pulse(0 0 1u 100p 100p 1n 20n)
vdnc dnmid 0 pulse(0 0 1u 100p 100p 1n 20n)
vdnbc dnbmid 0 pulse(0 0 1u 100p 100p 1n 20n)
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

* Tell the control section whether the run has mismatch
vmismatch mismatch 0 {MC_MM_SWITCH}
rmismatch mismatch 0 1meg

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
let mismatch = v(mismatch)
setplot const
let supply = op1.supply
let vhigh = op1.vhigh
let vlow = op1.vlow
let mismatch = op1.mismatch
let half = supply/2
let bad = 0
let ran = vector(16)*0
let steps_down = vector(16)*0
let steps_up = vector(16)*0
let vcp_down = vector(16)*0
let vcp_up = vector(16)*0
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
let gain = 0
let fine_up = 0
let fine_dn = 0
let fine_up_first = 0
let fine_dn_first = 0
let vi_fine_up = 0
let vi_fine_dn = 0
let code = 8
let level = 0
let dvcp = 0
let steps = 0
let phase = 0
let count_high = 0
let count_low = 0
let total = 0
let shift = 0
let next = 0
let slow_supply = vector(8)*0
let slow_direction = vector(8)*0
let slow_target = vector(8)*0
let slow_rate = vector(8)*0
let slow_cycles = vector(8)*0
let slow_step = vector(8)*0
let slow_vcp = vector(8)*0
let slow_missed = vector(8)*0
let before = 0
let measured = 0
let slow = 1
let drift_high = 0
let drift_low = 0
let landed_high = 0
let correction = 0
let retreat = 0
let attempt = 0
let done = 0
let number = 0
let reached = 0
let trip_at = 0
let tripped = 0
let cycles = 0
let edge = 0
let at1 = 0
let at2 = 0
let at3 = 0
let at4 = 0
let at5 = 0
let at6 = 0
let at7 = 0
let from1 = 0
let to1 = 0
let from2 = 0
let to2 = 0
let late = 0
let landed_low = 0
let toward = 0
let extra = 0
let extra_first = 0
let aim = 0
let landed = 0
let index = 0
let s_up = 0
let s_dn = 0
let s_start = 0
let s_vh = 0
let s_vl = 0
let vs = 0
let negative = 0
let rate = 0
let pair = 0
let start = 0
let width = 0
let up_width = 0
let dn_width = 0
let pa = 0
let pb = 0
let up_pw = 0
let dn_pw = 0
let tstop = 0
let threshold = 0
let a = 0
let b = 0
let c = 0
let d = 0

* Measure the drawn capacitance at 1 MHz
echo "filter: drawn capacitance"
ac lin 1 1meg 1meg
let const.cdrawn = mag(i(vdrawn))/(2*pi*1e6)

* Calibrate the pump slope on VCP and the charge gain from VI to VCP, DC control off
echo "filter: pump calibration, DC_EN low"
alter @ven[pwl] = [ 0 0 100n 0 ]
tran 0.2n 50n
meas tran cal_v0 avg v(vcp) from=17n to=20n > /dev/null
meas tran cal_v1 avg v(vcp) from=30n to=33n > /dev/null
meas tran cal_v2 avg v(vcp) from=45n to=48n > /dev/null
meas tran cal_i0 avg v(vi) from=17n to=20n > /dev/null
meas tran cal_i1 avg v(vi) from=30n to=33n > /dev/null
let const.slope_up = (cal_v1 - cal_v0)/5
let const.slope_dn = (cal_v1 - cal_v2)/5
let const.vstart = cal_v0
let const.gain = (cal_v1 - cal_v0)/(cal_i1 - cal_i0)
setplot const
if slope_up < 0.01 | slope_dn < 0.01 | gain < 20 | gain > 80
  echo "filter: pump calibration failed"
  let bad = 1
end
echo "filter: VCP moves $&gain times VI under the pump"

* Hold the preset for eight more REF periods in the fine and trim runs
* The recentring current's reference is switched by REF and settles within about eight periods of
* REF's first edge, so every event of these runs comes 160 ns later than the pump calibration's times.
alter @vpre[pwl] = [ 0 $&supply 170n $&supply 170.1n 0 ]

* Measure the fine steps at TRIM = 8 as the logic drives a walk
* DC_FINE rises a cycle before the first fine event and falls a cycle after the last, and each walk
* steps every second cycle. The second step of each walk is the one the count uses.
echo "filter: fine steps, DC_EN low"
alter @vfine[pwl] = [ 0 0 190.45n 0 190.55n $&supply 370.45n $&supply 370.55n 0 ]
alter @vfup[pwl] = [ 0 0 210.45n 0 210.55n $&supply 230.45n $&supply 230.55n 0 250.45n 0 250.55n $&supply 270.45n $&supply 270.55n 0 ]
alter @vfdn[pwl] = [ 0 0 290.45n 0 290.55n $&supply 310.45n $&supply 310.55n 0 330.45n 0 330.55n $&supply 350.45n $&supply 350.55n 0 ]
alter @vup[pwl] = [ 0 0 500n 0 ]
alter @vupb[pwl] = [ 0 $&supply 500n $&supply ]
alter @vdn[pwl] = [ 0 0 500n 0 ]
alter @vdnb[pwl] = [ 0 $&supply 500n $&supply ]
tran 0.2n 390n
meas tran fine_c0 avg v(vcp) from=202n to=208n > /dev/null
meas tran fine_c1 avg v(vcp) from=242n to=248n > /dev/null
meas tran fine_c2 avg v(vcp) from=282n to=288n > /dev/null
meas tran fine_c3 avg v(vcp) from=322n to=328n > /dev/null
meas tran fine_c4 avg v(vcp) from=362n to=368n > /dev/null
meas tran fine_i1 avg v(vi) from=242n to=248n > /dev/null
meas tran fine_i2 avg v(vi) from=282n to=288n > /dev/null
meas tran fine_i3 avg v(vi) from=322n to=328n > /dev/null
meas tran fine_i4 avg v(vi) from=362n to=368n > /dev/null
let const.fine_up_first = (fine_c1 - fine_c0)*1000
let const.fine_up = (fine_c2 - fine_c1)*1000
let const.fine_dn_first = (fine_c3 - fine_c2)*1000
let const.fine_dn = (fine_c3 - fine_c4)*1000
let const.vi_fine_up = (fine_i2 - fine_i1)*1000
let const.vi_fine_dn = (fine_i4 - fine_i3)*1000
setplot const
echo "filter: fine steps on VCP $&fine_up mV up and $&fine_dn mV down, first steps $&fine_up_first and $&fine_dn_first mV"
if fine_up < 5 | fine_dn < 5 | fine_up > 60 | fine_dn > 60
  echo "filter: a fine step is out of range"
  let bad = 1
end
alter @vfine[pwl] = [ 0 0 1u 0 ]
alter @vfup[pwl] = [ 0 0 1u 0 ]
alter @vfdn[pwl] = [ 0 0 1u 0 ]
alter @ven[pwl] = [ 0 0 175n 0 175.1n $&supply ]

* Time each pump pulse so VCP ends 60 mV past its threshold 3.3 ns after the REF edge at 190 ns
* Ending just after an edge keeps the crossing far from both sampling edges.
let width_up = (vhigh + 0.06 - vstart)/slope_up
let width_dn = (vstart - vlow + 0.06)/slope_dn
let up_a = (193.3 - width_up)*1n
let up_b = up_a + 0.1n
let dn_a = (193.3 - width_dn)*1n
let dn_b = dn_a + 0.1n
let end_a = 193.3n
let end_b = 193.4n
let up_pre = up_a - 2n
let up_q = up_a - 0.5n
let dn_pre = dn_a - 2n
let dn_q = dn_a - 0.5n
echo "filter: pulses of $&width_up ns up and $&width_dn ns down"
if up_a < 174n | dn_a < 174n
  echo "filter: a pump pulse would start too soon after the preset is released"
  let bad = 1
end

* Follow the ratio trim of rcc_trim
* Walks are not simulated. Each visited code runs one down and one up event, and the counts that the
* logic's walks would give are computed from them: the first event of a pair is taken as settled by
* the loop (its VI step returned to VI by gain times its charge on VCP), the second as not yet, and
* each count is the distance back to the trip point in measured fine steps, its mean over the walk's
* start offset. Four couples sum their counts, the code moves by the rounded quarter of the sum, and
* the search stops at a shift of zero or after six steps, as in rcc_trim.
while phase < 2
  if ran[code] = 0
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
    alter @vdn[pwl] = [ 0 0 300n 0 ]
    alter @vdnb[pwl] = [ 0 $&supply 300n $&supply ]
    tran 0.2n 286n
    meas tran d_vi0_$tag avg v(vi) from=202n to=208n > /dev/null
    meas tran d_vi1_$tag avg v(vi) from=280n to=286n > /dev/null
    meas tran d_vcp0_$tag avg v(vcp) from=202n to=208n > /dev/null
    meas tran d_vcp1_$tag avg v(vcp) from=280n to=286n > /dev/null
    meas tran d_pre_$tag avg v(vi) from=$&const.up_pre to=$&const.up_q > /dev/null
    meas tran d_q_$tag integ i(vmcp) from=$&const.up_q to=208n > /dev/null
    meas tran d_qrc_$tag integ i(vmrc) from=208n to=280n > /dev/null
    meas tran d_qcomp_$tag integ i(vmcomp) from=208n to=280n > /dev/null
    let const.steps_down[const.code] = (d_vi1_{$tag} - d_vi0_{$tag})*1000
    let const.vcp_down[const.code] = (d_vcp1_{$tag} - d_vcp0_{$tag})*1000
    let const.qrc_down[const.code] = d_qrc_{$tag}*1e15
    let const.qcomp_down[const.code] = 0 - d_qcomp_{$tag}*1e15
    if const.code = 8
      let const.ceff_up = d_q_{$tag}/(d_vi0_{$tag} - d_pre_{$tag})
    end
    setplot const
    if vcp_down[code] > -150 | vcp_down[code] < -450
      echo "filter: the down event at TRIM = $tag moved VCP too little or too far"
      let bad = 1
    end

    * Pull VCP under VL for an up event
    alter @vup[pwl] = [ 0 0 300n 0 ]
    alter @vupb[pwl] = [ 0 $&supply 300n $&supply ]
    alter @vdn[pwl] = [ 0 0 $&dn_a 0 $&dn_b $&supply $&end_a $&supply $&end_b 0 ]
    alter @vdnb[pwl] = [ 0 $&supply $&dn_a $&supply $&dn_b 0 $&end_a 0 $&end_b $&supply ]
    tran 0.2n 286n
    meas tran u_vi0_$tag avg v(vi) from=202n to=208n > /dev/null
    meas tran u_vi1_$tag avg v(vi) from=280n to=286n > /dev/null
    meas tran u_vcp0_$tag avg v(vcp) from=202n to=208n > /dev/null
    meas tran u_vcp1_$tag avg v(vcp) from=280n to=286n > /dev/null
    meas tran u_pre_$tag avg v(vi) from=$&const.dn_pre to=$&const.dn_q > /dev/null
    meas tran u_q_$tag integ i(vmcp) from=$&const.dn_q to=208n > /dev/null
    meas tran u_qrc_$tag integ i(vmrc) from=208n to=280n > /dev/null
    meas tran u_qcomp_$tag integ i(vmcomp) from=208n to=280n > /dev/null
    let const.steps_up[const.code] = (u_vi1_{$tag} - u_vi0_{$tag})*1000
    let const.vcp_up[const.code] = (u_vcp1_{$tag} - u_vcp0_{$tag})*1000
    let const.qrc_up[const.code] = 0 - u_qrc_{$tag}*1e15
    let const.qcomp_up[const.code] = u_qcomp_{$tag}*1e15
    if const.code = 8
      let const.ceff_dn = u_q_{$tag}/(u_vi0_{$tag} - u_pre_{$tag})
    end
    setplot const
    if vcp_up[code] < 150 | vcp_up[code] > 450
      echo "filter: the up event at TRIM = $tag moved VCP too little or too far"
      let bad = 1
    end
    let ran[code] = 1
  end

  * Stop once the chosen code has run
  if phase = 1
    let phase = 2
  else

    * Count the walks and move the code
    let count_high = 0 - ((vcp_down[code] - gain*steps_down[code]) + vcp_up[code])/fine_up
    let count_low = ((vcp_up[code] - gain*steps_up[code]) + vcp_down[code])/fine_dn
    let total = floor(4*(count_high + count_low) + 0.5)
    let shift = floor((total + 2)/4)
    if shift > 16
      let shift = 16
    end
    if shift < -16
      let shift = -16
    end
    let next = code - shift
    if next < 0
      let next = 0
    end
    if next > 15
      let next = 15
    end
    echo "filter: TRIM $&code counts $&count_high and $&count_low, sum of four couples $&total, shift $&shift"
    if shift = 0 | steps = 5
      let phase = 1
    else
      let steps = steps + 1
    end
    let code = next
  end
end
echo "filter: the trim ends at TRIM $&code after $&steps steps"

* Approach VH and VL slowly at the chosen code, at both supply ends
* A pulse pair each cycle, the up pulse wider for VH, moves VCP by the target rate. The first approach
* at 1 mV a cycle starts 18 mV short of the threshold and finds the trip point within a millivolt,
* and the approach at 0.1 mV a cycle starts 2 mV short of the last sample that did not trip. VCP
* settles by a few millivolts in the two cycles after the placing pulse, so each placement is read
* at 109 ns, and both approaches creep for eight cycles before DC_EN rises. The VI
* step subtracts the pulse pairs' own share, measured on the cycle before the event.
* Run the slow approach without mismatch only
* The eight approaches cost about 30 REF cycles each, and the placing of the 0.1 mV approach is not
* yet sure to succeed against a mismatch sample's pump mismatch near the thresholds. An approach that
* fails three times is written as missed, and the post script prints the count.
let slow = 1
if mismatch > 0.5
  let slow = 0
  let index = 8
  echo "filter: no slow approach in a mismatch sample"
end
let level = 0
while index < 8
  let const.slow_supply[index] = 1.71 + 0.18*floor(index/4)
  let const.slow_direction[index] = 1 - 2*(floor(index/2) % 2)
  let const.slow_target[index] = 1 - 0.9*(index % 2)
  setplot const
  let vs = slow_supply[index]
  let negative = 0 - vs
  set tag = "$&index"

  * Calibrate the pump at this supply
  if index % 4 = 0
    destroy all
    alter vsup dc = $&vs
    alter @vref[pulse] = [ 0 $&vs 9.95n 100p 100p 9.9n 20n ]
    alter @vpre[pwl] = [ 0 $&vs 10n $&vs 10.1n 0 ]
    let level = vs*floor(code/8)
    alter vt3 dc = $&level
    let level = vs*(floor(code/4) % 2)
    alter vt2 dc = $&level
    let level = vs*(floor(code/2) % 2)
    alter vt1 dc = $&level
    let level = vs*(code % 2)
    alter vt0 dc = $&level
    echo "filter: slow approach at $&vs V, TRIM = $&code"
    alter @ven[pwl] = [ 0 0 100n 0 ]
    alter @vup[pwl] = [ 0 0 21n 0 21.1n $&vs 26n $&vs 26.1n 0 ]
    alter @vupb[pwl] = [ 0 $&vs 21n $&vs 21.1n 0 26n 0 26.1n $&vs ]
    alter @vdn[pwl] = [ 0 0 36n 0 36.1n $&vs 41n $&vs 41.1n 0 ]
    alter @vdnb[pwl] = [ 0 $&vs 36n $&vs 36.1n 0 41n 0 41.1n $&vs ]
    set tag = "$&index"
    tran 0.2n 50n
    meas tran s_v0_$tag avg v(vcp) from=17n to=20n > /dev/null
    meas tran s_v1_$tag avg v(vcp) from=30n to=33n > /dev/null
    meas tran s_v2_$tag avg v(vcp) from=45n to=48n > /dev/null
    meas tran s_vh_$tag avg v(vh) from=45n to=48n > /dev/null
    meas tran s_vl_$tag avg v(vl) from=45n to=48n > /dev/null
    let const.s_up = (s_v1_{$tag} - s_v0_{$tag})/5
    let const.s_dn = (s_v1_{$tag} - s_v2_{$tag})/5
    let const.s_start = s_v0_{$tag}
    let const.s_vh = s_vh_{$tag}
    let const.s_vl = s_vl_{$tag}
    setplot const
    if s_up < 0.01 | s_dn < 0.01
      echo "filter: pump calibration failed at $&vs V"
      let bad = 1
    end

    * Measure the drift of 1 ns pulse pairs 30 mV inside each threshold
    * The pump's up and down currents match less well near VH and VL than at mid-range. The first
    * two cycles after the placing pulse are left out, because VCP still settles from it.
    let pa = (33.3 - (s_vh - 0.03 - s_start)/s_up)*1n
    let pb = pa + 0.1n
    alter @vup[pwl] = [ 0 0 $&pa 0 $&pb $&vs 33.3n $&vs 33.4n 0 52n 0 52.1n $&vs 53.1n $&vs 53.2n 0 72n 0 72.1n $&vs 73.1n $&vs 73.2n 0 92n 0 92.1n $&vs 93.1n $&vs 93.2n 0 112n 0 112.1n $&vs 113.1n $&vs 113.2n 0 132n 0 132.1n $&vs 133.1n $&vs 133.2n 0 152n 0 152.1n $&vs 153.1n $&vs 153.2n 0 ]
    alter @vupb[pwl] = [ 0 $&vs $&pa $&vs $&pb 0 33.3n 0 33.4n $&vs 52n $&vs 52.1n 0 53.1n 0 53.2n $&vs 72n $&vs 72.1n 0 73.1n 0 73.2n $&vs 92n $&vs 92.1n 0 93.1n 0 93.2n $&vs 112n $&vs 112.1n 0 113.1n 0 113.2n $&vs 132n $&vs 132.1n 0 133.1n 0 133.2n $&vs 152n $&vs 152.1n 0 153.1n 0 153.2n $&vs ]
    alter @vdn[pwl] = [ 0 0 1u 0 ]
    alter @vdnb[pwl] = [ 0 $&vs 1u $&vs ]
    alter @vdnc[pulse] = [ 0 $&vs 52n 100p 100p 1n 20n ]
    alter @vdnbc[pulse] = [ 0 $&negative 52n 100p 100p 1n 20n ]
    tran 0.5n 130n
    meas tran s_hp_$tag find v(vcp) at=49n > /dev/null
    meas tran s_h0_$tag find v(vcp) at=89n > /dev/null
    meas tran s_h1_$tag find v(vcp) at=129n > /dev/null
    let const.drift_high = (s_h1_{$tag} - s_h0_{$tag})/2
    let const.landed_high = s_h0_{$tag} - (const.s_vh - 0.03)
    setplot const
    let pa = (33.3 - (s_start - s_vl - 0.03)/s_dn)*1n
    let pb = pa + 0.1n
    alter @vup[pwl] = [ 0 0 1u 0 ]
    alter @vupb[pwl] = [ 0 $&vs 1u $&vs ]
    alter @vdn[pwl] = [ 0 0 $&pa 0 $&pb $&vs 33.3n $&vs 33.4n 0 52n 0 52.1n $&vs 53.1n $&vs 53.2n 0 72n 0 72.1n $&vs 73.1n $&vs 73.2n 0 92n 0 92.1n $&vs 93.1n $&vs 93.2n 0 112n 0 112.1n $&vs 113.1n $&vs 113.2n 0 132n 0 132.1n $&vs 133.1n $&vs 133.2n 0 152n 0 152.1n $&vs 153.1n $&vs 153.2n 0 ]
    alter @vdnb[pwl] = [ 0 $&vs $&pa $&vs $&pb 0 33.3n 0 33.4n $&vs 52n $&vs 52.1n 0 53.1n 0 53.2n $&vs 72n $&vs 72.1n 0 73.1n 0 73.2n $&vs 92n $&vs 92.1n 0 93.1n 0 93.2n $&vs 112n $&vs 112.1n 0 113.1n 0 113.2n $&vs 132n $&vs 132.1n 0 133.1n 0 133.2n $&vs 152n $&vs 152.1n 0 153.1n 0 153.2n $&vs ]
    alter @vdnc[pulse] = [ 0 0 1u 100p 100p 1n 20n ]
    alter @vdnbc[pulse] = [ 0 0 1u 100p 100p 1n 20n ]
    alter @vupc[pulse] = [ 0 $&vs 52n 100p 100p 1n 20n ]
    alter @vupbc[pulse] = [ 0 $&negative 52n 100p 100p 1n 20n ]
    tran 0.5n 130n
    meas tran s_lp_$tag find v(vcp) at=49n > /dev/null
    meas tran s_l0_$tag find v(vcp) at=89n > /dev/null
    meas tran s_l1_$tag find v(vcp) at=129n > /dev/null
    let const.drift_low = (s_l1_{$tag} - s_l0_{$tag})/2
    let const.landed_low = s_l0_{$tag} - (const.s_vl + 0.03)
    setplot const
    alter @vupc[pulse] = [ 0 0 1u 100p 100p 1n 20n ]
    alter @vupbc[pulse] = [ 0 0 1u 100p 100p 1n 20n ]
    echo "filter: 1 ns pulse pairs drift $&drift_high V near VH and $&drift_low V near VL each cycle"

    * Hold DC_EN low for eight cycles after the placing pulse
    * The preamplifiers recover from the placing pulse over several cycles, during which a latch may
    * read the threshold as crossed. The event counts from DC_EN, and one in its first two cycles
    * sends the approach further out.
    alter @ven[pwl] = [ 0 0 210.45n 0 210.55n $&vs ]
  end

  * Place VCP short of the threshold with one pulse ending 3.3 ns after the REF edge at 30 ns
  * Each pulse of the pair is 1 ns wide, where the pump's charge grows linearly with the width. The
  * second approach corrects the first one's extra width by the rate that it reached. Each placing
  * pulse is corrected by the landing error of the run before it. Near the threshold the pairs move
  * VCP up to 0.45 mV a cycle less than 30 mV inside it, so the approaches aim at 1.3 and 0.18 mV a
  * cycle, which reached 1.0 to 1.2 and 0.05 to 0.13 mV at tt. The rate reached is printed, and the
  * post script holds it within a factor of 3 of nominal.
  let rate = slow_target[index]*1.3e-3
  if index % 2 = 1
    let rate = 0.18e-3
  end
  let toward = 0 - drift_low
  if slow_direction[index] < 0
    let toward = drift_high
  end
  let extra = (rate - toward)/s_up
  if slow_direction[index] > 0
    let extra = (rate - toward)/s_dn
  end
  let start = s_vh - 0.018
  let correction = landed_high
  let retreat = 0.01
  if slow_direction[index] > 0
    let start = s_vl + 0.018
    let correction = landed_low
  end
  if index % 2 = 1
    let extra = extra_first + (rate - measured)/s_up
    if slow_direction[index] > 0
      let extra = extra_first + (rate - measured)/s_dn
    end
    let start = before + 0.002*slow_direction[index]
    let correction = landed
    let retreat = 0.002
  end

  * Try up to three times: a run that never trips, or trips on its first cycles, is repeated with
  * the width corrected by the rate it reached, and in the second case further out
  let attempt = 0
  let done = 0
  while done = 0
    let aim = start - correction
    if slow_direction[index] < 0
      let width = (aim - s_start)/s_up
      let up_width = 1 + extra
      let dn_width = 1
    else
      let width = (s_start - aim)/s_dn
      let up_width = 1
      let dn_width = 1 + extra
    end
    let pa = (33.3 - width)*1n
    let pb = pa + 0.1n
    let up_pw = up_width*1n
    let dn_pw = dn_width*1n
    if pa < 14n | up_width < 0.1 | dn_width < 0.1
      echo "filter: the slow approach cannot be placed"
      let bad = 1
    end
    if slow_direction[index] < 0
      alter @vup[pwl] = [ 0 0 $&pa 0 $&pb $&vs 33.3n $&vs 33.4n 0 ]
      alter @vupb[pwl] = [ 0 $&vs $&pa $&vs $&pb 0 33.3n 0 33.4n $&vs ]
      alter @vdn[pwl] = [ 0 0 1u 0 ]
      alter @vdnb[pwl] = [ 0 $&vs 1u $&vs ]
    else
      alter @vup[pwl] = [ 0 0 1u 0 ]
      alter @vupb[pwl] = [ 0 $&vs 1u $&vs ]
      alter @vdn[pwl] = [ 0 0 $&pa 0 $&pb $&vs 33.3n $&vs 33.4n 0 ]
      alter @vdnb[pwl] = [ 0 $&vs $&pa $&vs $&pb 0 33.3n 0 33.4n $&vs ]
    end
    alter @vupc[pulse] = [ 0 $&vs 52n 100p 100p $&up_pw 20n ]
    alter @vupbc[pulse] = [ 0 $&negative 52n 100p 100p $&up_pw 20n ]
    alter @vdnc[pulse] = [ 0 $&vs 52n 100p 100p $&dn_pw 20n ]
    alter @vdnbc[pulse] = [ 0 $&negative 52n 100p 100p $&dn_pw 20n ]

    * Run up to 26 cycles of approach with DC_EN high, then four after the event
    * An event after 730 ns counts as none, because its step would run past the end.
    let tstop = 810n
    let threshold = vs/2
    let number = 10*index + attempt
    set tag = "$&number"
    set output = xdcctl.up
    if slow_direction[index] < 0
      set output = xdcctl.down
    end
    tran 0.5n $&tstop
    set approach = $curplot
    meas tran s_p_$tag find v(vcp) at=109n > /dev/null
    meas tran s_r1_$tag find v(vcp) at=769n > /dev/null
    meas tran s_r2_$tag find v(vcp) at=809n > /dev/null
    meas tran s_m_$tag max v($output) from=205n to=730n > /dev/null
    let const.correction = s_p_{$tag} + 3*const.rate*const.slow_direction[const.index] - const.aim
    let const.reached = (0 - const.slow_direction[const.index])*(s_r2_{$tag} - s_r1_{$tag})/2
    let const.tripped = s_m_{$tag} - const.threshold
    let b = s_p_{$tag}
    echo "filter: slow approach $tag placed VCP at $&b V for $&const.start V"
    setplot const
    let cycles = -1
    if tripped < 0
      echo "filter: slow approach $tag did not trip, reaching $&reached V a cycle at the end"
      if slow_direction[index] < 0
        let extra = extra + (rate - reached)/s_up
      else
        let extra = extra + (rate - reached)/s_dn
      end
    else
      setplot $approach
      meas tran s_t_$tag when v($output)=$&const.threshold rise=1 from=205n
      let const.cycles = (floor((s_t_{$tag} - 10n)/20n)*20n + 10n - 210n)/20n
      setplot const
      if cycles < 0
        echo "filter: slow approach $tag found no event edge"
        let bad = 1
        let done = 2
      end
      if cycles >= 0 & cycles < 2
        setplot $approach
        let trip_at = floor((s_t_{$tag} - 10n)/20n)*20n + 9n
        meas tran s_q_$tag find v(vcp) at=$&trip_at > /dev/null
        let const.reached = (0 - const.slow_direction[const.index])*(s_q_{$tag} - s_p_{$tag})/((trip_at - 109n)/20n)
        setplot const
        echo "filter: slow approach $tag tripped before it had approached, at $&reached V a cycle"
        let start = start + retreat*slow_direction[index]
        if slow_direction[index] < 0
          let extra = extra + (rate - reached)/s_up
        else
          let extra = extra + (rate - reached)/s_dn
        end
      end
      if cycles >= 2
        let done = 1
      end
    end
    let attempt = attempt + 1
    if done = 0 & attempt = 3
      echo "filter: slow approach $&index failed three times and is written as missed"
      let slow_missed[index] = 1
      let done = 2
    end
  end

  * Measure the event of the approach that tripped
  if done = 1
    let edge = 210n + cycles*20n
    let at1 = edge - 1n
    let at2 = edge - 21n
    let at3 = edge - 41n
    let at4 = edge - 5n
    let at5 = edge - 25n
    let at6 = edge - 2n
    let at7 = edge + 38n
    let from1 = edge - 8n
    let to1 = edge - 2n
    let from2 = edge + 70n
    let to2 = edge + 76n
    setplot $approach
    meas tran s_c1_$tag find v(vcp) at=$&const.at1 > /dev/null
    meas tran s_c2_$tag find v(vcp) at=$&const.at2 > /dev/null
    meas tran s_c3_$tag find v(vcp) at=$&const.at3 > /dev/null
    meas tran s_c4_$tag find v(vcp) at=$&const.at6 > /dev/null
    meas tran s_c5_$tag find v(vcp) at=$&const.at7 > /dev/null
    meas tran s_i4_$tag find v(vi) at=$&const.at4 > /dev/null
    meas tran s_i5_$tag find v(vi) at=$&const.at5 > /dev/null
    meas tran s_b_$tag avg v(vi) from=$&const.from1 to=$&const.to1 > /dev/null
    meas tran s_a_$tag avg v(vi) from=$&const.from2 to=$&const.to2 > /dev/null
    let creep = s_i4_{$tag} - s_i5_{$tag}
    let creep_cp = s_c1_{$tag} - s_c2_{$tag}
    let const.slow_cycles[const.index] = const.cycles
    let const.slow_rate[const.index] = abs(s_c1_{$tag} - s_c3_{$tag})*500
    let const.slow_step[const.index] = (s_a_{$tag} - s_b_{$tag} - 4*creep)*1000
    let const.slow_vcp[const.index] = (s_c5_{$tag} - s_c4_{$tag} - 2*creep_cp)*1000
    let const.before = s_c2_{$tag}
    let const.measured = abs(s_c1_{$tag} - s_c3_{$tag})/2
    let const.landed = const.correction
    let const.extra_first = const.extra
    setplot const
    let a = slow_rate[index]
    let b = slow_cycles[index]
    let c = slow_step[index]
    let d = slow_vcp[index]
    echo "filter: slow approach $&index at $&vs V, $&a mV a cycle, event after $&b cycles, VI step $&c mV, VCP step $&d mV"
    if abs(slow_vcp[index]) < 150 | abs(slow_vcp[index]) > 450
      echo "filter: slow approach $&index moved VCP too little or too far"
      let bad = 1
    end
  end
  alter @vupc[pulse] = [ 0 0 1u 100p 100p 1n 20n ]
  alter @vupbc[pulse] = [ 0 0 1u 100p 100p 1n 20n ]
  alter @vdnc[pulse] = [ 0 0 1u 100p 100p 1n 20n ]
  alter @vdnbc[pulse] = [ 0 0 1u 100p 100p 1n 20n ]
  setplot const
  let index = index + 1
end

* Write the events, steps and capacitances for the post script, only when every run measured
if ceff_up <= 0 | ceff_dn <= 0 | cdrawn <= 0
  let bad = 1
end
if bad = 0
  echo "code,step_down_mv,step_up_mv,vcp_down_mv,vcp_up_mv,qrc_down_fc,qrc_up_fc,qcomp_down_fc,qcomp_up_fc" > filter_events.csv
  let index = 0
  while index < 16
    if ran[index] = 1
      let a = steps_down[index]
      let b = steps_up[index]
      let c = vcp_down[index]
      let d = vcp_up[index]
      let e = qrc_down[index]
      let f = qrc_up[index]
      let g = qcomp_down[index]
      let h = qcomp_up[index]
      echo "$&index,$&a,$&b,$&c,$&d,$&e,$&f,$&g,$&h" >> filter_events.csv
      echo "filter: TRIM $&index, VI step $&a mV down and $&b mV up, VCP $&c and $&d mV"
    end
    let index = index + 1
  end
  echo "fine_up_mv,fine_down_mv,gain,fine_up_first_mv,fine_down_first_mv,vi_fine_up_mv,vi_fine_down_mv" > filter_fine.csv
  echo "$&fine_up,$&fine_dn,$&gain,$&fine_up_first,$&fine_dn_first,$&vi_fine_up,$&vi_fine_dn" >> filter_fine.csv
  echo "code,supply_v,direction,target_mv,rate_mv,cycles,step_mv,vcp_step_mv" > filter_slow.csv
  if slow = 0
    echo "skipped" >> filter_slow.csv
  end
  let index = 8*(1 - slow)
  while index < 8
    let a = slow_supply[index]
    let b = slow_direction[index]
    let c = slow_target[index]
    let d = slow_rate[index]
    let e = slow_cycles[index]
    let f = slow_step[index]
    let g = slow_vcp[index]
    if slow_missed[index] = 1
      echo "$&code,$&a,$&b,$&c,missed,missed,missed,missed" >> filter_slow.csv
    else
      echo "$&code,$&a,$&b,$&c,$&d,$&e,$&f,$&g" >> filter_slow.csv
    end
    let index = index + 1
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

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

* Hold VCP at AIM and VI at VIPRE, then let VCP drift
* Both are off outside the slow approaches. The hold is a conductance that HOLD scales to zero, so it
* leaves no charge on either node when it lets go.
vaim aim 0 0
vhold hold 0 pwl(0 0 1u 0)
bhold vcp 0 i = v(hold)*(v(vcp) - v(aim))*10m
bholdi vi 0 i = v(hold)*(v(vi) - v(vipre))*10m
idrift 0 vcp pwl(0 0 1u 0)

* Copy the drawn capacitors alone, for the denominator of the ratio
xd1 drawn 0 sky130_fd_pr__cap_mim_m3_1 w=3.22 l=3.22 m=44 mult=44
xd2 drawn 0 sky130_fd_pr__cap_mim_m3_1 w=3.22 l=3.22 m=44 mult=44
xdb drawn 0 sky130_fd_pr__cap_mim_m3_1 w=3.22 l=3.22
vdrawn drawn 0 dc 0 ac 1

.options method=trap klu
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
let cnode = 0
let untripped = 0
let cycles_min = 0
let chain = 0
let reached = 0
let slot = 0
let trip_offset = vector(2)*0
let known = vector(2)*0
let lag = vector(2)*0
let faster = 0
let slow_run = 0
let slow_case = 0
let slow_stage = 0
let retreat = 0
let cycles_max = 0
let current = 0
let attempt = 0
let done = 0
let number = 0
let tripped = 0
let stopped_at = 0
let resume_at = 0
let event_at = 0
let last_edge = 0
let cycles = 0
let edge = 0
let at0 = 0
let at1 = 0
let at2 = 0
let at4 = 0
let at5 = 0
let at6 = 0
let at7 = 0
let from1 = 0
let to1 = 0
let from2 = 0
let to2 = 0
let toward = 0
let index = 0
let s_vh = 0
let s_vl = 0
let s_level = 0
let vs = 0
let rate = 0
let start = 0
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
meas tran cal_q integ i(vmcp) from=18.5n to=31.5n > /dev/null
let const.slope_up = (cal_v1 - cal_v0)/5
let const.slope_dn = (cal_v1 - cal_v2)/5
let const.vstart = cal_v0
let const.gain = (cal_v1 - cal_v0)/(cal_i1 - cal_i0)
let const.cnode = cal_q/(cal_v1 - cal_v0)
setplot const
if slope_up < 0.01 | slope_dn < 0.01 | gain < 20 | gain > 80 | cnode < 0.5p | cnode > 2p
  echo "filter: pump calibration failed"
  let bad = 1
end
echo "filter: VCP moves $&gain times VI under the pump, and VCP holds $&cnode F"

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
* In lock VCP drifts to a threshold at well under a millivolt a cycle, from leakage and pump mismatch.
* Here a constant current into VCP stands for that drift, with the pumps idle, and a hold in place of
* the preset places VCP at its start and VI at VIPRE until 40 ns. The comparators trip tens of
* millivolts from VL and VH, so at 1.71 V a run at 5 mV a cycle finds each trip point first, and each
* approach starts a few millivolts short of the last sample that did not trip before it. Each run stops
* at its event, or 80 ns after it where the steps are read.
* The slower approach trips up to a few millivolts before the faster one, most at slow, likely because
* the preamplifier's output settles from each latch decision over more than a cycle. So it retreats
* 1.5 mV after each early trip, and at 1.89 V it starts short by the difference found at 1.71 V.
let slow_run = 0
while slow_run < 12
  let slow_case = floor(slow_run/3)
  let slow_stage = slow_run % 3
  let index = 2*slow_case + slow_stage - 1
  let vs = 1.71 + 0.18*floor(slow_case/2)
  let toward = 2*(slow_case % 2) - 1
  let slot = slow_case % 2
  let rate = 5m
  if slow_stage > 0
    let const.slow_supply[index] = vs
    let const.slow_direction[index] = 0 - toward
    let const.slow_target[index] = 1 - 0.9*(slow_stage - 1)
    setplot const
    let rate = slow_target[index]*1m
  end

  * Set the supply and the code, then read the thresholds
  if slow_run % 6 = 0
    destroy all
    alter vsup dc = $&vs
    alter @vref[pulse] = [ 0 $&vs 9.95n 100p 100p 9.9n 20n ]
    let level = vs*floor(code/8)
    alter vt3 dc = $&level
    let level = vs*(floor(code/4) % 2)
    alter vt2 dc = $&level
    let level = vs*(floor(code/2) % 2)
    alter vt1 dc = $&level
    let level = vs*(code % 2)
    alter vt0 dc = $&level
    alter @vup[pwl] = [ 0 0 1u 0 ]
    alter @vupb[pwl] = [ 0 $&vs 1u $&vs ]
    alter @vdn[pwl] = [ 0 0 1u 0 ]
    alter @vdnb[pwl] = [ 0 $&vs 1u $&vs ]

    * Raise DC_EN after the third REF edge
    * The first decisions after the operating point trip up to about 1.5 mV away from the later ones.
    alter @ven[pwl] = [ 0 0 55n 0 55.1n $&vs ]

    * Keep the preset off, because it ties VCP to the level ladder, and any other level that the hold
    * forced on VCP would move VL and VH
    alter @vpre[pwl] = [ 0 0 1u 0 ]
    alter @vhold[pwl] = [ 0 1 40n 1 41n 0 ]
    alter vaim dc = $&half
    op
    let const.s_vh = v(vh)
    let const.s_vl = v(vl)
    setplot const
    echo "filter: slow approaches at $&vs V, TRIM = $&code, VL $&s_vl V, VH $&s_vh V"
  end

  * Start short of the threshold, then of the last sample that did not trip
  let s_level = s_vl
  set output = xdcctl.up
  if toward > 0
    let s_level = s_vh
    set output = xdcctl.down
  end
  if slow_stage = 0
    let start = s_level - toward*20m
    let retreat = 20m
    let cycles_max = 20
    let cycles_min = 1
    let chain = 0
  end
  if slow_stage = 1
    let start = untripped - toward*4m
    let retreat = 5m
    let cycles_max = 20
    let cycles_min = 2
  end
  if slow_stage = 2
    let start = untripped - toward*(0.5m + lag[slot])
    let retreat = 1.5m
    let cycles_max = 40
    let cycles_min = 2
  end
  let current = toward*cnode*rate/20n
  let threshold = vs/2
  let tstop = 140n + cycles_max*20n

  * Try up to four times
  * A run that trips too soon starts again further out. One that trips too late or never starts again
  * two cycles short of its last sample that did not trip.
  let attempt = 0
  let done = 0
  if slow_stage = 0 & slow_case > 1 & known[slot] = 1
    let untripped = s_level + trip_offset[slot]
    let done = 3
  end
  if chain = 1
    echo "filter: slow approach $&index has no trip point to start from"
    let done = 2
  end
  while done = 0
    let number = 10*slow_run + attempt
    set tag = "$&number"
    alter vaim dc = $&start
    alter @idrift[pwl] = [ 0 0 40n 0 41n $&current ]
    stop when v($output) > $&threshold
    tran 0.5n $&tstop
    set approach = $curplot
    let const.stopped_at = time[length(time) - 1]
    setplot const

    * Run on for four cycles after an event that came late enough
    let edge = floor((stopped_at - 10n)/20n)*20n + 10n
    if slow_stage > 0 & stopped_at < tstop - 1n & edge - 50n > cycles_min*20n - 1n
      let resume_at = stopped_at + 80n
      delete all
      stop when time > $&resume_at
      resume
    end
    delete all
    setplot $approach
    let const.tripped = vecmax(v($output)) - const.threshold
    setplot const
    let cycles = cycles_max + 1
    let last_edge = 50n + (cycles_max + 4)*20n
    if tripped > 0
      setplot $approach
      meas tran s_t_$tag when v($output)=$&const.threshold rise=1 from=15n > /dev/null
      let const.event_at = s_t_{$tag}
      setplot const
      let edge = floor((event_at - 10n)/20n)*20n + 10n
      let cycles = floor((edge - 50n)/20n + 0.5)
      let last_edge = edge - 20n
    end
    if cycles < cycles_min
      echo "filter: slow run $tag tripped after $&cycles cycles, so it starts again further out"
      let start = start - toward*retreat
    end
    if cycles > cycles_max
      setplot $approach
      meas tran s_e_$tag find v(vcp) at=$&const.last_edge > /dev/null
      let const.start = s_e_{$tag} - const.toward*2*const.rate
      setplot const
      echo "filter: slow run $tag did not trip in time, so it starts again from $&start V"
    end
    if cycles >= cycles_min & cycles <= cycles_max
      let done = 1
    end
    let attempt = attempt + 1
    if done = 0 & attempt = 4
      echo "filter: slow run $&slow_run failed four times"
      let done = 2
    end
  end
  if done = 2
    let chain = 1
    if slow_stage > 0
      echo "filter: slow approach $&index is written as missed"
      let slow_missed[index] = 1
    end
  end

  * Read the rate and the last sample that did not trip
  * VCP is read 1 ns before each REF edge, where it is quiet.
  if done = 1
    let at0 = 49n
    let at1 = edge - 1n
    let at2 = edge - 21n
    setplot $approach
    meas tran s_c0_$tag find v(vcp) at=$&const.at0 > /dev/null
    meas tran s_c1_$tag find v(vcp) at=$&const.at1 > /dev/null
    meas tran s_c2_$tag find v(vcp) at=$&const.at2 > /dev/null
    let const.untripped = s_c2_{$tag}
    let const.reached = const.toward*(s_c1_{$tag} - s_c0_{$tag})/const.cycles*1000
    setplot const
    if slow_stage = 1
      let faster = untripped
    end
    if slow_stage = 1 & slow_case < 2
      let trip_offset[slot] = untripped - s_level
      let known[slot] = 1
    end
    if slow_stage = 2 & slow_case < 2 & toward*(faster - untripped) > 0
      let lag[slot] = toward*(faster - untripped)
    end
    if slow_stage = 0
      echo "filter: slow run $&slow_run at $&vs V, $&reached mV a cycle, last sample before the event $&untripped V"
    end
  end

  * Measure the event
  * The VI step subtracts the drift's own share, read over the cycle before the event.
  if done = 1 & slow_stage > 0
    let at4 = edge - 5n
    let at5 = edge - 25n
    let at6 = edge - 2n
    let at7 = edge + 38n
    let from1 = edge - 8n
    let to1 = edge - 2n
    let from2 = edge + 70n
    let to2 = edge + 76n
    setplot $approach
    meas tran s_c4_$tag find v(vcp) at=$&const.at6 > /dev/null
    meas tran s_c5_$tag find v(vcp) at=$&const.at7 > /dev/null
    meas tran s_i4_$tag find v(vi) at=$&const.at4 > /dev/null
    meas tran s_i5_$tag find v(vi) at=$&const.at5 > /dev/null
    meas tran s_b_$tag avg v(vi) from=$&const.from1 to=$&const.to1 > /dev/null
    meas tran s_a_$tag avg v(vi) from=$&const.from2 to=$&const.to2 > /dev/null
    let creep = s_i4_{$tag} - s_i5_{$tag}
    let creep_cp = s_c1_{$tag} - s_c2_{$tag}
    let const.slow_cycles[const.index] = const.cycles
    let const.slow_rate[const.index] = const.reached
    let const.slow_step[const.index] = (s_a_{$tag} - s_b_{$tag} - 3.9*creep)*1000
    let const.slow_vcp[const.index] = (s_c5_{$tag} - s_c4_{$tag} - 2*creep_cp)*1000
    setplot const
    let a = slow_rate[index]
    let b = slow_cycles[index]
    let c = slow_step[index]
    let d = slow_vcp[index]
    echo "filter: slow approach $&index at $&vs V, $&a mV a cycle, event after $&b cycles, VI step $&c mV, VCP step $&d mV"
    if abs(slow_vcp[index]) < 150 | abs(slow_vcp[index]) > 450
      echo "filter: slow approach $&index moved VCP by $&d mV, which is no whole event"
    end
  end
  setplot const
  let slow_run = slow_run + 1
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
  let index = 0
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

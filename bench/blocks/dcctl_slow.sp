* DC control events reached slowly
* Set the supplies and levels
vsup vdd 0 {vdd}
vpref vpref 0 {vdd/2}
vipre vipre 0 {vdd/2}
vcppre vcppre 0 {0.472*vdd}
vpd pd 0 0
rpre 0 preset 1k

* Take the levels and the reference current from rcc_bias
xbias pd ibcpp ibcpi ibias vpref_bias vl vh vipre_bias vcppre_bias vdd 0 rcc_bias
xdcpp ibcpp ibcpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcpi ibcpi ibcpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Drive REF at 50 MHz, rising edges at 10 ns + k 20 ns
vref refsrc 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
rref refsrc ref 1k
ven ensrc 0 pwl(0 0 55n 0 55.1n {vdd})
ren ensrc en 1k

* Park the controls at the reset trim code
rfdn 0 fdn 1k
rfup 0 fup 1k
rfine 0 fine 1k
vt3 t3src 0 {vdd}
rt3 t3src t3 1k
rt2 0 t2 1k
rt1 0 t1 1k
rt0 0 t0 1k

* Hold VCP at AIM and VI at VIPRE until 40 ns, then let a constant current move VCP
* The hold is a conductance scaled to zero, so it leaves no charge behind.
vaim aim 0 {0.472*vdd}
vhold hold 0 pwl(0 1 40n 1 41n 0)
bhold vcp 0 i = v(hold)*(v(vcp) - v(aim))*10m
bholdi vi 0 i = v(hold)*(v(vi) - v(vipre))*10m
idrift 0 vcp pwl(0 0 40n 0 41n 0)

xfilter vcp vi vp vpref vipre vcppre preset vdd 0 rcc_filter
xdcctl vcp vi ref vl vh en fup fdn fine t3 t2 t1 t0 ibias cmphi cmplo vdd 0 rcc_dcctl
chi cmphi 0 10f
clo cmplo 0 10f

.options method=trap
.control
set num_threads=1
let supply = 0
let threshold = 0
let level_low = 0
let level_high = 0
let untripped = 0
let failures = 0
let step = 0
let on_ns = 0
let partial = 0
op
let const.supply = v(vdd)
let const.threshold = v(vdd)/2
let const.level_low = v(vl)
let const.level_high = v(vh)
setplot const
let cnode = 1.05p
echo "dcctl_slow: VL $&level_low V, VH $&level_high V"

* Approach VL from above, then VH from below, each first at 5 mV a cycle with DC_EN low
* The fast search finds the last sample that does not trip. The slow approaches then start a few
* cycles short of it at 1 and 0.1 mV a cycle with DC_EN high, and run on past the event.
let side = 0
while side < 2
  let toward = 2*side - 1
  let level = level_low
  set output = xdcctl.up
  set decision = cmplo
  set other = cmphi
  set faster = low_1mv
  set slower = low_0p1mv
  if side = 1
    let level = level_high
    set output = xdcctl.down
    set decision = cmphi
    set other = cmplo
    set faster = high_1mv
    set slower = high_0p1mv
  end

  * Find the trip point
  let start = level - toward*25m
  let current = toward*cnode*5m/20n
  alter vaim dc = $&start
  alter @idrift[pwl] = [ 0 0 40n 0 41n $&current ]
  alter @ven[pwl] = [ 0 0 1u 0 ]
  tran 0.2n 250n
  meas tran t_search when v($decision)=$&const.threshold rise=1 from=45n
  let last = floor((t_search - 10n)/20n)*20n - 11n
  meas tran sample find v(vcp) at=$&last
  let const.untripped = sample
  setplot const
  let offset_mv = (untripped - level)*1000
  echo "dcctl_slow: trip search at 5 mV a cycle, last sample that did not trip $&offset_mv mV from the level"

  * Run the two slow approaches
  let pass = 0
  while pass < 2
    let rate = 1m
    let lead = 6m
    let tstop = 450n
    set label = $faster
    if pass = 1
      let rate = 0.1m
      let lead = 3m
      let tstop = 1650n
      set label = $slower
    end
    let start = untripped - toward*lead
    let current = toward*cnode*rate/20n
    alter vaim dc = $&start
    alter @idrift[pwl] = [ 0 0 40n 0 41n $&current ]
    alter @ven[pwl] = [ 0 0 55n 0 55.1n $&supply ]
    tran 0.2n $&tstop

    * Count each rise of the gate, of its comparator and of the other one, and the time the gate is on
    let gate = v($output)
    let cmp = v($decision)
    let cmp_other = v($other)
    let n = length(gate)
    let gate_rises = 0
    let cmp_rises = 0
    let other_rises = 0
    let gate_ns = 0
    let first_rise = 0
    let index = 1
    while index < n
      if time[index] > 45n
        if gate[index] > const.threshold & gate[index - 1] <= const.threshold
          let gate_rises = gate_rises + 1
          if gate_rises = 1
            let first_rise = time[index]
          end
        end
        if cmp[index] > const.threshold & cmp[index - 1] <= const.threshold
          let cmp_rises = cmp_rises + 1
        end
        if cmp_other[index] > const.threshold & cmp_other[index - 1] <= const.threshold
          let other_rises = other_rises + 1
        end
        if gate[index] > const.threshold
          let gate_ns = gate_ns + (time[index] - time[index - 1])*1e9
        end
      end
      let index = index + 1
    end

    * Read VCP 1 ns before the event's edge and two cycles later
    let cycles = 0
    let reached_mv = 0
    let step_mv = 0
    let late = 0
    if gate_rises > 0
      let late = first_rise gt (const.tstop - 45n)
    end
    if late
      echo "dcctl_slow: $label came too late to read its step"
    end
    if gate_rises > 0 & late = 0
      let edge = floor((first_rise - 10n)/20n)*20n + 10n
      let before = edge - 1n
      let after = edge + 39n
      meas tran vcp_early find v(vcp) at=49n
      meas tran vcp_before find v(vcp) at=$&before
      meas tran vcp_after find v(vcp) at=$&after
      let cycles = floor((edge - 50n)/20n + 0.5)
      let reached_mv = const.toward*(vcp_before - vcp_early)/cycles*1000
      let step_mv = (vcp_after - vcp_before - 2*const.toward*reached_mv/1000)*1000
    end

    * Call an event partial when the gate rose more than once, or stayed on for no whole period
    let fault = 0
    if gate_rises <> 1 | cmp_rises <> 1 | other_rises > 0 | abs(gate_ns - 20) > 1 | late
      let fault = 1
    end
    if cycles < 2
      echo "dcctl_slow: $label tripped after $&cycles cycles, so it was no slow approach"
      let fault = 1
    end
    echo "dcctl_slow: $label at $&reached_mv mV a cycle, event after $&cycles cycles, VCP step $&step_mv mV, gate on $&gate_ns ns, $&gate_rises gate and $&cmp_rises comparator rises, $&other_rises of the other comparator"
    let const.step = step_mv
    let const.on_ns = gate_ns
    let const.partial = fault
    let const.failures = const.failures + fault
    setplot const
    echo "step_mv_$label = $&step"
    echo "gate_ns_$label = $&on_ns"
    echo "partial_$label = $&partial"
    let pass = pass + 1
  end
  let side = side + 1
end
echo "partial_events = $&failures"
.endc
.end

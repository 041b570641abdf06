* Counter start, first DIVCLK edge against REF
.param fring=400e6
.param per={1/fring}
.param phase=0
.param tref=4n
.param bit2=0 bit1=0 bit0=0

* feed the reference through the source impedance, loaded by the PFD, DC control and output buffer
vref refsrc 0 pulse(0 {vdd} {tref} 100p 100p {10n-100p} 20n)
rref refsrc ref 1k
cref ref 0 10f

* raise DIV_RUN 0.5 ns after REF, the assumed clock-to-output delay of the logic
vrun runsrc 0 pwl(0 0 {tref+0.5n} 0 {tref+0.6n} {vdd})
rrun runsrc div_run 1k

* run the ring at N times 50 MHz, shifted by a fraction of its period
vclk cksrc 0 pulse(0 {vdd} {per*phase} 100p 100p {per/2-100p} {per})
rclk cksrc ckv 1k
cckv ckv 0 3f

* hold the code as the logic does
vn2 c2 0 {bit2*vdd}
vn1 c1 0 {bit1*vdd}
vn0 c0 0 {bit0*vdd}
rn2 c2 n2 1k
rn1 c1 n1 1k
rn0 c0 n0 1k

* chain both dividers, DIVCLK loaded as by the PFD and logic
vsup vdd 0 {vdd}
xdiv2 ckv div_run ck2 run_ck vdd 0 rcc_div2
xcount ck2 run_ck n2 n1 n0 divclk vdd 0 rcc_count
cdivclk divclk 0 15f

.options method=trap noinit
.control
set num_threads=1

* Keep loop state in the const plot, because every tran opens a new current plot.
setplot const
let phases = 8
let steps = 6
let wrong = 0
let early_ps = 0
let late_ps = 0

* sweep the ring phase at N = 8 and 16
foreach nval 8 16
  setplot const
  let n = $nval
  let f = n*50e6
  let period = 1/f
  let b2 = (n/2) lt 8
  let b1 = ((n/2) eq 6) + ((n/2) eq 7)
  let b0 = ((n/2) eq 5) + ((n/2) eq 7)
  alterparam fring = $&f
  alterparam bit2 = $&b2
  alterparam bit1 = $&b1
  alterparam bit0 = $&b0
  let offsets = vector(phases + 2*steps)
  let where = vector(phases + 2*steps)
  let count = 0
  let k = 0
  let lo = -1
  let hi = -1
  let off_lo = 0
  let off_hi = 0
  let previous = 0
  let first = 0

  * step the phase evenly, then bisect the jump from the latest to the earliest edge
  while k < phases + steps
    setplot const
    if k lt phases
      let ph = k/phases
    else
      let ph = (lo + hi)/2
    end
    alterparam phase = $&ph
    reset
    tran 1p 46n 0 10p
    let vh = v(vdd)[0]/2
    meas tran tr when v(ref)=$&vh rise=1
    meas tran td1 when v(divclk)=$&vh rise=1 td=$&tr
    meas tran td2 when v(divclk)=$&vh rise=2 td=$&tr
    let off = td1 - tr - 20e-9
    let cycle = td2 - td1
    set off_now = "$&off"
    set cycle_now = "$&cycle"
    setplot const
    let offsets[count] = $off_now
    let where[count] = ph
    let count = count + 1
    let off_ps = $off_now*1e12
    echo "start N = $nval, phase $&ph: first DIVCLK edge $&off_ps ps from its REF edge, next period $cycle_now s"
    if abs($cycle_now - 20e-9) gt period/4
      let wrong = wrong + 1
    end

    * find the jump while stepping, keep its two sides while bisecting
    if k lt phases
      if k eq 0
        let first = $off_now
      else
        if $off_now lt previous - period/2
          let lo = (k - 1)/phases
          let hi = ph
          let off_lo = previous
          let off_hi = $off_now
        end
      end
      let previous = $off_now
      if (k eq phases - 1)*(lo lt 0)
        let lo = ph
        let hi = 1
        let off_lo = $off_now
        let off_hi = first
      end
    else
      if $off_now gt (off_lo + off_hi)/2
        let lo = ph
        let off_lo = $off_now
      else
        let hi = ph
        let off_hi = $off_now
      end
    end
    destroy all
    let k = k + 1
  end

  * report the worst both ways
  setplot const
  let window = offsets[0,count-1]
  let earliest = vecmin(window)*1e12
  let latest = vecmax(window)*1e12
  let span = latest - earliest
  echo "start N = $nval: earliest $&earliest ps, latest $&latest ps, span $&span ps"
  if n eq 8
    echo "start_n8_early_ps = $&earliest"
    echo "start_n8_late_ps = $&latest"
  else
    echo "start_n16_early_ps = $&earliest"
    echo "start_n16_late_ps = $&latest"
  end
  let early_ps = (early_ps + earliest - abs(early_ps - earliest))/2
  let late_ps = (late_ps + latest + abs(late_ps - latest))/2
end
echo "start_early_ps = $&early_ps"
echo "start_late_ps = $&late_ps"
echo "start_wrong_periods = $&wrong"
.endc
.end

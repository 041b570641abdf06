* Oscillator drift over temperature

* supplies and control levels
VDD vdd 0 {vdd}
VSS vss 0 0
VREF vpref 0 {vdd/2}
VVI vi 0 0.9
VVP vp 0 {vdd/2}

* band code through the 1 kOhm output stage of the logic
VB5 drv5 0 0
VB4 drv4 0 0
VB3 drv3 0 0
VB2 drv2 0 0
VB1 drv1 0 0
VB0 drv0 0 0
RB5 drv5 band5 1k
RB4 drv4 band4 1k
RB3 drv3 band3 1k
RB2 drv2 band2 1k
RB1 drv1 band1 1k
RB0 drv0 band0 1k

* oscillator and its load
XVCO vi vp vpref band5 band4 band3 band2 band1 band0 ckv vdd vss rcc_vco
CLOAD ckv 0 15f

* Start the ring from an unbalanced state so it need not grow out of noise.
.ic v(xvco.ring1p)=0.2 v(xvco.ring1n)=1.6

.options method=trap klu

.control
set num_threads=1

* read the supply and set up the result vectors
op
let supply = v(vdd)
setplot const
let supply = op1.supply
let vth = supply/2
let errors = 0
let targets = vector(2)
let targets[0] = 800
let targets[1] = 400
let temps = vector(3)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 125
let fsweep = vector(64)*0
let bandsel = vector(4)*0
let vifound = vector(12)*0
let fnine = vector(12)*0
let tsel = 0
let slot = 0
let perest = 0
let perslow = 0
let tnext = 0
let tstep = 0
let tstop = 0
let code = 0
let lvl = 0
let group = 0
let b = 0
let t = 0
let n = 0
let it = 0
let vinow = 0
let vilast = 0
let fnow = 0
let flast = 0
let temp = 0
let slope = 0

* Check that option temp reaches the devices, by the source of the VI input device.
option temp=-40
op
let svicold = v(xvco.svi)
option temp=125
op
let tempshift = abs(v(xvco.svi) - op2.svicold)
if tempshift < 0.02
  setplot const
  let errors = errors + 1
  echo "vco_temp: option temp has no effect"
else
  setplot const
  echo "vco_temp: option temp takes effect"
end

* Choose the bands at one end of the range and hold them to the other, warming from -40 C and cooling from 125 C.
let s = 0
while s < 2
  let const.tsel = const.temps[2*const.s]
  option temp=$&const.tsel

  * sweep every band at VI = 0.9 V, sixteen bands a transient
  alter VVI dc = 0.9
  let const.perest = 0.65n
  let const.perslow = 1.5n
  let const.fsweep = vector(64)*0
  let const.group = 0
  while const.group < 4
    let const.code = 16*const.group - 1
    if const.code < 0
      let const.code = 1
    end
    let const.lvl = const.supply*(floor(const.code/32) % 2)
    alter VB5 dc = $&const.lvl
    let const.lvl = const.supply*(floor(const.code/16) % 2)
    alter VB4 dc = $&const.lvl
    let const.lvl = const.supply*(floor(const.code/8) % 2)
    alter VB3 dc = $&const.lvl
    let const.lvl = const.supply*(floor(const.code/4) % 2)
    alter VB2 dc = $&const.lvl
    let const.lvl = const.supply*(floor(const.code/2) % 2)
    alter VB1 dc = $&const.lvl
    let const.lvl = const.supply*(const.code % 2)
    alter VB0 dc = $&const.lvl

    * start up on the neighbouring code
    let const.tstep = const.perest/30
    let const.tnext = 6*const.perslow
    let const.tstop = const.tnext + 16*5*const.perslow*1.8
    delete all
    stop when time = $&const.tnext
    tran $&const.tstep $&const.tstop 0 $&const.tstep
    let tfrom = 3.3*const.perslow
    let tone = -1
    let tthree = -1
    meas tran tone when v(ckv)=$&const.vth rise=1 from=$&tfrom > /dev/null
    meas tran tthree when v(ckv)=$&const.vth rise=3 from=$&tfrom > /dev/null
    if (tone > 0) & (tthree > tone)
      let const.perest = (tthree - tone)/2
    else
      echo "vco_temp: no start-up before band $&const.code at $&const.tsel C"
      let const.errors = const.errors + 1
    end

    * step through the codes of the group
    let const.b = 0
    while const.b < 16
      let const.code = 16*const.group + const.b
      let const.lvl = const.supply*(floor(const.code/32) % 2)
      alter VB5 dc = $&const.lvl
      let const.lvl = const.supply*(floor(const.code/16) % 2)
      alter VB4 dc = $&const.lvl
      let const.lvl = const.supply*(floor(const.code/8) % 2)
      alter VB3 dc = $&const.lvl
      let const.lvl = const.supply*(floor(const.code/4) % 2)
      alter VB2 dc = $&const.lvl
      let const.lvl = const.supply*(floor(const.code/2) % 2)
      alter VB1 dc = $&const.lvl
      let const.lvl = const.supply*(const.code % 2)
      alter VB0 dc = $&const.lvl
      let tfrom = const.tnext
      let const.tnext = const.tnext + 4.8*const.perest*1.04
      stop when time = $&const.tnext
      resume
      let ttwo = -1
      let tfour = -1
      let ftwo = -1
      let ffour = -1
      meas tran ttwo when v(ckv)=$&const.vth rise=2 from=$&tfrom > /dev/null
      meas tran tfour when v(ckv)=$&const.vth rise=4 from=$&tfrom > /dev/null
      meas tran ftwo when v(ckv)=$&const.vth fall=2 from=$&tfrom > /dev/null
      meas tran ffour when v(ckv)=$&const.vth fall=4 from=$&tfrom > /dev/null
      if (ttwo > 0) & (tfour > ttwo) & (ftwo > 0) & (ffour > ftwo)
        let const.perest = (tfour - ttwo + ffour - ftwo)/4
        let const.fsweep[const.code] = 1e-6/const.perest
      else
        echo "vco_temp: no frequency at band $&const.code at $&const.tsel C"
        let const.errors = const.errors + 1
      end
      let const.b = const.b + 1
    end
    let const.perslow = const.perest*1.3
    let const.group = const.group + 1
  end
  setplot const

  * pick the band nearest each target
  let t = 0
  while t < 2
    let best = 0
    let k = 1
    while k < 64
      if abs(fsweep[k] - targets[t]) < abs(fsweep[best] - targets[t])
        let best = k
      end
      let k = k + 1
    end
    let bandsel[2*s + t] = best
    let tg = targets[t]
    echo "vco_temp: band $&best is nearest $&tg MHz at $&tsel C"
    let t = t + 1
  end

  * Find the VI of each target at each temperature by the secant method, eight runs at most.
  let const.t = 0
  while const.t < 2
    let const.code = const.bandsel[2*const.s + const.t]
    let const.lvl = const.supply*(floor(const.code/32) % 2)
    alter VB5 dc = $&const.lvl
    let const.lvl = const.supply*(floor(const.code/16) % 2)
    alter VB4 dc = $&const.lvl
    let const.lvl = const.supply*(floor(const.code/8) % 2)
    alter VB3 dc = $&const.lvl
    let const.lvl = const.supply*(floor(const.code/4) % 2)
    alter VB2 dc = $&const.lvl
    let const.lvl = const.supply*(floor(const.code/2) % 2)
    alter VB1 dc = $&const.lvl
    let const.lvl = const.supply*(const.code % 2)
    alter VB0 dc = $&const.lvl
    let const.n = 0
    while const.n < 3
      let const.temp = const.temps[const.n]
      option temp=$&const.temp
      let const.slot = 6*const.s + 3*const.t + const.n
      let const.vinow = 0.9
      let const.perest = 1e-6/const.targets[const.t]
      let const.it = 0
      while const.it < 8

        * time four periods after six of start-up
        alter VVI dc = $&const.vinow
        let const.tstep = const.perest/30
        let const.tstop = 12*const.perest
        delete all
        tran $&const.tstep $&const.tstop 0 $&const.tstep
        let tfrom = 6*const.perest
        let tone = -1
        let tfive = -1
        let fone = -1
        let ffive = -1
        meas tran tone when v(ckv)=$&const.vth rise=1 from=$&tfrom > /dev/null
        meas tran tfive when v(ckv)=$&const.vth rise=5 from=$&tfrom > /dev/null
        meas tran fone when v(ckv)=$&const.vth fall=1 from=$&tfrom > /dev/null
        meas tran ffive when v(ckv)=$&const.vth fall=5 from=$&tfrom > /dev/null
        if (tone > 0) & (tfive > tone) & (fone > 0) & (ffive > fone)
          let const.perest = (tfive - tone + ffive - fone)/8
          let const.fnow = 1e-6/const.perest
        else
          echo "vco_temp: no frequency at VI $&const.vinow V, $&const.temp C"
          let const.fnow = 0
          let const.it = 8
        end

        * keep the VI = 0.9 V frequency for the drift
        if (const.it eq 0) & (const.fnow > 0)
          let const.fnine[const.slot] = const.fnow
        end

        * stop within 0.15 %, else step by the secant (a guessed slope on the first pass)
        if const.fnow > 0
          if abs(const.fnow - const.targets[const.t]) < 0.0015*const.targets[const.t]
            let const.vifound[const.slot] = const.vinow
            let const.it = 8
          else
            if const.it eq 0
              let const.slope = 0.37*const.fnow
            else
              let const.slope = (const.fnow - const.flast)/(const.vinow - const.vilast)
            end
            let const.vilast = const.vinow
            let const.flast = const.fnow
            let const.vinow = const.vinow + (const.targets[const.t] - const.fnow)/const.slope
            if (const.vinow < 0.2) | (const.vinow > 1.6)
              echo "vco_temp: VI search left 0.2 to 1.6 V at $&const.temp C"
              let const.it = 8
            end
          end
        end
        let const.it = const.it + 1
      end
      let const.n = const.n + 1
    end
    let const.t = const.t + 1
  end
  setplot const
  let s = s + 1
end

* Print each converged figure alone, so that a failed search prints nothing.
let found = 0
let vimin = 10
let vimax = -10
let driftmax = -1
let k = 0
while k < 12
  if vifound[k] > 0
    let found = found + 1
    if vifound[k] < vimin
      let vimin = vifound[k]
    end
    if vifound[k] > vimax
      let vimax = vifound[k]
    end
  else
    echo "vco_temp: VI search $&k did not converge"
  end
  let k = k + 1
end
if errors eq 0
  let warm_band_800 = bandsel[0]
  print warm_band_800
  if vifound[0] > 0
    let warm_vi_800_cold_v = vifound[0]
    print warm_vi_800_cold_v
  end
  if vifound[1] > 0
    let warm_vi_800_room_v = vifound[1]
    print warm_vi_800_room_v
  end
  if vifound[2] > 0
    let warm_vi_800_hot_v = vifound[2]
    print warm_vi_800_hot_v
  end
  if (fnine[0] > 0) & (fnine[1] > 0) & (fnine[2] > 0)
    let warm_drift_800_pct = 100*(fnine[2] - fnine[0])/fnine[1]
    print warm_drift_800_pct
    if abs(warm_drift_800_pct) > driftmax
      let driftmax = abs(warm_drift_800_pct)
    end
  else
    let driftmax = 1e3
  end
  let warm_band_400 = bandsel[1]
  print warm_band_400
  if vifound[3] > 0
    let warm_vi_400_cold_v = vifound[3]
    print warm_vi_400_cold_v
  end
  if vifound[4] > 0
    let warm_vi_400_room_v = vifound[4]
    print warm_vi_400_room_v
  end
  if vifound[5] > 0
    let warm_vi_400_hot_v = vifound[5]
    print warm_vi_400_hot_v
  end
  if (fnine[3] > 0) & (fnine[4] > 0) & (fnine[5] > 0)
    let warm_drift_400_pct = 100*(fnine[5] - fnine[3])/fnine[4]
    print warm_drift_400_pct
    if abs(warm_drift_400_pct) > driftmax
      let driftmax = abs(warm_drift_400_pct)
    end
  else
    let driftmax = 1e3
  end
  let cool_band_800 = bandsel[2]
  print cool_band_800
  if vifound[6] > 0
    let cool_vi_800_cold_v = vifound[6]
    print cool_vi_800_cold_v
  end
  if vifound[7] > 0
    let cool_vi_800_room_v = vifound[7]
    print cool_vi_800_room_v
  end
  if vifound[8] > 0
    let cool_vi_800_hot_v = vifound[8]
    print cool_vi_800_hot_v
  end
  if (fnine[6] > 0) & (fnine[7] > 0) & (fnine[8] > 0)
    let cool_drift_800_pct = 100*(fnine[8] - fnine[6])/fnine[7]
    print cool_drift_800_pct
    if abs(cool_drift_800_pct) > driftmax
      let driftmax = abs(cool_drift_800_pct)
    end
  else
    let driftmax = 1e3
  end
  let cool_band_400 = bandsel[3]
  print cool_band_400
  if vifound[9] > 0
    let cool_vi_400_cold_v = vifound[9]
    print cool_vi_400_cold_v
  end
  if vifound[10] > 0
    let cool_vi_400_room_v = vifound[10]
    print cool_vi_400_room_v
  end
  if vifound[11] > 0
    let cool_vi_400_hot_v = vifound[11]
    print cool_vi_400_hot_v
  end
  if (fnine[9] > 0) & (fnine[10] > 0) & (fnine[11] > 0)
    let cool_drift_400_pct = 100*(fnine[11] - fnine[9])/fnine[10]
    print cool_drift_400_pct
    if abs(cool_drift_400_pct) > driftmax
      let driftmax = abs(cool_drift_400_pct)
    end
  else
    let driftmax = 1e3
  end
  if found eq 12
    let vi_min_v = vimin
    let vi_max_v = vimax
    print vi_min_v vi_max_v
  end
  if driftmax < 1e3
    let drift_pct = driftmax
    print drift_pct
  end
else
  echo "vco_temp: $&errors failed checks, no figures printed"
end
.endc

.end

* Oscillator band hold over temperature and supply

* supplies and control levels
VDD vdd 0 {vdd}
VSS vss 0 0
VREF vpref 0 {vdd/2}
VVI vi 0 0.9
VVP vp 0 {vdd/2}

* band code through the 1 kOhm output stage of the logic, high at the supply in use
VS5 sel5 0 0
VS4 sel4 0 0
VS3 sel3 0 0
VS2 sel2 0 0
VS1 sel1 0 0
VS0 sel0 0 0
BB5 drv5 0 v=v(vdd)*v(sel5)
BB4 drv4 0 v=v(vdd)*v(sel4)
BB3 drv3 0 v=v(vdd)*v(sel3)
BB2 drv2 0 v=v(vdd)*v(sel2)
BB1 drv1 0 v=v(vdd)*v(sel1)
BB0 drv0 0 v=v(vdd)*v(sel0)
RB5 drv5 band5 1k
RB4 drv4 band4 1k
RB3 drv3 band3 1k
RB2 drv2 band2 1k
RB1 drv1 band1 1k
RB0 drv0 band0 1k

* power-down held low by the logic
RPD pd 0 1k

* oscillator and its load
XVCO vi vp vpref pd band5 band4 band3 band2 band1 band0 ckv vdd vss rcc_vco
CLOAD ckv 0 15f

* Start the ring from an unbalanced state so it need not grow out of noise.
.ic v(xvco.ring1p)=0.2 v(xvco.ring1n)=1.6

.options method=trap klu

.control
set num_threads=1
op
setplot const
let errors = 0

* Take 100 points a ring period for every figure, and 50 for the band sweep, which only ranks the bands.
let ppc = 100
let ppcsweep = 50
let residual = 0.028

* corners: the band is chosen at the first four and held at all six
let hsup = vector(6)
let htemp = vector(6)
let hsup[0] = 1.71
let htemp[0] = -40
let hsup[1] = 1.71
let htemp[1] = 125
let hsup[2] = 1.89
let htemp[2] = -40
let hsup[3] = 1.89
let htemp[3] = 125
let hsup[4] = 1.71
let htemp[4] = 27
let hsup[5] = 1.89
let htemp[5] = 27
let targets = vector(2)
let targets[0] = 800
let targets[1] = 400
let vilist = vector(3)
let vilist[0] = 0.5
let vilist[1] = 0.9
let vilist[2] = 1.3

* result vectors: three VI points for each band and corner, the chosen bands and the VI found
let fcurve = vector(1152)*0
let fsweep = vector(64)*0
let bandsel = vector(8)*0
let vifound = vector(96)*0
let vislot = vector(96)*0
let ftarget = vector(96)*0
let supnow = 0
let half = 0
let vth = 0
let tnow = 0
let perest = 0
let pernine = 0
let perslow = 0
let tnext = 0
let tstep = 0
let tstop = 0
let code = 0
let bit = 0
let group = 0
let b = 0
let c = 0
let t = 0
let s = 0
let h = 0
let k = 0
let slot = 0
let idx = 0
let vinow = 0
let fnow = 0
let it = 0
let ca = 0
let cb = 0
let du = 0
let root = 0
let slope = 0

* Check that option temp reaches the devices, by the reference level inside the ring.
option temp=-40
op
let rscold = v(xvco.rs)
option temp=125
op
let tempshift = abs(v(xvco.rs) - op2.rscold)
if tempshift < 0.02
  setplot const
  let errors = errors + 1
  echo "vco_temp: option temp has no effect"
else
  setplot const
  echo "vco_temp: option temp takes effect"
end

* Sweep every band at VI = 0.9 V at each choice corner and keep the bands nearest 400 and 800 MHz.
let c = 0
while const.c < 4
  let const.supnow = const.hsup[const.c]
  let const.half = const.supnow/2
  let const.vth = const.half
  let const.tnow = const.htemp[const.c]
  alter VDD dc = $&const.supnow
  alter VREF dc = $&const.half
  alter VVP dc = $&const.half
  alter VVI dc = 0.9
  option temp=$&const.tnow
  echo "vco_temp: band sweep at $&const.supnow V, $&const.tnow C"
  let const.perest = 0.65n
  let const.perslow = 1.5n
  let const.fsweep = vector(64)*0
  let const.group = 0
  while const.group < 4

    * start up on the neighbouring code
    let const.code = 16*const.group - 1
    if const.code < 0
      let const.code = 1
    end
    let const.bit = floor(const.code/32) % 2
    alter VS5 dc = $&const.bit
    let const.bit = floor(const.code/16) % 2
    alter VS4 dc = $&const.bit
    let const.bit = floor(const.code/8) % 2
    alter VS3 dc = $&const.bit
    let const.bit = floor(const.code/4) % 2
    alter VS2 dc = $&const.bit
    let const.bit = floor(const.code/2) % 2
    alter VS1 dc = $&const.bit
    let const.bit = const.code % 2
    alter VS0 dc = $&const.bit
    let const.tstep = const.perest/const.ppcsweep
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
      echo "vco_temp: no start-up before band $&const.code"
      let const.errors = const.errors + 1
    end

    * step through the codes of the group
    let const.b = 0
    while const.b < 16
      let const.code = 16*const.group + const.b
      let const.bit = floor(const.code/32) % 2
      alter VS5 dc = $&const.bit
      let const.bit = floor(const.code/16) % 2
      alter VS4 dc = $&const.bit
      let const.bit = floor(const.code/8) % 2
      alter VS3 dc = $&const.bit
      let const.bit = floor(const.code/4) % 2
      alter VS2 dc = $&const.bit
      let const.bit = floor(const.code/2) % 2
      alter VS1 dc = $&const.bit
      let const.bit = const.code % 2
      alter VS0 dc = $&const.bit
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
        echo "vco_temp: no frequency at band $&const.code"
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
    let bandsel[2*c + t] = best
    let tg = targets[t]
    echo "vco_temp: band $&best is nearest $&tg MHz"
    let t = t + 1
  end
  let c = c + 1
end

* Time each chosen band at VI = 0.5, 0.9 and 1.3 V at every corner, once per band and corner.
let c = 0
while const.c < 8
  let const.code = const.bandsel[const.c]
  let const.bit = floor(const.code/32) % 2
  alter VS5 dc = $&const.bit
  let const.bit = floor(const.code/16) % 2
  alter VS4 dc = $&const.bit
  let const.bit = floor(const.code/8) % 2
  alter VS3 dc = $&const.bit
  let const.bit = floor(const.code/4) % 2
  alter VS2 dc = $&const.bit
  let const.bit = floor(const.code/2) % 2
  alter VS1 dc = $&const.bit
  let const.bit = const.code % 2
  alter VS0 dc = $&const.bit
  let const.h = 0
  while const.h < 6
    let const.idx = 18*const.code + 3*const.h
    if const.fcurve[const.idx + 1] eq 0
      let const.supnow = const.hsup[const.h]
      let const.half = const.supnow/2
      let const.vth = const.half
      let const.tnow = const.htemp[const.h]
      alter VDD dc = $&const.supnow
      alter VREF dc = $&const.half
      alter VVP dc = $&const.half
      option temp=$&const.tnow
      let const.pernine = 1e-6/const.targets[const.c % 2]
      let const.k = 1
      while const.k < 4

        * time four periods after six of start-up, VI = 0.9 V first, then 1.3 and 0.5 V from its period
        let const.vinow = const.vilist[const.k % 3]
        alter VVI dc = $&const.vinow
        let const.perest = const.pernine
        if const.k eq 2
          let const.perest = const.pernine/1.25
        end
        if const.k eq 3
          let const.perest = const.pernine*1.25
        end
        let const.tstep = const.perest/const.ppc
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
          let const.fcurve[const.idx + (const.k % 3)] = 8e-6/(tfive - tone + ffive - fone)
          if const.k eq 1
            let const.pernine = (tfive - tone + ffive - fone)/8
          end
        else
          echo "vco_temp: no frequency at band $&const.code, VI $&const.vinow V, corner $&const.h"
          let const.errors = const.errors + 1
        end
        let const.k = const.k + 1
      end
      setplot const
    end
    let const.h = const.h + 1
  end
  let const.c = const.c + 1
end
setplot const

* Solve each curve for the target, the band's own VI = 0.9 V frequency at its choice corner over 1 +- the residual.
let slot = 0
while slot < 96
  let c = floor(slot/24)
  let t = floor(slot/12) % 2
  let s = floor(slot/6) % 2
  let h = slot % 6
  let code = bandsel[2*c + t]
  let idx = 18*code + 3*h
  let ftarget[slot] = fcurve[18*code + 3*c + 1]/(1 + residual*(1 - 2*s))
  let ca = (fcurve[idx + 2] - fcurve[idx])/0.8
  let cb = (fcurve[idx + 2] - 2*fcurve[idx + 1] + fcurve[idx])/0.32
  let du = ftarget[slot] - fcurve[idx + 1]
  let root = ca*ca + 4*cb*du
  if (fcurve[idx] > 0) & (fcurve[idx + 1] > 0) & (fcurve[idx + 2] > 0) & (ca > 0) & (root > 0)
    let vislot[slot] = 0.9 + 2*du/(ca + sqrt(root))
  else
    echo "vco_temp: no VI on the curve of slot $&slot"
    let errors = errors + 1
  end
  let slot = slot + 1
end

* Refine the least and greatest VI by Newton steps on the ring itself, three runs at most.
let vilo = 0
let vihi = 0
let slot = 1
while slot < 96
  if vislot[slot] < vislot[vilo]
    let vilo = slot
  end
  if vislot[slot] > vislot[vihi]
    let vihi = slot
  end
  let slot = slot + 1
end
let ends = vector(2)
let ends[0] = vilo
let ends[1] = vihi
let k = 0
while const.k < 2
  let const.slot = const.ends[const.k]
  let const.c = floor(const.slot/24)
  let const.t = floor(const.slot/12) % 2
  let const.h = const.slot % 6
  let const.code = const.bandsel[2*const.c + const.t]
  let const.idx = 18*const.code + 3*const.h
  let const.bit = floor(const.code/32) % 2
  alter VS5 dc = $&const.bit
  let const.bit = floor(const.code/16) % 2
  alter VS4 dc = $&const.bit
  let const.bit = floor(const.code/8) % 2
  alter VS3 dc = $&const.bit
  let const.bit = floor(const.code/4) % 2
  alter VS2 dc = $&const.bit
  let const.bit = floor(const.code/2) % 2
  alter VS1 dc = $&const.bit
  let const.bit = const.code % 2
  alter VS0 dc = $&const.bit
  let const.supnow = const.hsup[const.h]
  let const.half = const.supnow/2
  let const.vth = const.half
  let const.tnow = const.htemp[const.h]
  alter VDD dc = $&const.supnow
  alter VREF dc = $&const.half
  alter VVP dc = $&const.half
  option temp=$&const.tnow
  let const.vinow = const.vislot[const.slot]
  let const.perest = 1e-6/const.ftarget[const.slot]
  echo "vco_temp: refining VI $&const.vinow V in band $&const.code at $&const.supnow V, $&const.tnow C"
  let const.it = 0
  while const.it < 3
    alter VVI dc = $&const.vinow
    let const.tstep = const.perest/const.ppc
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
      let const.fnow = 8e-6/(tfive - tone + ffive - fone)
      if abs(const.fnow - const.ftarget[const.slot]) < 0.001*const.ftarget[const.slot]
        let const.vifound[const.slot] = const.vinow
        let const.it = 3
      else
        let const.slope = (const.fcurve[const.idx + 2] - const.fcurve[const.idx])/0.8
        let const.slope = const.slope + 2*(const.vinow - 0.9)*(const.fcurve[const.idx + 2] - 2*const.fcurve[const.idx + 1] + const.fcurve[const.idx])/0.32
        let const.vinow = const.vinow + (const.ftarget[const.slot] - const.fnow)/const.slope
      end
    else
      echo "vco_temp: no frequency at VI $&const.vinow V"
      let const.it = 3
    end
    let const.it = const.it + 1
  end
  setplot const
  let const.k = const.k + 1
end
setplot const

* drift at VI = 0.9 V of each chosen band, over temperature at each supply and over supply at 27 C
let driftmax = 0
let supplymax = 0
let c = 0
while c < 8
  let idx = 18*bandsel[c]
  let dhot = 100*abs(fcurve[idx + 4] - fcurve[idx + 1])/fcurve[idx + 13]
  let dcold = 100*abs(fcurve[idx + 10] - fcurve[idx + 7])/fcurve[idx + 16]
  let dsup = 100*abs(fcurve[idx + 16] - fcurve[idx + 13])/fcurve[idx + 13]
  if dhot > driftmax
    let driftmax = dhot
  end
  if dcold > driftmax
    let driftmax = dcold
  end
  if dsup > supplymax
    let supplymax = dsup
  end
  let c = c + 1
end

* print the figures only when every run measured and both ends converged
if (errors eq 0) & (vifound[vilo] > 0) & (vifound[vihi] > 0)
  let band_800_low_cold = bandsel[0]
  let band_400_low_cold = bandsel[1]
  let band_800_low_hot = bandsel[2]
  let band_400_low_hot = bandsel[3]
  let band_800_high_cold = bandsel[4]
  let band_400_high_cold = bandsel[5]
  let band_800_high_hot = bandsel[6]
  let band_400_high_hot = bandsel[7]
  print band_800_low_cold band_400_low_cold band_800_low_hot band_400_low_hot
  print band_800_high_cold band_400_high_cold band_800_high_hot band_400_high_hot
  let vi_min_v = vifound[vilo]
  let vi_max_v = vifound[vihi]
  let vi_min_slot = vilo
  let vi_max_slot = vihi
  let drift_pct = driftmax
  let supply_drift_pct = supplymax
  print vi_min_v vi_max_v vi_min_slot vi_max_slot drift_pct supply_drift_pct
else
  echo "vco_temp: $&errors failed checks or an unconverged end, no figures printed"
end
.endc

.end

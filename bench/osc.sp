* Oscillator tuning curves over all bands

* supplies and control levels
VDD vdd 0 {vdd}
VSS vss 0 0
VREF vpref 0 {vdd/2}
VVI vi 0 0.9
VVP vp 0 {vdd/2}

* band code from the control logic, 1 kOhm output stage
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

* power-down held low by the logic
RPD pd 0 1k

* oscillator with the divider and output buffer inputs as its load
XVCO vi vp vpref pd band5 band4 band3 band2 band1 band0 ckv vdd vss rcc_vco
CLOAD ckv 0 15f

* Start the ring from an unbalanced state so it need not grow out of noise.
.ic v(xvco.ring1p)=0.2 v(xvco.ring1n)=1.6

.options method=trap klu

.control
set num_threads=1

* read the supply of this corner
op
let supply = v(vdd)
setplot const
let supply = op1.supply

* Take 100 points a ring period, where the frequency under trap has settled to about 0.03 %.
let ppc = 100
let vth = supply/2
let fr = vector(192)*0
let vilist = vector(3)
let vilist[0] = 1.3
let vilist[1] = 0.9
let vilist[2] = 0.5
let nperlist = vector(3)*0 + 1
let nperlist[1] = 2
let nper = 1
let rlast = 3
let errors = 0
let perest = 0.55n
let perslow = 1.5n
let tnext = 0
let tstep = 0
let tstop = 0
let code = 0
let vinow = 0
let vpnow = 0
let lvl = 0
let group = 0
let b = 0
let k = 0
let fk = 0
let m = 0
echo "band,vi_v,freq_mhz" > osc_curves.csv

* sweep every band at each VI, sixteen bands a transient
let j = 0
while const.j < 3
  let const.vinow = const.vilist[const.j]
  alter VVI dc = $&const.vinow
  let const.nper = const.nperlist[const.j]
  let const.rlast = 2 + const.nper
  echo "osc: VI $&const.vinow V"
  let const.group = 0
  while const.group < 4

    delete all

    * Start each group on a neighbouring code so that every code is timed after a switch.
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

    * Size the step on the fastest period expected and the start-up on the slowest.
    let const.tstep = const.perest/const.ppc
    let const.tnext = 5.5*const.perslow
    let const.tstop = const.tnext + 16*4.5*const.perslow*1.8
    stop when time = $&const.tnext
    tran $&const.tstep $&const.tstop 0 $&const.tstep

    * take the period estimate from the end of the start-up
    let tfrom = 3*const.perslow
    let tone = -1
    let tthree = -1
    meas tran tone when v(ckv)=$&const.vth rise=1 from=$&tfrom > /dev/null
    meas tran tthree when v(ckv)=$&const.vth rise=3 from=$&tfrom > /dev/null
    if (tone > 0) & (tthree > tone)
      let const.perest = (tthree - tone)/2
    else
      echo "osc: no start-up before band $&const.code, VI $&const.vinow V"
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

      * Skip the first cycle after the switch and time what follows, with the falling edges too at VI = 0.9 V.
      let tfrom = const.tnext
      let const.tnext = const.tnext + (2.2 + const.nper*1.3)*const.perest*1.04
      stop when time = $&const.tnext
      resume
      let ttwo = -1
      let tlast = -1
      meas tran ttwo when v(ckv)=$&const.vth rise=2 from=$&tfrom > /dev/null
      meas tran tlast when v(ckv)=$&const.vth rise=$&const.rlast from=$&tfrom > /dev/null
      let ftwo = ttwo
      let flast = tlast
      if const.nper > 1
        meas tran ftwo when v(ckv)=$&const.vth fall=2 from=$&tfrom > /dev/null
        meas tran flast when v(ckv)=$&const.vth fall=$&const.rlast from=$&tfrom > /dev/null
      end
      if (ttwo > 0) & (tlast > ttwo) & (ftwo > 0) & (flast > ftwo)
        let const.perest = (tlast - ttwo + flast - ftwo)/(2*const.nper)
        let const.fr[64*const.j + const.code] = 1e-6/const.perest
      else
        echo "osc: no frequency at band $&const.code, VI $&const.vinow V"
        let const.errors = const.errors + 1
      end
      let const.b = const.b + 1
    end
    let const.perslow = const.perest*1.3
    let const.group = const.group + 1
  end

  * write this VI's curve
  let const.k = 0
  while const.k < 64
    let const.fk = const.fr[64*const.j + const.k]
    echo "$&const.k,$&const.vinow,$&const.fk" >> osc_curves.csv
    let const.k = const.k + 1
  end

  * start the next VI from its band 0 period
  if const.fr[64*const.j] > 0
    let const.perest = 1e-6/const.fr[64*const.j]
    let const.perslow = 1.7*const.perest
  end
  let const.j = const.j + 1
end
setplot const

* find the worst overlap and step, and check monotonicity
let f13 = fr[0,63]
let f09 = fr[64,127]
let f05 = fr[128,191]
let overlap = 1e3
let step = -1e3
let k = 0
while (k < 63) & (errors eq 0)
  if (f13[k+1] >= f13[k]) | (f09[k+1] >= f09[k]) | (f05[k+1] >= f05[k])
    echo "osc: band $&k to the next is not monotonic"
    let errors = errors + 1
  end
  let ov = 100*(f13[k+1] - f05[k])/f05[k]
  if ov < overlap
    let overlap = ov
  end
  let st = 100*(f09[k] - f09[k+1])/f09[k+1]
  if st > step
    let step = st
  end
  let k = k + 1
end

* pick the band nearest 800 MHz at VI = 0.9 V
let best = 0
let k = 1
while k < 64
  if abs(f09[k] - 800) < abs(f09[best] - 800)
    let best = k
  end
  let k = k + 1
end
echo "osc: band $&best is nearest 800 MHz"

* Run the centre point, 50 mV steps of VI, 100 mV steps of VP and 50 mV steps of VDD.
* VPREF and VP follow VDD/2 in the supply runs, as they do from the bias ladder.
let gvi = vector(7)*0 + 0.9
let gvi[1] = 0.85
let gvi[2] = 0.95
let gsup = vector(7)*0 + supply
let gsup[5] = supply - 0.05
let gsup[6] = supply + 0.05
let gref = gsup/2
let gvp = gsup/2
let gvp[3] = supply/2 - 0.1
let gvp[4] = supply/2 + 0.1
let gf = vector(7)*0
let supnow = 0
let refnow = 0
let pwr = 0
let perest = 1e-6/f09[best]
let m = 0
while const.m < 7
  delete all
  let const.vinow = const.gvi[const.m]
  let const.vpnow = const.gvp[const.m]
  let const.supnow = const.gsup[const.m]
  let const.refnow = const.gref[const.m]
  alter VVI dc = $&const.vinow
  alter VVP dc = $&const.vpnow
  alter VREF dc = $&const.refnow
  alter VDD dc = $&const.supnow
  let const.code = const.best
  let const.lvl = const.supnow*(floor(const.code/32) % 2)
  alter VB5 dc = $&const.lvl
  let const.lvl = const.supnow*(floor(const.code/16) % 2)
  alter VB4 dc = $&const.lvl
  let const.lvl = const.supnow*(floor(const.code/8) % 2)
  alter VB3 dc = $&const.lvl
  let const.lvl = const.supnow*(floor(const.code/4) % 2)
  alter VB2 dc = $&const.lvl
  let const.lvl = const.supnow*(floor(const.code/2) % 2)
  alter VB1 dc = $&const.lvl
  let const.lvl = const.supnow*(const.code % 2)
  alter VB0 dc = $&const.lvl
  let const.tstep = const.perest/const.ppc
  let const.tstop = 15.5*const.perest
  tran $&const.tstep $&const.tstop 0 $&const.tstep
  let tfrom = 6*const.perest
  let vmid = const.supnow/2
  let tone = -1
  let tseven = -1
  let fone = -1
  let fseven = -1
  meas tran tone when v(ckv)=$&vmid rise=1 from=$&tfrom > /dev/null
  meas tran tseven when v(ckv)=$&vmid rise=7 from=$&tfrom > /dev/null
  meas tran fone when v(ckv)=$&vmid fall=1 from=$&tfrom > /dev/null
  meas tran fseven when v(ckv)=$&vmid fall=7 from=$&tfrom > /dev/null
  if (tone > 0) & (tseven > tone) & (fone > 0) & (fseven > fone)
    let const.gf[const.m] = 12e-6/(tseven - tone + fseven - fone)
    if const.m eq 0
      let iavg = 0
      meas tran iavg avg i(VDD) from=$&tone to=$&tseven > /dev/null
      let const.pwr = -1e3*iavg*const.supply
    end
  else
    echo "osc: no frequency in gain run $&const.m"
    let const.errors = const.errors + 1
  end
  let const.m = const.m + 1
end
setplot const

* print the figures only when every run measured
if errors eq 0
  let f_min_mhz = f05[63]
  let f_max_mhz = f13[0]
  let overlap_min_pct = overlap
  let step_max_pct = step
  let ki_mhz_per_v = (gf[2] - gf[1])/0.1
  let kp_mhz_per_v = (gf[4] - gf[3])/0.2
  let speed_mhz = f09[32]
  let margin_high_pct = 100*(f_max_mhz/1070 - 1)
  let margin_low_pct = 100*(300/f_min_mhz - 1)
  let f_mid_min_mhz = f09[63]
  let f_mid_max_mhz = f09[0]
  let margin_mid_high_pct = 100*(f_mid_max_mhz/1070 - 1)
  let margin_mid_low_pct = 100*(300/f_mid_min_mhz - 1)
  let power_mw = pwr
  let f_center_mhz = gf[0]
  let push_mhz_per_v = (gf[6] - gf[5])/0.1
  let push_pct_per_v = 100*push_mhz_per_v/gf[0]
  let push_abs_mhz_per_v = abs(push_mhz_per_v)
  print f_min_mhz f_max_mhz overlap_min_pct step_max_pct ki_mhz_per_v kp_mhz_per_v
  print speed_mhz margin_high_pct margin_low_pct
  print f_mid_min_mhz f_mid_max_mhz margin_mid_high_pct margin_mid_low_pct power_mw
  print f_center_mhz push_mhz_per_v push_pct_per_v push_abs_mhz_per_v
else
  echo "osc: $&errors failed checks, no figures printed"
end
.endc

.end

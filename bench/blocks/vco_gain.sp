* Oscillator gains across the bands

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
let supply = v(vdd)
setplot const
let supply = op1.supply
let vth = supply/2
let errors = 0
let codes = vector(4)
let codes[0] = 0
let codes[1] = 21
let codes[2] = 42
let codes[3] = 63
let dvi = vector(5)*0
let dvi[1] = -0.05
let dvi[2] = 0.05
let dvp = vector(5)*0
let dvp[3] = -0.1
let dvp[4] = 0.1
let fg = vector(20)*0
let perest = 0.8n
let c = 0
let m = 0
let code = 0
let lvl = 0
let vinow = 0
let vpnow = 0
let tstep = 0
let tstop = 0
let stretch = 1

* five runs a band: centre, VI steps of 50 mV, VP steps of 100 mV
while const.c < 4
  let const.code = const.codes[const.c]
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
  echo "vco_gain: band $&const.code"
  let const.m = 0
  while const.m < 5
    let const.vinow = 0.9 + const.dvi[const.m]
    let const.vpnow = const.supply/2 + const.dvp[const.m]
    alter VVI dc = $&const.vinow
    alter VVP dc = $&const.vpnow

    * Take 100 points a period, and allow the centre point of a band up to 1.8 times the last period.
    let const.tstep = const.perest/100
    let const.stretch = 1
    if const.m eq 0
      let const.stretch = 1.8
    end
    let const.tstop = 15.5*const.perest*const.stretch
    delete all
    tran $&const.tstep $&const.tstop 0 $&const.tstep
    let tfrom = const.tstop - 9*const.perest*const.stretch
    let tone = -1
    let tseven = -1
    let fone = -1
    let fseven = -1
    meas tran tone when v(ckv)=$&const.vth rise=1 from=$&tfrom > /dev/null
    meas tran tseven when v(ckv)=$&const.vth rise=7 from=$&tfrom > /dev/null
    meas tran fone when v(ckv)=$&const.vth fall=1 from=$&tfrom > /dev/null
    meas tran fseven when v(ckv)=$&const.vth fall=7 from=$&tfrom > /dev/null
    if (tone > 0) & (tseven > tone) & (fone > 0) & (fseven > fone)
      let const.perest = (tseven - tone + fseven - fone)/12
      let const.fg[5*const.c + const.m] = 1e-6/const.perest
    else
      echo "vco_gain: no frequency at band $&const.code, run $&const.m"
      let const.errors = const.errors + 1
    end
    let const.m = const.m + 1
  end
  let const.c = const.c + 1
end
setplot const

* gains in MHz/V and relative to the band frequency in %/V
if errors eq 0
  let f_band0_mhz = fg[0]
  let ki_band0_mhz_per_v = (fg[2] - fg[1])/0.1
  let kp_band0_mhz_per_v = (fg[4] - fg[3])/0.2
  let kp_band0_pct_per_v = 100*kp_band0_mhz_per_v/fg[0]
  let f_band21_mhz = fg[5]
  let ki_band21_mhz_per_v = (fg[7] - fg[6])/0.1
  let kp_band21_mhz_per_v = (fg[9] - fg[8])/0.2
  let kp_band21_pct_per_v = 100*kp_band21_mhz_per_v/fg[5]
  let f_band42_mhz = fg[10]
  let ki_band42_mhz_per_v = (fg[12] - fg[11])/0.1
  let kp_band42_mhz_per_v = (fg[14] - fg[13])/0.2
  let kp_band42_pct_per_v = 100*kp_band42_mhz_per_v/fg[10]
  let f_band63_mhz = fg[15]
  let ki_band63_mhz_per_v = (fg[17] - fg[16])/0.1
  let kp_band63_mhz_per_v = (fg[19] - fg[18])/0.2
  let kp_band63_pct_per_v = 100*kp_band63_mhz_per_v/fg[15]
  print f_band0_mhz ki_band0_mhz_per_v kp_band0_mhz_per_v kp_band0_pct_per_v
  print f_band21_mhz ki_band21_mhz_per_v kp_band21_mhz_per_v kp_band21_pct_per_v
  print f_band42_mhz ki_band42_mhz_per_v kp_band42_mhz_per_v kp_band42_pct_per_v
  print f_band63_mhz ki_band63_mhz_per_v kp_band63_mhz_per_v kp_band63_pct_per_v
else
  echo "vco_gain: $&errors failed checks, no figures printed"
end
.endc

.end

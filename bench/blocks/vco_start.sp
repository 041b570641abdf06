* Oscillator start-up, mode and duty cycle
.param ramp=200n b5=0 b4=0 b3=0 b2=0 b1=0 b0=0 p1=0 n1=0 p2=0 n2=0 p3=0 n3=0

* supply ramp with the reference, VI preset and VP following it
VDD vdd 0 pwl(0 0 {ramp} {vdd})
VSS vss 0 0
VSUP sup 0 {vdd}
BREF vpref 0 v=v(vdd)/2
BVI vi 0 v=v(vdd)/2
BVP vp 0 v=v(vdd)/2

* band code through the 1 kOhm output stage of the logic
BB5 drv5 0 v=v(vdd)*{b5}
BB4 drv4 0 v=v(vdd)*{b4}
BB3 drv3 0 v=v(vdd)*{b3}
BB2 drv2 0 v=v(vdd)*{b2}
BB1 drv1 0 v=v(vdd)*{b1}
BB0 drv0 0 v=v(vdd)*{b0}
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

* ring state at time zero, used only with uic
.ic v(xvco.ring1p)={p1} v(xvco.ring1n)={n1} v(xvco.ring2p)={p2} v(xvco.ring2n)={n2}
+ v(xvco.ring3p)={p3} v(xvco.ring3n)={n3}

.options method=trap klu

.control
set num_threads=1
op
let supply = v(sup)
setplot const
let supply = op1.supply
let vth = supply/2
let errors = 0
let codes = vector(3)
let codes[0] = 0
let codes[1] = 32
let codes[2] = 63
let startns = vector(3)*0
let duty = vector(3)*0
let cmns = 0
let k = 0
let code = 0
let lvl = 0

* ramp the supply from zero with every node at zero, at three bands
while const.k < 3
  let const.code = const.codes[const.k]
  let const.lvl = floor(const.code/32) % 2
  alterparam b5 = $&const.lvl
  let const.lvl = floor(const.code/16) % 2
  alterparam b4 = $&const.lvl
  let const.lvl = floor(const.code/8) % 2
  alterparam b3 = $&const.lvl
  let const.lvl = floor(const.code/4) % 2
  alterparam b2 = $&const.lvl
  let const.lvl = floor(const.code/2) % 2
  alterparam b1 = $&const.lvl
  let const.lvl = const.code % 2
  alterparam b0 = $&const.lvl
  alterparam ramp = 100n
  reset
  echo "vco_start: supply ramp at band $&const.code"
  tran 20p 200n 0 20p uic

  * The ring counts as started at its first CKV edge after the supply is up.
  let tup = -1
  meas tran tup when v(ckv)=$&const.vth rise=1 from=100n > /dev/null
  if tup > 0
    let const.startns[const.k] = 1e9*(tup - 100n)
  else
    echo "vco_start: no oscillation at band $&const.code"
    let const.errors = const.errors + 1
  end

  * The two halves must swing in antiphase over the last 30 ns.
  let dring = v(xvco.ring3p) - v(xvco.ring3n)
  let dmax = -1
  let dmin = 1
  meas tran dmax max dring from=170n to=200n > /dev/null
  meas tran dmin min dring from=170n to=200n > /dev/null
  if (dmax < 0.5*const.supply) | (dmin > -0.5*const.supply)
    echo "vco_start: ring not differential at band $&const.code"
    let const.errors = const.errors + 1
  end

  * duty cycle of CKV over the last periods
  let rone = -1
  let rtwo = -1
  let fone = -1
  meas tran rone when v(ckv)=$&const.vth rise=1 from=170n > /dev/null
  meas tran rtwo when v(ckv)=$&const.vth rise=2 from=170n > /dev/null
  meas tran fone when v(ckv)=$&const.vth fall=1 from=$&rone > /dev/null
  if (rone > 0) & (rtwo > rone) & (fone > rone)
    let const.duty[const.k] = 100*(fone - rone)/(rtwo - rone)
  else
    echo "vco_start: no duty cycle at band $&const.code"
    let const.errors = const.errors + 1
  end
  let const.k = const.k + 1
end

* Hold both halves of the ring in phase, 10 mV apart, and time the escape to antiphase.
alterparam b5 = 1
alterparam b4 = 0
alterparam b3 = 0
alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 0
alterparam ramp = 1p
alterparam p1 = 0.2
alterparam n1 = 0.21
alterparam p2 = 1.6
alterparam n2 = 1.6
alterparam p3 = 0.2
alterparam n3 = 0.2
reset
echo "vco_start: common-mode start at band 32"
tran 20p 100n 0 20p uic
let dring = abs(v(xvco.ring3p) - v(xvco.ring3n))
let tdiff = -1
let dlimit = 0.67*const.supply
echo "vco_start: antiphase when the ring halves differ by $&dlimit V"
meas tran tdiff when dring=$&dlimit cross=1 > /dev/null
if tdiff > 0
  let const.cmns = 1e9*tdiff
else
  echo "vco_start: ring stays in common mode"
  let const.errors = const.errors + 1
end
setplot const

* print the figures only when every check passed
if errors eq 0
  let start_band0_ns = startns[0]
  let start_band32_ns = startns[1]
  let start_band63_ns = startns[2]
  let cm_escape_ns = cmns
  let duty_band0_pct = duty[0]
  let duty_band32_pct = duty[1]
  let duty_band63_pct = duty[2]
  print start_band0_ns start_band32_ns start_band63_ns cm_escape_ns
  print duty_band0_pct duty_band32_pct duty_band63_pct
else
  echo "vco_start: $&errors failed checks, no figures printed"
end
.endc

.end

* Filter resistor and ripple pole
* Set the bench levels, switches open
vsup vdd 0 {vdd}
vpref vpref 0 {vdd/2}
vipre vipre 0 {vdd/2}
vcppre vcppre 0 {0.472*vdd}
vpreset preset 0 0

xfilter vcp vi vp vpref vipre vcppre preset vdd 0 rcc_filter

* Drive a test current into VP
itest 0 vp dc 0 ac 1

* Read the kit's body coefficients of res_high_po
vtc1 tc1node 0 {tc1sky130_fd_pr__res_generic_pobody}
vtc2 tc2node 0 {tc2sky130_fd_pr__res_generic_pobody}

.options method=trap
.control
set num_threads=1

* Measure R from small steps either side of VPREF
echo "filter_res: R at VPREF"
alter itest dc = 2u
op
let vnow = v(vp)
set vhi = $&vnow
alter itest dc = -2u
op
let r_kohm = ($vhi - v(vp))/4u/1000
echo "r_kohm = $&r_kohm"
let tc1_kit_ppm = v(tc1node)*1e6
let tc2_kit_ppm = v(tc2node)*1e6
echo "tc1_kit_ppm = $&tc1_kit_ppm"
echo "tc2_kit_ppm = $&tc2_kit_ppm"

* Measure R at the edges of the proportional swing
echo "filter_res: R at VPREF +- 0.34 V"
alter itest dc = 10u
op
let r_high_kohm = (v(vp) - v(vpref))/10u/1000
echo "r_high_kohm = $&r_high_kohm"
alter itest dc = -10u
op
let r_low_kohm = (v(vpref) - v(vp))/10u/1000
echo "r_low_kohm = $&r_low_kohm"

* Find the ripple pole and Cp
echo "filter_res: ripple pole"
alter itest dc = 0
ac dec 50 100k 1g
let zmag = mag(v(vp))
let z0 = zmag[0]
meas ac fp_hz when zmag=z0/sqrt(2) fall=1
let fp_mhz = fp_hz/1e6
let cp_ff = 1/(2*pi*fp_hz*z0)*1e15
echo "fp_mhz = $&fp_mhz"
echo "cp_ff = $&cp_ff"

* Measure R over temperature as ngspice computes it
* The chord slope over -40 to 125 C is the body's tc1 plus 25 K times its tc2, less the share of
* the head, which has no coefficient.
echo "filter_res: R at -40, 27 and 125 C"
setplot const
let rtemp = vector(3)
setplot
foreach t -40 27 125
  option temp=$t
  alter itest dc = 2u
  op
  let vnow = v(vp)
  set vhi = $&vnow
  alter itest dc = -2u
  op
  let rnow = ($vhi - v(vp))/4u/1000
  if $t = -40
    let const.rtemp[0] = rnow
  end
  if $t = 27
    let const.rtemp[1] = rnow
  end
  if $t = 125
    let const.rtemp[2] = rnow
  end
end
let r_kohm_m40 = const.rtemp[0]
let r_kohm_27 = const.rtemp[1]
let r_kohm_125 = const.rtemp[2]
let tc_sim_ppm = (r_kohm_125 - r_kohm_m40)/r_kohm_27/165*1e6
echo "r_kohm_m40 = $&r_kohm_m40"
echo "r_kohm_27 = $&r_kohm_27"
echo "r_kohm_125 = $&r_kohm_125"
echo "tc_sim_ppm = $&tc_sim_ppm"
.endc
.end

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

* Read the sheet resistance and temperature for the body tempco
* ngspice drops the tempco because the kit writes the body resistance as an expression of its own voltage.
vsheet sheet 0 {sw_sky130_fd_pr__res_xhigh_po_rs}
btemp tnode 0 v=temper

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

* Apply the model tempco by hand, neglecting the 136 Ohm of heads
let dt = v(tnode) - 25
let tc1 = -1.47e-3 - 5e-7*v(sheet)
let r_tempco_kohm = r_kohm*(1 + tc1*dt + 2.7e-6*dt*dt)
echo "r_tempco_kohm = $&r_tempco_kohm"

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
.endc
.end

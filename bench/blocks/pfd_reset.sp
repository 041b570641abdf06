* PFD reset pulse, pump charge in lock and power
.options method=trap
.csparam vdd_v={vdd}

* supplies, one a block for power
vpfd vpfd 0 {vdd}
vcpp vcpp 0 {vdd}
vcpi vcpi 0 {vdd}
vhi hi 0 {vdd}
vpref vpref 0 0.9

* reference from the pad through 1 kOhm
vrefs refs 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rref refs ref 1k

* feedback from a CMOS counter output, timed to cross with REF at the pins
vfbs fbs 0 pulse({vdd} 0 5.001n 50p 50p 9.95n 20n)
xfbp fb fbs hi hi sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbn fb fbs 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loop enable rises after the first reference edge
vens ens 0 pwl(0 0 12n 0 12.1n {vdd})
ren ens en 1k

xpfd ref fb en up upb dn dnb ldnear ldfar vpfd 0 rcc_pfd
cnear ldnear 0 10f
cfar ldfar 0 10f
cwu up 0 2f
cwub upb 0 2f
cwd dn 0 2f
cwdb dnb 0 2f

* pumps at code 8 into the loop filter
ibp vcpp ibp 10u
ibi vcpi ibi 10u
xcpp up upb dn dnb hi 0 0 0 ibp outp vcpp 0 rcc_cp_prop
xcpi up upb dn dnb hi 0 0 0 ibi outi vcpi 0 rcc_cp_int
vmp outp vp 0
rp vp vpref 34k
cp vp 0 0.33p
vmi outi vcp 0
c1 vcp 0 1p
cb vcp vi 22.7f
c2 vi 0 1p
.ic v(vp)=0.9 v(vcp)=0.9 v(vi)=0.9

.control
set num_threads=1
tran 2p 100n 0 10p
let half = vdd_v/2

* check the hold while LOOP_EN is low
meas tran up_disabled_v max v(up) from=4n to=12n
meas tran dn_disabled_v max v(dn) from=4n to=12n

* measure the reset pulse at the fifth reference edge
meas tran ref_r when v(ref)=$&half rise=1 td=84n
meas tran fb_r when v(fb)=$&half rise=1 td=84n
meas tran up_r when v(up)=$&half rise=1 td=84n
meas tran dn_r when v(dn)=$&half rise=1 td=84n
meas tran up_f when v(up)=$&half fall=1 td=84n
meas tran dn_f when v(dn)=$&half fall=1 td=84n
meas tran upb_f when v(upb)=$&half fall=1 td=84n
meas tran dnb_f when v(dnb)=$&half fall=1 td=84n
let reset_ps = (min(up_f, dn_f) - max(up_r, dn_r))*1e12
let input_skew_ps = (fb_r - ref_r)*1e12
let up_skew_ps = (up_r - upb_f)*1e12
let dn_skew_ps = (dn_r - dnb_f)*1e12
echo reset_ps = $&reset_ps
echo input_skew_ps = $&input_skew_ps
echo up_skew_ps = $&up_skew_ps
echo dn_skew_ps = $&dn_skew_ps

* find where the complementary pairs cross
let dup = v(up) - v(upb)
let ddn = v(dn) - v(dnb)
meas tran up_cross_v find v(up) when dup=0 rise=1 td=84n
meas tran dn_cross_v find v(dn) when ddn=0 rise=1 td=84n

* integrate the net charge over one reference period
meas tran qp integ i(vmp) from=75n to=95n
meas tran qi integ i(vmi) from=75n to=95n
let q_prop_fc = qp*1e15
let q_int_fc = qi*1e15
echo q_prop_fc = $&q_prop_fc
echo q_int_fc = $&q_int_fc

* average power over the same period
meas tran ipfd avg i(vpfd) from=75n to=95n
meas tran icpp avg i(vcpp) from=75n to=95n
meas tran icpi avg i(vcpi) from=75n to=95n
let p_pfd_uw = -ipfd*vdd_v*1e6
let p_cp_prop_uw = -icpp*vdd_v*1e6
let p_cp_int_uw = -icpi*vdd_v*1e6
echo p_pfd_uw = $&p_pfd_uw
echo p_cp_prop_uw = $&p_cp_prop_uw
echo p_cp_int_uw = $&p_cp_int_uw
.endc
.end

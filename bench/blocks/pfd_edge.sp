* PFD delay against the DIVCLK edge
.options method=trap
.csparam vdd_v={vdd}

vpfd vpfd 0 {vdd}
ven en 0 {vdd}

* reference from the pad through 1 kOhm
vrefs refs 0 pwl(0 0 9.95n 0 10.05n {vdd})
rref refs ref 1k

* DIVCLK as ramps of 82 ps (an ideal divider edge) and 160 ps (the dividers at slow) from 10 to 90%, crossing
* mid-rail 50 ps after REF; the ramps are driven directly, because the deck measures the delay against the slope
vfast divfast 0 pwl(0 0 '10.05n-51.25p' 0 '10.05n+51.25p' {vdd})
vslow divslow 0 pwl(0 0 '10.05n-100p' 0 '10.05n+100p' {vdd})

xfast ref divfast en upf upbf dnf dnbf nearf farf vpfd 0 rcc_pfd
xslow ref divslow en ups upbs dns dnbs nears fars vpfd 0 rcc_pfd

* pump switch gates and wires
cuf upf 0 10f
cubf upbf 0 10f
cdf dnf 0 10f
cdbf dnbf 0 10f
cus ups 0 10f
cubs upbs 0 10f
cds dns 0 10f
cdbs dnbs 0 10f

.tran 2p 13n
.control
run
let mid = vdd_v / 2
meas tran tdiv when v(divfast)=mid rise=1
meas tran tdnf when v(dnf)=mid rise=1 from=9.9n
meas tran tdns when v(dns)=mid rise=1 from=9.9n
let dn_delay_fast_ps = (tdnf - tdiv) * 1e12
let dn_delay_slow_ps = (tdns - tdiv) * 1e12
let dn_delay_shift_ps = dn_delay_slow_ps - dn_delay_fast_ps
print dn_delay_fast_ps dn_delay_slow_ps dn_delay_shift_ps
.endc
.end

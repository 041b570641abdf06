* Behavioural scaled filter
.subckt rcc_filter VCP VI VP VPREF VIPRE VCPPRE PRESET VDD VSS
c1 VCP VSS 1p
cb VCP VI {1p/44}
c2 VI VSS 1p
r1 VP VPREF 34k
cp VP VSS 0.33p
* preset switches
s1 VI VIPRE PRESET VSS filter_switch
s2 VCP VCPPRE PRESET VSS filter_switch
s3 VP VPREF PRESET VSS filter_switch
.model filter_switch sw(vt={0.5*vdd} vh=0.1 ron=1k roff=1e15)
.ends

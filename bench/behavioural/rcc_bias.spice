* Behavioural bias
.subckt rcc_bias PD IB_CPP IB_CPI IB_DC VPREF VL VH VIPRE VCPPRE VDD VSS
bpref VPREF VSS V = 0.5*v(VDD, VSS)
bl VL VSS V = 0.306*v(VDD, VSS)
bh VH VSS V = 0.639*v(VDD, VSS)
bipre VIPRE VSS V = 0.5*v(VDD, VSS)
bcppre VCPPRE VSS V = 0.472*v(VDD, VSS)
icpp VDD IB_CPP 10u
icpi VDD IB_CPI 10u
idc VDD IB_DC 10u
.ends

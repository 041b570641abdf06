* Known-answer ring for the oscillator bench
.subckt rcc_vco VI VP VPREF PD BAND5 BAND4 BAND3 BAND2 BAND1 BAND0 CKV VDD VSS
bband band VSS V = 32*u(v(BAND5)-0.5*v(VDD)) + 16*u(v(BAND4)-0.5*v(VDD)) + 8*u(v(BAND3)-0.5*v(VDD)) + 4*u(v(BAND2)-0.5*v(VDD)) + 2*u(v(BAND1)-0.5*v(VDD)) + u(v(BAND0)-0.5*v(VDD))
bfreq VSS phase I = 1.3e9*pwr(1.025, -v(band))*(1 + 0.375*(v(VI)-0.9) + 0.125*(v(VP)-v(VPREF)) + push_kv*(v(VDD)-1.8))*u(push_stop - v(VDD))*u(time - 1e-12)*1e-9
cphase phase VSS 1e-9
rphase phase VSS 1e12
bck CKV VSS V = 0.5*v(VDD)*(1 + tanh(6*sin(2*pi*v(phase))))
rring1p ring1p VSS 1k
rring1n ring1n VSS 1k
.ends

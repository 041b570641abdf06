* Behavioural oscillator
.subckt rcc_vco VI VP VPREF PD BAND5 BAND4 BAND3 BAND2 BAND1 BAND0 CKV VDD VSS
.param beh_f0=1.3e9 beh_ratio=1.025 beh_ki=0.375 beh_kp=0.125
bband band VSS V = 32*u(v(BAND5)-0.5*vdd) + 16*u(v(BAND4)-0.5*vdd) + 8*u(v(BAND3)-0.5*vdd) + 4*u(v(BAND2)-0.5*vdd) + 2*u(v(BAND1)-0.5*vdd) + u(v(BAND0)-0.5*vdd)
* phase in cycles, held while PD is high
bfreq VSS phase I = beh_f0*pwr(beh_ratio, -v(band))*(1 + beh_ki*(v(VI)-0.9) + beh_kp*(v(VP)-v(VPREF)))*u(0.5*vdd - v(PD))*1e-9
cphase phase VSS 1e-9
bck CKV VSS V = 0.5*vdd*(1 + tanh(6*sin(2*pi*v(phase))))
.ic v(phase)=0
.ends

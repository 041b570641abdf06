* Behavioural proportional pump
.subckt rcc_cp_prop UP UPB DN DNB IPC3 IPC2 IPC1 IPC0 IBIAS OUT VDD VSS
rbias IBIAS VSS 60k
bup VDD OUT I = {37e-6/8} * (8*u(v(IPC3)-0.5*vdd) + 4*u(v(IPC2)-0.5*vdd) + 2*u(v(IPC1)-0.5*vdd) + u(v(IPC0)-0.5*vdd)) * max(0, min(1, v(UP)/vdd))
bdn OUT VSS I = {37e-6/8} * (8*u(v(IPC3)-0.5*vdd) + 4*u(v(IPC2)-0.5*vdd) + 2*u(v(IPC1)-0.5*vdd) + u(v(IPC0)-0.5*vdd)) * max(0, min(1, v(DN)/vdd))
.ends

* Behavioural integral pump
.subckt rcc_cp_int UP UPB DN DNB IIC3 IIC2 IIC1 IIC0 IBIAS OUT VDD VSS
rbias IBIAS VSS 60k
bup VDD OUT I = {33e-6/8} * (8*u(v(IIC3)-0.5*vdd) + 4*u(v(IIC2)-0.5*vdd) + 2*u(v(IIC1)-0.5*vdd) + u(v(IIC0)-0.5*vdd)) * max(0, min(1, v(UP)/vdd))
bdn OUT VSS I = {33e-6/8} * (8*u(v(IIC3)-0.5*vdd) + 4*u(v(IIC2)-0.5*vdd) + 2*u(v(IIC1)-0.5*vdd) + u(v(IIC0)-0.5*vdd)) * max(0, min(1, v(DN)/vdd))
.ends

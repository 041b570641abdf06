* TSPC divide by two

.subckt rcc_div2 CKIN CKOUT VDD VSS

* sample the feedback while CKIN is low
XP1 p1 q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-up, wide enough to recharge a in half a cycle
XP2 a CKIN p1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clock load kept to one micron
XN1 a q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a has most of a cycle to fall

* precharge b, evaluate on the rising edge
XP3 b CKIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharges b within the low phase at 1.5 GHz
XN2 b a n2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate stack, sets clock-to-output delay
XN3 n2 CKIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XN2

* drive q after the edge, hold it while CKIN is low
XP4 q b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives q, the latch input and the buffer
XN4 q CKIN n4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocked pull-down, balanced against XP4
XN5 n4 b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XN4

* buffer the output
XP6 CKOUT q VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the counter clock input and its wire
XN6 CKOUT q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pull-up for equal edges

* add wire loads
cw_a a VSS 0.5f
cw_b b VSS 0.5f
cw_q q VSS 1f
cw_ckout CKOUT VSS 3f
.ends

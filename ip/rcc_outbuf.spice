* Output divider, select and driver

.subckt rcc_outbuf CKIN REF OUTSEL1 OUTSEL0 BYPASS OUT_EN CLKOUT VDD VSS

* buffer the input
XPI clk CKIN VDD VDD sky130_fd_pr__pfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42 $ keeps the oscillator load near 2.5 fF
XNI clk CKIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 $ half the pull-up

* halve the clock
XP12 p2 q2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-up, recharges the latch node in half a cycle
XP22 a2 clk p2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock load kept small
XN12 a2 q2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XP32 b2 clk VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ precharge within the low phase
XN22 b2 a2 e2 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ evaluate stack
XN32 e2 clk VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ matches the stack
XP42 q2 b2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the next divider and the select
XN42 q2 clk o2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocked pull-down
XN52 o2 b2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the clocked pull-down

* halve it again
XP14 p4 q4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-up, recharges the latch node in half a cycle
XP24 a4 q2 p4 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock load kept small
XN14 a4 q4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XP34 b4 q2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ precharge within the low phase
XN24 b4 a4 e4 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ evaluate stack
XN34 e4 q2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ matches the stack
XP44 q4 b4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the select
XN44 q4 q2 o4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocked pull-down
XN54 o4 b4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the clocked pull-down

* invert the selects
XPS0 outsel0_n OUTSEL0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, minimum
XNS0 outsel0_n OUTSEL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, minimum
XPS1 outsel1_n OUTSEL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, minimum
XNS1 outsel1_n OUTSEL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, minimum
XPSB bypass_n BYPASS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, minimum
XNSB bypass_n BYPASS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, minimum

* select the divide ratio
* The select is static, so a change of OUTSEL or BYPASS while running can leave one short pulse.
XNT1 clk outsel0_n full_half VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pass gate on the full-rate path
XPT1 clk OUTSEL0 full_half VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pass gate on the full-rate path
XNT2 q2 OUTSEL0 full_half VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate, matches the full-rate one
XPT2 q2 outsel0_n full_half VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate, matches the full-rate one
XNT3 full_half outsel1_n divided VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pass gate on the full-rate path
XPT3 full_half OUTSEL1 divided VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pass gate on the full-rate path
XNT4 q4 OUTSEL1 divided VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate, matches the full-rate one
XPT4 q4 outsel1_n divided VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate, matches the full-rate one

* select the reference in bypass
XNT5 divided bypass_n selected VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pass gate on the full-rate path
XPT5 divided BYPASS selected VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pass gate on the full-rate path
XNT6 REF BYPASS selected VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 MHz only, minimum
XPT6 REF bypass_n selected VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 MHz only, minimum

* gate and drive the pad
XPG1 gated selected VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parallel pull-up, drives the output stage
XPG2 gated OUT_EN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parallel pull-up
XNG1 gated selected ng VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ two in series, drives the output stage
XNG2 ng OUT_EN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ two in series
XPD CLKOUT gated VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 20 to 80% edges near 100 ps into 200 fF at the slow corner
XND CLKOUT gated VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ strength matched to the pull-up

* add wire loads
cw_clk clk VSS 1f
cw_q2 q2 VSS 1f
cw_q4 q4 VSS 1f
cw_selected selected VSS 1f
cw_gated gated VSS 3f
.ends

* TSPC divide by two with run control

.subckt rcc_div2 CKV DIV_RUN CK2 RUN_CK VDD VSS

* delay DIV_RUN
* The delay moves the one-period window of the first DIVCLK edge as near to centred on REF
* at N = 8 as the latest edge at N = 16 allows at the slow corner. It adds about 0.2 ns to the
* 0.5 ns taken for the logic's clock-to-output delay, the retiming flop and the dividers.
* Gates are used because an RC of the kit's resistor and MIM grew about 50% from tt to slow.
XPD1 run_m DIV_RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak for delay
XND1 run_m DIV_RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak for delay
XPD2 run_d run_m VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak for delay
XND2 run_d run_m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak for delay

* sample DIV_RUN on the ring clock
* The flop inverts, so its output is the retimed run signal low-true. A TSPC flop does not
* regenerate, so a sample taken at the aperture is held for one ring period; the start then
* falls on either side of the window's edge, which the window already allows.
XPS1 ps1 run_d VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stacked pull-up, the run signal changes rarely
XPS2 sa CKV ps1 VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ light load on the ring clock
XNS1 sa run_d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPS3 sb CKV VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ precharge within the low phase
XNS2 sb sa ns2 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ evaluate stack
XNS3 ns2 CKV VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ matches the stack
XPS4 run_n sb VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives one inverter
XNS4 run_n CKV ns4 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ clocked pull-down
XNS5 ns4 sb VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ matches the clocked pull-down

* buffer the retimed run signal
XPR RUN_CK run_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives six gates in the counter and two here
XNR RUN_CK run_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pull-up

* sample the feedback while CKV is low
* While RUN_CK is low, a is held high, so q stays high and CK2 low with the ring running.
* The first rising edge of CKV after the release then raises CK2.
XP1 p1 q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-up, wide enough to recharge a in half a cycle
XP2 a CKV p1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clock load kept to one micron
XPH a RUN_CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a high, minimum
XN1 a q nh VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series, a has most of a cycle to fall
XNH nh RUN_CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ opens the pull-down only while running

* precharge b, evaluate on the rising edge
XP3 b CKV VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharges b within the low phase at 1.5 GHz
XN2 b a n2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate stack, sets clock-to-output delay
XN3 n2 CKV VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XN2

* drive q after the edge, hold it while CKV is low
XP4 q b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives q, the latch input and the buffer
XN4 q CKV n4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocked pull-down, balanced against XP4
XN5 n4 b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XN4
* Hold q high while RUN_CK is low, even with CKV stopped. Left to leakage, CK2 crossed mid-rail
* during gmin stepping of the whole PLL's operating point, where the counter has no single state.
XPQH q RUN_CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off while running

* buffer the output
XP6 CK2 q VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the counter clock input and its wire
XN6 CK2 q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pull-up

* add wire loads
cw_run_m run_m VSS 0.5f
cw_run_d run_d VSS 0.5f
cw_sa sa VSS 0.3f
cw_sb sb VSS 0.3f
cw_run_n run_n VSS 0.5f
cw_run RUN_CK VSS 3f
cw_a a VSS 0.5f
cw_b b VSS 0.5f
cw_q q VSS 1f
cw_ck2 CK2 VSS 3f
.ends

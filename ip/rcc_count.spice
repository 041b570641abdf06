* Modulus 4 to 8 feedback counter with start state

.subckt rcc_count CK2 RUN_CK NHALF2 NHALF1 NHALF0 DIVCLK VDD VSS

* invert the code bits
XPN1 nhalf1_n NHALF1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, minimum
XNN1 nhalf1_n NHALF1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, minimum
XPN0 nhalf0_n NHALF0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, minimum
XNN0 nhalf0_n NHALF0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, minimum

* invert the run signal
XPRN run_n RUN_CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static while held, minimum
XNRN run_n RUN_CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static while held, minimum

* hold the start state while RUN_CK is low
* CK2 stays low while held, so every flop output floats and one device sets it. The state
* is the one at the rising edge of DIVCLK: q1 q2 q3 q4 = 1011 for moduli 5, 7 and 8, and
* 0011 for 4 and 6. DIVCLK is high while held, and its next rising edge comes NHALF edges
* of CK2 after the release.
XPQ1 vq1 RUN_CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets q1 high for moduli 5, 7 and 8
XPQ1A q1 nhalf0_n vq1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on for odd moduli
XPQ1B q1 NHALF2 vq1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on for modulus 8
XNQ1 q1 run_n wq1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets q1 low for moduli 4 and 6
XNQ1A wq1 NHALF2 wq2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three in series, static
XNQ1B wq2 nhalf0_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three in series, static
XNQ2 q2 run_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets q2 low, minimum
XPQ3 q3 RUN_CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets q3 high, minimum
XPQ4 q4 RUN_CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets q4 high, minimum

* form the next state of bit 1
* s1 is q1, s2 is a3, s3 is q3 and s4 is a5. The stage pulls a1 low, so that q1 goes
* low at the next edge, when s4 and (s3 or not s1) are high, or when NHALF2, s2 and
* (s3 or not NHALF0) are high. This set of moduli starts from every state.
XNA4 a1 a5 xa VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series
XNA3 xa q3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series
XNA1 xa a2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series
XNB2 a1 NHALF2 xb VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
XNB1 xb a3 xc VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
XNB3 xc q3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
XNB0 xc nhalf0_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
XPA4 ya a5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ four PMOS in series on the slowest rise
XPA3 yq q3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ four PMOS in series on the slowest rise
XPA1 ya a2 yq VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ four PMOS in series on the slowest rise
XPB2 yb NHALF2 ya VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ four PMOS in series on the slowest rise
XPB1 yb a3 ya VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ four PMOS in series on the slowest rise
XPB3 yr q3 ya VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ four PMOS in series on the slowest rise
XPB0 yb nhalf0_n yr VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ four PMOS in series on the slowest rise
XPC1 a1 CK2 yb VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ clock next to the output, as in the other stages

* sample bit 1 on the rising edge
XPE1 b1 CK2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ precharge, light clock load
XNE1 b1 a1 e1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ evaluate stack
XNF1 e1 CK2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ evaluate stack
XPO1 q1 b1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives three gates
XNO1 q1 CK2 o1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ clocked pull-down
XNP1 o1 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ clocked pull-down

* shift into bit 2
XPD2 d2 q1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-up
XPC2 a2 CK2 d2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-up
XND2 a2 q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPE2 b2 CK2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ precharge, light clock load
XNE2 b2 a2 e2 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ evaluate stack
XNF2 e2 CK2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ evaluate stack
XPO2 q2 b2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-up
XNO2 q2 CK2 o2 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ clocked pull-down
XNP2 o2 b2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ clocked pull-down

* shift into bit 3
XPD3 d3 q2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-up
XPC3 a3 CK2 d3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-up
XND3 a3 q2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPE3 b3 CK2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ precharge, light clock load
XNE3 b3 a3 e3 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ evaluate stack
XNF3 e3 CK2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ evaluate stack
XPO3 q3 b3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives five gates
XNO3 q3 CK2 o3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocked pull-down
XNP3 o3 b3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocked pull-down

* shift into bit 4, held at zero for moduli 4 and 5
XPD4 d4 q3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stacked pull-up, drives the output inverter
XPC4 a4 CK2 d4 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stacked pull-up
XND4 a4 q3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives the output inverter
XPE4 b4 CK2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ precharge, light clock load
XNE4 b4 a4 e4 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ evaluate stack
XNH4 b4 NHALF2 h4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static hold path, minimum
XNK4 h4 nhalf1_n e4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static hold path, minimum
XNF4 e4 CK2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ evaluate stack
XPO4 q4 b4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-up
XNO4 q4 CK2 o4 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ clocked pull-down
XNP4 o4 b4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ clocked pull-down

* latch bit 4 for the next-state gate
XPD5 d5 q4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-up
XPC5 a5 CK2 d5 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-up
XND5 a5 q4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* drive the output
* DIVCLK is taken from the input latch of bit 4 rather than from a flop output, because
* a TSPC output dips at the clock edge while it holds high and the latch node does not.
XPOUT DIVCLK a4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 15 fF rising in about 100 ps at the slow corner
XNOUT DIVCLK a4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pull-up

* add wire loads
cw_run_n run_n VSS 0.5f
cw_ck2 CK2 VSS 3f
cw_q3 q3 VSS 1f
cw_divclk DIVCLK VSS 2f
.ends

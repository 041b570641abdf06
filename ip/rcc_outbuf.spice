* Output divider, glitch-free select and driver

.subckt rcc_outbuf CKV REF OUTSEL1 OUTSEL0 SEL_REF OUT_EN CLKOUT REF_SELD VDD VSS

* buffer the input
XPI clk CKV VDD VDD sky130_fd_pr__pfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42 $ keeps the oscillator load near 2.5 fF
XNI clk CKV VSS VSS sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 $ half the pull-up

* buffer the full-rate path apart from the divider clock
* This stage also inverts the /1 path, which puts the heavily loaded input stage on the
* opposite edge to the later stages, so their skews drift apart less over temperature.
XPB full_n clk VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the pass gates and the ring path
XNB full_n clk VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pull-up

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

* even out the divided clocks
* A TSPC output rises one gate later than it falls, so each divided clock passes a skewed
* inverter that delays its falling edge by about as much, then a buffer for the pass gate.
XPH1 half_n q2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, delays the falling edge
XNH1 half_n q2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong, passes the late rising edge quickly
XPH2 half half_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the pass gate and the ring path
XNH2 half half_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pull-up
XPQ1 quarter_n q4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as for the half-rate clock
XNQ1 quarter_n q4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as for the half-rate clock
XPQ2 quarter quarter_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as for the half-rate clock
XNQ2 quarter quarter_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as for the half-rate clock

* invert the selects
XPS0 outsel0_n OUTSEL0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, minimum
XNS0 outsel0_n OUTSEL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, minimum
XPS1 outsel1_n OUTSEL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, minimum
XNS1 outsel1_n OUTSEL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, minimum
XPSR sel_n SEL_REF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 MHz control, minimum
XNSR sel_n SEL_REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 MHz control, minimum

* select the divide ratio
XNT1 full_n outsel0_n full_half VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pass gate on the full-rate path
XPT1 full_n OUTSEL0 full_half VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS, so the rising edge passes as fast as the falling one
XNT2 half OUTSEL0 full_half VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate, matches the full-rate one
XPT2 half outsel0_n full_half VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pass gate, matches the full-rate one
XNT3 full_half outsel1_n divided VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pass gate on the full-rate path
XPT3 full_half OUTSEL1 divided VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS, so the rising edge passes as fast as the falling one
XNT4 quarter OUTSEL1 divided VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate, matches the full-rate one
XPT4 quarter outsel1_n divided VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pass gate, matches the full-rate one

* buffer the ring path, with a late copy for the falling-edge flop
* The first stage's ratio centres the /1 high time between the slow and fast corners,
* so resize it last after any change in the path.
XPK1 rck_n divided VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ quick rise, centres the /1 high time between corners
XNK1 rck_n divided VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ slow fall offsets the pass gates' quick rise
XPK2 rck rck_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives a flop clock and the gate
XNK2 rck rck_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pull-up
XPK3 rck_late_n rck VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one flop clock
XNK3 rck_late_n rck VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pull-up

* buffer the reference the same way
XPF1 ref_n REF VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ light load on REF
XNF1 ref_n REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on REF
XPF2 fck ref_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives two flop clocks and the gate
XNF2 fck ref_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ half the pull-up
XPF3 fck_late_n fck VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives one flop clock
XNF3 fck_late_n fck VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* ask for the ring once REF is off
XPD1 dr1 SEL_REF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XPD2 d_ring en_ref dr1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XND1 d_ring SEL_REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XND2 d_ring en_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* retime the ring enable, changing it only while the ring path is low
* The second flop is cleared while REF is enabled or the escape is set, so a stopped
* ring can never leave its enable floating.
XP1r1 pr1 d_ring VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-up
XP2r1 ar1 rck pr1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-up
XN1r1 ar1 d_ring VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XP3r1 br1 rck VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within the low phase
XN2r1 br1 ar1 er1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate stack
XN3r1 er1 rck VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the stack
XP4r1 r1 br1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output pull-up
XN4r1 r1 rck or1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocked pull-down
XN5r1 or1 br1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the clocked pull-down
XP1r2 pr2 r1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-up
XP2r2 ar2 rck_late_n pr2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-up
XN1r2 ar2 r1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XP3r2 br2 rck_late_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within the low phase
XN2r2 br2 ar2 er2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate stack
XN3r2 er2 rck_late_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the stack
XP4r2 en_ring br2 cr1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, wide for a quick enable
XPCr2 cr1 esc cr2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ open while the escape is off
XPEr2 cr2 en_ref VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ open while REF is off
XN4r2 en_ring rck_late_n or2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocked pull-down
XN5r2 or2 br2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the clocked pull-down
XNCr2 en_ring esc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the enable on escape
XNEr2 en_ring en_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the enable while REF runs

* ask for REF once the ring is off
XPG1 dg1 sel_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XPG2 d_ref en_ring dg1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XNG1 d_ref sel_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XNG2 d_ref en_ring VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* retime the REF enable, changing it only while REF is low
XP1f1 pf1 d_ref VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stacked pull-up
XP2f1 af1 fck pf1 VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stacked pull-up
XN1f1 af1 d_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XP3f1 bf1 fck VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ precharge within the low phase
XN2f1 bf1 af1 ef1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ evaluate stack
XN3f1 ef1 fck VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ matches the stack
XP4f1 f1 bf1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ output pull-up
XN4f1 f1 fck of1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ clocked pull-down
XN5f1 of1 bf1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ matches the clocked pull-down
XP1f2 pf2 f1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stacked pull-up
XP2f2 af2 fck_late_n pf2 VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stacked pull-up
XN1f2 af2 f1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XP3f2 bf2 fck_late_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ precharge within the low phase
XN2f2 bf2 af2 ef2 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ evaluate stack
XN3f2 ef2 fck_late_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ matches the stack
XP4f2 en_ref bf2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output pull-up
XN4f2 en_ref fck_late_n of2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocked pull-down
XN5f2 of2 bf2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the clocked pull-down

* set the escape when the ring enable outlives a REF period of request
* A running ring drops its enable within two periods of the slowest ring path, 20 ns at
* /4 from 400 MHz, so the escape only fires on a stopped or stalled ring. It holds until
* SEL_REF falls.
XPO1 d_esc SEL_REF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPO2 d_esc en_ring po2 VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series
XPO3 po2 esc VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series
XNO1 d_esc SEL_REF no1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XNO2 no1 en_ring VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XNO3 no1 esc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XP1e1 pe1 d_esc VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stacked pull-up
XP2e1 ae1 fck pe1 VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stacked pull-up
XN1e1 ae1 d_esc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XP3e1 be1 fck VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ precharge within the low phase
XN2e1 be1 ae1 ee1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ evaluate stack
XN3e1 ee1 fck VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ matches the stack
XP4e1 esc be1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ output pull-up
XN4e1 esc fck oe1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ clocked pull-down
XN5e1 oe1 be1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ matches the clocked pull-down

* combine the two gated clocks
XPX1 gx rck VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ring half of the gate
XPX2 gx en_ring VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ring half of the gate
XNX1 gx rck nx VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XNX2 nx en_ring VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XPY1 gy fck VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ REF half of the gate, 50 MHz
XPY2 gy en_ref VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ REF half of the gate, 50 MHz
XNY1 gy fck ny VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series
XNY2 ny en_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series
XPM1 selected gx VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ rise matched to the series pull-down into the wider output gate
XPM2 selected gy VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the output gate
XNM1 selected gx nm VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
XNM2 nm gy VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series

* acknowledge
* REF_SELD follows the REF enable while REF is asked for, and the ring enable inverted
* otherwise, so it rises once REF runs and falls once the ring runs.
XPA0 en_ref_n en_ref VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XNA0 en_ref_n en_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPA1 pa1 SEL_REF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XPA2 pa1 en_ref_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XPA3 REF_SELD sel_n pa1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XPA4 REF_SELD en_ring pa1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XNA1 REF_SELD SEL_REF na1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series
XNA2 na1 en_ref_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series
XNA3 REF_SELD sel_n na2 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series
XNA4 na2 en_ring VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series

* gate and drive the pad
XPO gated selected VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ rise matched to the 6/6 series pull-down into the output stage
XPE gated OUT_EN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parallel pull-up
XNO gated selected ng VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ two in series, drives the output stage
XNE ng OUT_EN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ two in series
XPD CLKOUT gated VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 20 to 80% edges near 100 ps into 200 fF at the slow corner
XND CLKOUT gated VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ strength matched to the pull-up

* add wire loads
cw_clk clk VSS 1f
cw_full_n full_n VSS 1f
cw_q2 q2 VSS 1f
cw_q4 q4 VSS 1f
cw_half half VSS 1f
cw_quarter quarter VSS 1f
cw_selected selected VSS 1f
cw_rck rck VSS 1f
cw_fck fck VSS 1f
cw_en_ring en_ring VSS 1f
cw_en_ref en_ref VSS 1f
cw_ref_seld REF_SELD VSS 2f
cw_gated gated VSS 3f
.ends

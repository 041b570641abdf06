* DC control of the pump node

.subckt rcc_dcctl VCP VI REF VL VH DC_EN DC_FUP DC_FDN DC_FINE TRIM3 TRIM2 TRIM1 TRIM0 IBIAS CMP_HI CMP_LO VDD VSS

* Terminate the bias current
XMREF IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32 $ 32 units of 0.31 uA, long for output resistance
XMAB amp_p IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 1.25 uA into the amplifier's pfet bias
XMAP amp_p amp_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 $ pfet units of 0.31 uA

* Compare VCP with VH
XRHT high_tail VSS VSS sky130_fd_pr__res_high_po w=0.35 l=125.97 $ 126 kOhm, 2.7 uA at a 0.34 V tail
XMH1 high_mirror VH high_tail VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VH on the diode side, which barely moves
XMH2 high_out VCP high_tail VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nfet pair keeps its tail current at 1.71 V and -40 C
XMH3 high_mirror high_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short for a fast mirror recovery
XMH4 high_out high_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror

* Compare VCP with VL
XRLT VDD low_tail VSS sky130_fd_pr__res_high_po w=0.35 l=189.26 $ 189 kOhm, 1.8 uA at a 0.34 V tail
XML1 low_mirror VCP low_tail VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold leaves the tail headroom at VL
XML2 low_out VL low_tail VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XML1
XML3 low_mirror low_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ short for a fast mirror recovery
XML4 low_out low_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror

* Invert REF
XMCK1 ref_b REF VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives both latches, still a small load on the 1 kOhm input
XMCK2 ref_b REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives both latches, still a small load on the 1 kOhm input

* Clock the two phases of the reference
* bias_gone stops both phases in power-down, with the second one held high.
XKB1 ref_stack ref_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ wide for the series pair
XKB2 ref_buf bias_gone ref_stack VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ wide for the series pair
XKB3 ref_buf ref_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR
XKB4 ref_buf bias_gone VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR
XKB5 ref_gated_b ref_buf VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
XKB6 ref_gated_b ref_buf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XKF1 first_stack ref_gated_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ wide for the series pair
XKF2 first_raw second first_stack VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ wide for the series pair
XKF3 first_raw ref_gated_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR
XKF4 first_raw second VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR
XKF5 first_b first_raw VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
XKF6 first_b first_raw VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XKF7 first first_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives one switch and the NOR
XKF8 first first_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives one switch and the NOR
XKS1 second_stack ref_buf VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ wide for the series pair
XKS2 second_raw first second_stack VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ wide for the series pair
XKS3 second_raw ref_buf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR
XKS4 second_raw first VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR
XKS5 second_b second_raw VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
XKS6 second_b second_raw VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XKS7 second second_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives one switch and the NOR
XKS8 second second_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives one switch and the NOR

* Draw Cs VL from the sense node each period
XCS sample VSS sky130_fd_pr__cap_mim_m3_1 w=3.22 l=3.22 m=8 mult=8 $ eight units of C1, so the step is a ratio of capacitors times VL
XSS1 sense first sample VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, for little channel charge
XSS2 sample second VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, for little channel charge
XCF sense VSS sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4 $ 0.18 pF holds the sense node while Cs takes its charge

* Hold the sense node at VL
XMAT amp_tail amp_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 $ 1.25 uA tail
XMAA amp_diode VL amp_tail VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ standard threshold lifts the tail above the follower's gate
XMAS sense_gate sense amp_tail VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMAA
XMAC amp_diode amp_diode VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
XMAD sense_gate amp_diode VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
XCC sense_gate VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF dominant pole
XMSF bias_p sense_gate follower_source VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide follower recharges the sense node within the phase

* Connect the follower while Cs is on the sense node
* Without this switch the follower keeps lifting the sense node after Cs has left it, and a start from
* the operating point's gate level then takes several periods of extra charge through XMPB.
XFN1 follow_on first_b follow_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ doubled for the stack
XFN2 follow_stack alive VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ doubled for the stack
XFN3 follow_on first_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NAND
XFN4 follow_on alive VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NAND
XFS follower_source follow_on sense VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kOhm against the follower's peak current

* Mirror the reference
XMPB bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16 $ pfet units of 0.33 uA at tt
XMPN bias_n bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32 mult=32 $ 32 units into the nfet reference
XMRN bias_n bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32 $ nfet units of 0.33 uA at tt

* Hold the reference while REF is stopped
* A pump cap charged while REF is low keeps alive high. Once REF stops, a bias unit drains alive and a
* copy of IBIAS takes the place of Cs, so the operating point and a stopped REF hold about the tt current.
XIP1 tick second_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XIP2 alive first_b tick VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XIC1 VSS tick VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 34 fF pump cap
XIC2 VSS alive VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 34 fF keeps the droop under 0.1 V a period
XID alive IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit
XII1 idle alive VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up puts the threshold near 0.5 V
XII2 idle alive VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong pull-down
XIS1 idle_tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=15 mult=15 $ 15 units, near Cs VL f at tt
XIS2 sense idle idle_tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* Clamp the follower in power-down
* IBIAS stops in power-down and leaves the amplifier's output floating, so a weak pull-up turns a clamp on
* and stops the phases.
XBG1 bias_gone IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ 8 units, still 1.5 uA where IBIAS is least
XBG2 bias_gone VSS pull_stack VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ two of the longest pfet, under 0.5 uA at ff, 1.89 V and -40 C
XBG4 pull_stack VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ two of the longest pfet, under 0.5 uA at ff, 1.89 V and -40 C
XBG3 sense_gate bias_gone VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clamp

* Latch the comparators
* Each preamplifier feeds a regenerative latch that is precharged while REF is low and decides on the
* rising edge of REF, so an overdrive of a few microvolts still reaches a rail within the high phase.
* The latch compares the preamplifier's output with its own diode node, which sits at the same level
* when VCP is at the threshold. An SR latch holds each decision until the next rising edge. Both
* outputs are undefined until the first REF edge, so DC_EN must stay low until REF runs.
* Both latch outputs rise together to about 0.8 V before they part at sub-millivolt overdrive. So each
* SR input is gated by the inverse of the other one, through an inverter whose threshold sits near the
* nfet's, and that common rise holds the last decision instead of passing a pulse to the event gates.

* Decide the high comparator
* A pfet pair takes the preamplifier's levels near 0.75 V at ss, 1.71 V and -40 C, where an nfet pair
* with its clocked tail is left without gate drive.
XHT high_tail_latch ref_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clocked tail
XHA high_x high_out high_tail_latch VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold, the inputs sit at 0.75 to 1.15 V
XHB high_y high_mirror high_tail_latch VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XHA
XHP1 high_set high_reset high_x VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ regenerative pair
XHP2 high_reset high_set high_y VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ regenerative pair
XHN1 high_set high_reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ regenerative pair
XHN2 high_reset high_set VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ regenerative pair
XHR1 high_set ref_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ precharge
XHR2 high_reset ref_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ precharge
XHR3 high_x ref_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ precharge, so no decision leaves a memory
XHR4 high_y ref_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ precharge, so no decision leaves a memory

* Hold the high decision
XHI1 high_set_b high_set VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, so the threshold sits near the nfet's
XHI2 high_set_b high_set VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong, falls before the other side's nfet turns on
XHI3 high_reset_b high_reset VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches XHI1
XHI4 high_reset_b high_reset VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XHI2
XHS1 high_q_stack high_reset VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ wide for the stack
XHS9 high_q_stack high_set_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ wide for the stack
XHS2 high_q high_qb high_q_stack VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ wide for the stack
XHS3 high_q high_reset high_q_series VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ doubled for the stack
XHS10 high_q_series high_set_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ doubled for the stack
XHS4 high_q high_qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ feedback
XHS5 high_qb_stack high_set VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ wide for the stack
XHS11 high_qb_stack high_reset_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ wide for the stack
XHS6 high_qb high_q high_qb_stack VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ wide for the stack
XHS7 high_qb high_set high_qb_series VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ doubled for the stack
XHS12 high_qb_series high_reset_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ doubled for the stack
XHS8 high_qb high_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ feedback
XHO1 CMP_HI high_qb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the gate and the logic
XHO2 CMP_HI high_qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the gate and the logic

* Decide the low comparator
XLT low_tail_latch ref_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clocked tail
XLA low_x low_out low_tail_latch VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold, the inputs sit near 0.7 V
XLB low_y low_mirror low_tail_latch VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XLA
XLP1 low_set low_reset low_x VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ regenerative pair
XLP2 low_reset low_set low_y VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ regenerative pair
XLN1 low_set low_reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ regenerative pair
XLN2 low_reset low_set VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ regenerative pair
XLR1 low_set ref_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ precharge
XLR2 low_reset ref_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ precharge
XLR3 low_x ref_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ precharge, so no decision leaves a memory
XLR4 low_y ref_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ precharge, so no decision leaves a memory

* Hold the low decision
XLI1 low_set_b low_set VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, so the threshold sits near the nfet's
XLI2 low_set_b low_set VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong, falls before the other side's nfet turns on
XLI3 low_reset_b low_reset VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches XLI1
XLI4 low_reset_b low_reset VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XLI2
XLS1 low_q_stack low_reset VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ wide for the stack
XLS9 low_q_stack low_set_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ wide for the stack
XLS2 low_q low_qb low_q_stack VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ wide for the stack
XLS3 low_q low_reset low_q_series VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ doubled for the stack
XLS10 low_q_series low_set_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ doubled for the stack
XLS4 low_q low_qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ feedback
XLS5 low_qb_stack low_set VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ wide for the stack
XLS11 low_qb_stack low_reset_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ wide for the stack
XLS6 low_qb low_q low_qb_stack VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ wide for the stack
XLS7 low_qb low_set low_qb_series VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ doubled for the stack
XLS12 low_qb_series low_reset_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ doubled for the stack
XLS8 low_qb low_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ feedback
XLO1 CMP_LO low_qb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the gate and the logic
XLO2 CMP_LO low_qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the gate and the logic

* Gate the events
* The long keeper makes each gate bistable, so a latch output left near mid-supply still switches Irc and
* Icomp together and fully. Each gate has its own DC_EN device, because a shared one lets a forced event
* pull the other gate low when both latch outputs are high.

* Gate down events
XGD1 down_stack CMP_HI VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ wide for the series pair
XGD2 down_stack DC_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ wide for the series pair
XGD3 down_b DC_FDN down_stack VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ wide for the series pair
XGD4 down_b CMP_HI down_series VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ doubled for the stack
XGDE down_series DC_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the stack
XGD5 down_b DC_FDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ forced event
XGD6 down down_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the switch gates
XGD7 down down_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives the switch gates
XGD8 down_b down VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, so the series pull-up always wins

* Gate up events
XGU1 up_stack CMP_LO VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ wide for the series pair
XGU2 up_stack DC_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ wide for the series pair
XGU3 up_b DC_FUP up_stack VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ wide for the series pair
XGU4 up_b CMP_LO up_series VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ doubled for the stack
XGUE up_series DC_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the stack
XGU5 up_b DC_FUP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ forced event
XGU6 up up_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the switch gates
XGU7 up up_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives the switch gates
XGU8 up_b up VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, so the series pull-up always wins

* Invert DC_FINE
XGF1 fine_b DC_FINE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static
XGF2 fine_b DC_FINE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static

* Sink the recentring current
XMRF sink_tail bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3 $ 3 units, the fine sixteenth
XMRC sink_coarse bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=45 mult=45 $ 45 units, 14.06 uA
XSRC sink_tail fine_b sink_coarse VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ coarse select
XSRO VCP down sink_tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide for a low drop, VCP down to 0.45 V
XSRD VDD down_b sink_tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the output side

* Source the recentring current
XMPF source_tail bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3 $ 3 units, the fine sixteenth
XMPC source_coarse bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=45 mult=45 $ 45 units, low saturation voltage
XSPC source_tail DC_FINE source_coarse VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ coarse select
XSPO VCP up_b source_tail VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide for a low drop, VCP up to 1.4 V
XSPD VSS up source_tail VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the output side

* Trim the compensating reference
XMDB icomp_p bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=24 mult=24 $ base of 24 units
XMD3 trim_leg3 bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ MSB, 8 units
XMD2 trim_leg2 bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 4 units
XMD1 trim_leg1 bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ 2 units
XMD0 trim_leg0 bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LSB, one unit
XSD3 icomp_p TRIM3 trim_leg3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XSD2 icomp_p TRIM2 trim_leg2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XSD1 icomp_p TRIM1 trim_leg1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XSD0 icomp_p TRIM0 trim_leg0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMCP icomp_p icomp_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=480 mult=480 $ 480 units, so one output unit is Icomp/16 at TRIM = 8
XMCN icomp_n icomp_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16 $ 16 units copied to the sink side
XMCM icomp_n icomp_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16 $ 16 units

* Source the compensating current
* The dummy branches of Icomp go to a copy of VI, so the switch tails never move and share no charge with VI.
XMCSF icomp_source_tail icomp_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit, the fine sixteenth
XMCSC icomp_source_coarse icomp_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=15 mult=15 $ 15 units
XSCSC icomp_source_tail DC_FINE icomp_source_coarse VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ coarse select
XSCSO VI down_b icomp_source_tail VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum junction on VI
XSCSD vi_copy down icomp_source_tail VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches the VI side

* Sink the compensating current
XMCKF icomp_sink_tail icomp_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, the fine sixteenth
XMCKC icomp_sink_coarse icomp_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=15 mult=15 $ 15 units
XSCKC icomp_sink_tail fine_b icomp_sink_coarse VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ coarse select
XSCKO VI up icomp_sink_tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum junction on VI
XSCKD vi_copy up_b icomp_sink_tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches the VI side

* Copy VI for the dummy branches
XMFT follower_tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 1.25 uA
XMF1 follower_mirror VI follower_tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt pair works down to VI = 0.5 V
XMF2 vi_copy vi_copy follower_tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode side is the copy of VI
XMF3 follower_mirror follower_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror
XMF4 vi_copy follower_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror

* Add wire loads
cw_sink_tail sink_tail VSS 2f
cw_source_tail source_tail VSS 2f
cw_icomp_source_tail icomp_source_tail VSS 1f
cw_icomp_sink_tail icomp_sink_tail VSS 1f
cw_vi_copy vi_copy VSS 2f
cw_high_out high_out VSS 1f
cw_low_out low_out VSS 1f
cw_ref_b ref_b VSS 2f
cw_sample sample VSS 1f
cw_sense sense VSS 2f
cw_sense_gate sense_gate VSS 1f
cw_first first VSS 1f
cw_second second VSS 1f
cw_high_set high_set VSS 0.5f
cw_high_reset high_reset VSS 0.5f
cw_low_set low_set VSS 0.5f
cw_low_reset low_reset VSS 0.5f

.ends rcc_dcctl

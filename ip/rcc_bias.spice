* Constant-gm bias and levels

.subckt rcc_bias PD IB_CPP IB_CPI IB_DC VPREF VL VH VIPRE VCPPRE VDD VSS

* power-down inverter
XMI1 pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, minimum size
XMI2 pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic, minimum size

* beta-multiplier core
XMN1 nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long L holds strong inversion for a constant gm
XMN2 pg nb ns VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units of MN1
XR1 ns VSS VSS sky130_fd_pr__res_high_po w=1 l=36.2 $ 12.1 kOhm gives 10 uA at tt
XMP1 xa pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ LVT because the standard PMOS needs 1.2 V Vsg
XMP2 xb pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ small gate keeps the core loop fast at start
XMC1 nb pcas xa VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same cascode as the outputs
XMC2 pg pcas xb VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same cascode as the outputs

* cascode bias
XMNB pcas nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of MN1
XMPB pcas pcas VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long diode leaves about 0.3 V across the mirror devices

* start-up
XMS1 st PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, about 0.5 uA
XMS2 st nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds st near 10 mV once the core runs
XMS3 pg st VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the mirror gate down to start
XMS4 pcas st VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the cascodes, which are biased from the core
XMS5 st PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch

* power-down clamps
XMD1 nb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch
XMD2 pg pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch
XMD3 pcas pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch
XMD4 po pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch
XMD5 o1 pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch

* output mirror reference
XMN3 po nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of MN1
XMPD xd po VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same unit as the outputs
XMCD po pcas xd VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same cascode as the outputs

* pump reference, VL over a resistor like the loop's
* The pump currents follow 1/R of the loop resistor's kind and width, so Ip*R, and with it the loop's
* crossover, holds over process and temperature and follows only VDD, where the constant-gm current
* nearly doubles at the hot crossings and falls to 0.6 of itself at the cold ones.
XMRT rt_tail po VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ quarter unit, 2.5 uA tail
XMRA rt_diode VL rt_tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ standard threshold lifts the tail above the gate of XMRN
XMRB rt_gate rt_sense rt_tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMRA
XMRC rt_diode rt_diode VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
XMRD rt_gate rt_diode VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
XCRT rt_gate VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF dominant pole
XMRN rt_drain rt_gate rt_sense VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide and low threshold, so its gate stays well under the tail
XRRT rt_sense VSS VSS sky130_fd_pr__res_high_po w=1.41 l=237 $ loop resistor's width, 55 kOhm for 10 uA at tt
XMRZ rt_gate PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ power-down clamp
XMD6 rt_drain pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch
XMRK rt_drain pcas rt_mid VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same cascode as the outputs
XMRP rt_mid rt_drain VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same unit as the outputs

* reference current outputs
XMO1 x1 rt_drain VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 96 um2 for 1% matching
XMO2 x2 rt_drain VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 96 um2 for 1% matching
XMO3 x3 po VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 96 um2 for 1% matching
XMK1 IB_CPP pcas x1 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ wide cascode keeps 1.2 V compliance at 1.71 V
XMK2 IB_CPI pcas x2 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ wide cascode keeps 1.2 V compliance at 1.71 V
XMK3 IB_DC pcas x3 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ wide cascode keeps 1.2 V compliance at 1.71 V

* level ladder, taps at 11, 17, 18 and 23 of 36 units
XMLS top PD VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide so its drop stays near 0.1% of the ladder
XL1 VSS l1 VSS sky130_fd_pr__res_high_po w=1 l=11.64 $ 4.17 kOhm unit, all 36 equal so the taps track
XL2 l1 l2 VSS sky130_fd_pr__res_high_po w=1 l=11.64 $ unit
XL3 l2 l3 VSS sky130_fd_pr__res_high_po w=1 l=11.64 $ unit
XL4 l3 l4 VSS sky130_fd_pr__res_high_po w=1 l=11.64 $ unit
XL5 l4 l5 VSS sky130_fd_pr__res_high_po w=1 l=11.64 $ unit
XL6 l5 l6 VSS sky130_fd_pr__res_high_po w=1 l=11.64 $ unit
XL7 l6 l7 VSS sky130_fd_pr__res_high_po w=1 l=11.64 $ unit
XL8 l7 l8 VSS sky130_fd_pr__res_high_po w=1 l=11.64 $ unit
XL9 l8 l9 VSS sky130_fd_pr__res_high_po w=1 l=11.64 $ unit
XL10 l9 l10 VSS sky130_fd_pr__res_high_po w=1 l=11.64 $ unit
XL11 l10 VL VSS sky130_fd_pr__res_high_po w=1 l=11.64 $ unit
XL12 VL l12 VSS sky130_fd_pr__res_high_po w=1 l=11.64 $ unit
XL13 l12 l13 VSS sky130_fd_pr__res_high_po w=1 l=11.64 $ unit
XL14 l13 l14 VSS sky130_fd_pr__res_high_po w=1 l=11.64 $ unit
XL15 l14 l15 VSS sky130_fd_pr__res_high_po w=1 l=11.64 $ unit
XL16 l15 l16 VSS sky130_fd_pr__res_high_po w=1 l=11.64 $ unit
XL17 l16 VCPPRE VSS sky130_fd_pr__res_high_po w=1 l=11.64 $ unit
XL18 VCPPRE VIPRE VSS sky130_fd_pr__res_high_po w=1 l=11.64 $ unit
XL19 VIPRE l19 VSS sky130_fd_pr__res_high_po w=1 l=11.64 $ unit
XL20 l19 l20 VSS sky130_fd_pr__res_high_po w=1 l=11.64 $ unit
XL21 l20 l21 VSS sky130_fd_pr__res_high_po w=1 l=11.64 $ unit
XL22 l21 l22 VSS sky130_fd_pr__res_high_po w=1 l=11.64 $ unit
XL23 l22 VH VSS sky130_fd_pr__res_high_po w=1 l=11.64 $ unit
XL24 VH l24 VSS sky130_fd_pr__res_high_po w=1 l=11.64 $ unit
XL25 l24 l25 VSS sky130_fd_pr__res_high_po w=1 l=11.64 $ unit
XL26 l25 l26 VSS sky130_fd_pr__res_high_po w=1 l=11.64 $ unit
XL27 l26 l27 VSS sky130_fd_pr__res_high_po w=1 l=11.64 $ unit
XL28 l27 l28 VSS sky130_fd_pr__res_high_po w=1 l=11.64 $ unit
XL29 l28 l29 VSS sky130_fd_pr__res_high_po w=1 l=11.64 $ unit
XL30 l29 l30 VSS sky130_fd_pr__res_high_po w=1 l=11.64 $ unit
XL31 l30 l31 VSS sky130_fd_pr__res_high_po w=1 l=11.64 $ unit
XL32 l31 l32 VSS sky130_fd_pr__res_high_po w=1 l=11.64 $ unit
XL33 l32 l33 VSS sky130_fd_pr__res_high_po w=1 l=11.64 $ unit
XL34 l33 l34 VSS sky130_fd_pr__res_high_po w=1 l=11.64 $ unit
XL35 l34 l35 VSS sky130_fd_pr__res_high_po w=1 l=11.64 $ unit
XL36 l35 top VSS sky130_fd_pr__res_high_po w=1 l=11.64 $ unit
XCF VIPRE VSS sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 $ 3 pF filters ladder noise into the buffer above 1.4 MHz

* VPREF buffer
XMB1 d1 VPREF tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ LVT keeps the tail saturated at 0.85 V input
XMB2 o1 VIPRE tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches MB1
XMB3 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same unit as MB6 so o1 rests on d1
XMB4 o1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches MB3
XRB o1 d1 VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kOhm sets the first-stage gain near 10
XMB5 tail nb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA tail
XMB6 VPREF o1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 m=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ short L keeps the gate load on o1 small
XMB7 VPREF nb VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 15 uA, enough to sink the pump pulses
XCB VPREF VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF output pole dominates, so 0 to 2 pF of load is harmless

* wire loads
cw_nb nb VSS 5f
cw_pg pg VSS 5f
cw_po po VSS 8f
cw_pcas pcas VSS 8f
cw_o1 o1 VSS 3f
cw_vpref VPREF VSS 5f
cw_rt_gate rt_gate VSS 2f
cw_rt_sense rt_sense VSS 2f
cw_rt_drain rt_drain VSS 3f

.ends rcc_bias

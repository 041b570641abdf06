* Integral charge pump
.subckt rcc_cp_int UP UPB DN DNB IIC3 IIC2 IIC1 IIC0 IBIAS OUT VDD VSS

* NMOS reference
* IBIAS is the cascode gate and XRN drops it to the mirror gate NG, which
* biases every cascode with no branch of its own.
XRN IBIAS NG VSS sky130_fd_pr__res_high_po w=0.35 l=28.46 $ 29.3 kOhm, 0.29 V of cascode margin at 10 uA
XMNRC NG IBIAS nrc VSS sky130_fd_pr__nfet_01v8 w=2.42 l=0.5 ad=0.7018 as=0.7018 pd=5.42 ps=5.42 $ same density as the leg cascode at code 8
XMNR nrc NG nrs VSS sky130_fd_pr__nfet_01v8 w=1.939 l=1 ad=0.5623 as=0.5623 pd=4.458 ps=4.458 m=5 $ 10 uA, five fingers against two a leg unit
XMNRS nrs VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.485 l=0.15 ad=0.1406 as=0.1406 pd=1.55 ps=1.55 m=5 $ replica of the code switch

* PMOS reference
XMNP npc NG nps VSS sky130_fd_pr__nfet_01v8 w=1.939 l=1 ad=0.5623 as=0.5623 pd=4.458 ps=4.458 m=5 $ 10 uA copy of the reference
XMNPS nps VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.485 l=0.15 ad=0.1406 as=0.1406 pd=1.55 ps=1.55 m=5 $ replica of the code switch
XMNPC VCP IBIAS npc VSS sky130_fd_pr__nfet_01v8 w=2.42 l=0.5 ad=0.7018 as=0.7018 pd=5.42 ps=5.42 $ same as the reference cascode
XRP PREF VCP VSS sky130_fd_pr__res_high_po w=0.35 l=28.46 $ same as XRN, sets VCP below PREF
XMPRC PREF VCP prc VDD sky130_fd_pr__pfet_01v8 w=6.06 l=0.5 ad=1.7574 as=1.7574 pd=12.7 ps=12.7 $ same density as the leg cascode at code 8
XMPR prc PREF VDD VDD sky130_fd_pr__pfet_01v8 w=4.707 l=1 ad=1.365 as=1.365 pd=9.994 ps=9.994 m=5 $ width trimmed in simulation for 33 uA up

* binary legs, 33/16 uA a finger
* The PMOS legs are switched at the gate, so the code needs no inverters and
* the PMOS reference no replica switch.
XMPL3 pcas pg3 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 $ Vov near 0.07 V, 1 um against mismatch
XMPG3 pg3 IIC3 PREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries no current, low threshold passes PREF
XMPH3 pg3 IIC3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns the leg off, minimum size
XMNL3 ncas NG nl3 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 $ Vov near 0.07 V, 1 um against mismatch
XMNS3 nl3 IIC3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 $ source-side code switch, under 10 mV drop
XMPL2 pcas pg2 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 $ unit leg
XMPG2 pg2 IIC2 PREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate switch
XMPH2 pg2 IIC2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate pull-up
XMNL2 ncas NG nl2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 $ unit leg
XMNS2 nl2 IIC2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 $ unit switch
XMPL1 pcas pg1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 $ unit leg
XMPG1 pg1 IIC1 PREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate switch
XMPH1 pg1 IIC1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate pull-up
XMNL1 ncas NG nl1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 $ unit leg
XMNS1 nl1 IIC1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 $ unit switch
XMPL0 pcas pg0 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 $ unit leg
XMPG0 pg0 IIC0 PREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate switch
XMPH0 pg0 IIC0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate pull-up
XMNL0 ncas NG nl0 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ unit leg
XMNS0 nl0 IIC0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 $ unit switch

* shared cascodes
* They keep the leg capacitance off SUP and SDN, so the steering nodes
* hold a few tens of fF and little charge is shared at each switch.
XMPC SUP VCP pcas VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ Vov near 0.1 V at 33 uA, 0.14 V at 62 uA
XMNC SDN IBIAS ncas VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ Vov near 0.1 V at 33 uA, 0.14 V at 62 uA

* steering
XMPO OUT UPB SUP VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 um keeps the gate load small, headroom checked at 62 uA
XMPD DUM UP SUP VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XMPO
XMNO OUT DN SDN VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low threshold keeps overdrive at high OUT
XMND DUM DNB SDN VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XMNO

* replica buffer
* One follower with a low-threshold NMOS pair. Its tail leaves saturation
* below about 0.5 V on OUT, but the matched pair still carries equal
* currents, so DUM keeps following down to the bottom of the window.
XMNT ntail NG VSS VSS sky130_fd_pr__nfet_01v8 w=1.939 l=1 ad=0.5623 as=0.5623 pd=4.458 ps=4.458 m=5 $ 10 uA tail
XMN1 na OUT ntail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold for the lower part of the window
XMN2 DUM DUM ntail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMN1
XMPM1 na na VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long load for gain, low threshold for headroom
XMPM2 DUM na VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMPM1
XCD DUM VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF, 75 mV droop for a 1 ns one-sided pulse

* wiring
cw_sup SUP VSS 3f
cw_sdn SDN VSS 3f
cw_dum DUM VSS 3f
.ends

* Current-starved ring oscillator with band bank

.subckt rcc_vco VI VP VPREF PD BAND5 BAND4 BAND3 BAND2 BAND1 BAND0 CKV VDD VSS

* power-down inverter
XMI1 pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, minimum size
XMI2 pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, minimum size

* Vgs-over-R reference, independent of VDD
XMR1 rg rs VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ its Vgs across XRR sets the reference, long for output resistance
XMR2 rm rg rs VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low threshold keeps rg clear of VDD at 1.71 V
XRR rs VSS VSS sky130_fd_pr__res_high_po w=0.35 l=130 $ 131 kOhm, 5.2 uA at tt, falling when hot to offset the ring's own speed-up
XMR3 rm rm VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode
XMR4 rg rm VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ feeds MR1 the same current
cw_rs rs VSS 3f
cw_rg rg VSS 3f
XMCR VSS rg VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.9 pF makes rg the slow node, without it the reference relaxes with a 100 ns period

* start-up of the reference
XMS1 st PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, under 1 uA
XMS2 st rs VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds st low once the reference runs, wide so the start-up ends below the reference level when cold
XMS3 rm st rs VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feeds the diode current into XRR from the zero state, and through MR4 into rg
XMS4 kb st VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ opens the starve cascode until the reference runs, so the ring starts on VI alone
XMS5 st PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XMS6 sq st rs VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of MS3, fades out with it as rs reaches the trip of MS2
XMS7 sq sq VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode
XMS8 rg sq VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times the start-up current into rg, which MS3's share alone takes 200 ns to charge when cold
XMS9 sum st VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulls sum off VDD until the reference runs, because VI's current alone takes 30 ns to move the 0.5 pF of mirror gates there
XCS st pdb sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ kicks st up with pdb, on a supply ramp and on the fall of PD

* power-down clamps, each off the signal path
XMD1 rg PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so its leakage in use is negligible
XMD2 rm pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, as MD1
XMD3 sum pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, as MD1
XMD4 vbn PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, as MD1

* fixed current, less a share that grows with VDD
XMFX xfix rs VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=4 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 3.5 copies of MR1, 18 uA
XMFC sum rg xfix VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ cascode at MR2's density, so xfix sits near rs
XRC VDD xfix VSS sky130_fd_pr__res_high_po w=0.35 l=180 $ 181 kOhm feeds 6.2 uA into xfix at tt and 5.5 uA/V more with VDD, taken off the fixed current against the ring's own rise with supply
cw_xfix xfix VSS 2f

* integral input
XMVI sum VI svi VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, small 1/gm beside the resistor
XRVH svi VSS VSS sky130_fd_pr__res_high_po w=0.35 l=80.32 $ sets Ki

* proportional input, against VPREF
XMVP sum VP svp VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, 1/gm under a tenth of the resistor
XMVR VDD VPREF svr VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as MVP, so the rest level of Vp cancels
XRPH svp svr VSS sky130_fd_pr__res_high_po w=0.35 l=240 $ sets Kp, less the pair's 2/gm
XMTP svp rs VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.6 uA, over the 1.4 uA that Vp's swing of 0.35 V moves
XMTR svr rs VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail, as MTP

* mirror the summed current to the starve gates
XMSUM sum sum VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low threshold keeps sum high enough for MVI at VI = 1.3 V
XMSC vbc sum VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ twice MSUM so the starve gates settle fast
XMSK vbn kb vbc VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode, so MSC sees about MSUM's own drop at any VDD
XMKB kb rs VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter of MR1, 1.3 uA
XMKD kb kb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ standard threshold puts kb near VDD - 1.2 V
XMBN vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1/8 of a starve device at twice the reference
XMBC vbp vbn VSS VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three times the reference into MBP
XMBP vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ PMOS starve at three times the NMOS current
cw_sum sum VSS 2f
cw_vbc vbc VSS 2f
cw_kb kb VSS 2f
cw_vbn vbn VSS 5f
cw_vbp vbp VSS 5f

* stage 1
XMST1 rtop1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ starve, long for flicker
XMSB1 rbot1 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ starve, long for flicker
XMP1A ring1p ring3p rtop1 VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ minimum L, the 0.3 um PMOS is three times weaker
XMN1A ring1p ring3p rbot1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2x minimum L against flicker
XMP1B ring1n ring3n rtop1 VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as MP1A
XMN1B ring1n ring3n rbot1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as MN1A
XML1PA ring1p ring1n rtop1 VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ latch at 0.25 of the inverter
XML1NA ring1p ring1n rbot1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ latch at 0.25 of the inverter
XML1PB ring1n ring1p rtop1 VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the other latch side
XML1NB ring1n ring1p rbot1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the other latch side
XMD5 rtop1 pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the stage high
cw_rtop1 rtop1 VSS 3f
cw_rbot1 rbot1 VSS 3f

* stage 2
XMST2 rtop2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ starve, long for flicker
XMSB2 rbot2 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ starve, long for flicker
XMP2A ring2p ring1p rtop2 VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ minimum L, the 0.3 um PMOS is three times weaker
XMN2A ring2p ring1p rbot2 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2x minimum L against flicker
XMP2B ring2n ring1n rtop2 VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as MP2A
XMN2B ring2n ring1n rbot2 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as MN2A
XML2PA ring2p ring2n rtop2 VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ latch at 0.25 of the inverter
XML2NA ring2p ring2n rbot2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ latch at 0.25 of the inverter
XML2PB ring2n ring2p rtop2 VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the other latch side
XML2NB ring2n ring2p rbot2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the other latch side
XMD6 rtop2 pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the stage high
cw_rtop2 rtop2 VSS 3f
cw_rbot2 rbot2 VSS 3f

* stage 3
XMST3 rtop3 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ starve, long for flicker
XMSB3 rbot3 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ starve, long for flicker
XMP3A ring3p ring2p rtop3 VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ minimum L, the 0.3 um PMOS is three times weaker
XMN3A ring3p ring2p rbot3 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2x minimum L against flicker
XMP3B ring3n ring2n rtop3 VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as MP3A
XMN3B ring3n ring2n rbot3 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as MN3A
XML3PA ring3p ring3n rtop3 VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ latch at 0.25 of the inverter
XML3NA ring3p ring3n rbot3 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ latch at 0.25 of the inverter
XML3PB ring3n ring3p rtop3 VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the other latch side
XML3NB ring3n ring3p rbot3 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the other latch side
XMD7 rtop3 pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the stage high
cw_rtop3 rtop3 VSS 3f
cw_rbot3 rbot3 VSS 3f

* convert to a rail-to-rail clock
XMCPA cva ring3n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same load on both ring halves
XMCNA cva ring3n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same load on both ring halves
XMCPB cvm cva cvs VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches MCPC into the shared node
XMCNB cvm cva VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches MCNC into the shared node
XMCS cvs PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens in power-down, where both ring halves park high and MCPB would fight MCNC
XMCPC cvm ring3p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same load on both ring halves
XMCNC cvm ring3p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same load on both ring halves
XMCP3 CKV cvm VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 15 fF at 1.5 GHz
XMCN3 CKV cvm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 15 fF at 1.5 GHz
cw_cva cva VSS 1f
cw_cvm cvm VSS 2f

* invert the segment bits
XMI4P band4b BAND4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, input from 1 kOhm
XMI4N band4b BAND4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, input from 1 kOhm
XMI5P band5b BAND5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, input from 1 kOhm
XMI5N band5b BAND5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, input from 1 kOhm

* decode the top segment
XMC45PA c45x band4b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NOR pull-up, two in series
XMC45PB both45 band5b c45x VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NOR pull-up, two in series
XMC45NA both45 band4b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMC45NB both45 band5b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMC45IP both45b both45 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMC45IN both45b both45 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* pass the fine bits to the extra units of the upper segments
XMTA0N sela0 BAND4 BAND0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate
XMTA0P sela0 band4b BAND0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate
XMTA0D sela0 band4b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the gate low when the segment is off
XMTA1N sela1 BAND4 BAND1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate
XMTA1P sela1 band4b BAND1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate
XMTA1D sela1 band4b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the gate low when the segment is off
XMTA2N sela2 BAND4 BAND2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate
XMTA2P sela2 band4b BAND2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate
XMTA2D sela2 band4b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the gate low when the segment is off
XMTA3N sela3 BAND4 BAND3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate
XMTA3P sela3 band4b BAND3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate
XMTA3D sela3 band4b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the gate low when the segment is off
XMTB0N selb0 BAND5 BAND0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate
XMTB0P selb0 band5b BAND0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate
XMTB0D selb0 band5b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the gate low when the segment is off
XMTB1N selb1 BAND5 BAND1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate
XMTB1P selb1 band5b BAND1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate
XMTB1D selb1 band5b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the gate low when the segment is off
XMTB2N selb2 BAND5 BAND2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate
XMTB2P selb2 band5b BAND2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate
XMTB2D selb2 band5b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the gate low when the segment is off
XMTB3N selb3 BAND5 BAND3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate
XMTB3P selb3 band5b BAND3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate
XMTB3D selb3 band5b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the gate low when the segment is off
XMTD0N seld0 both45 BAND0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate
XMTD0P seld0 both45b BAND0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate
XMTD0D seld0 both45b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the gate low when the segment is off
XMTD1N seld1 both45 BAND1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate
XMTD1P seld1 both45b BAND1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate
XMTD1D seld1 both45b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the gate low when the segment is off
XMTD2N seld2 both45 BAND2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate
XMTD2P seld2 both45b BAND2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate
XMTD2D seld2 both45b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the gate low when the segment is off
XMTD3N seld3 both45 BAND3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate
XMTD3P seld3 both45b BAND3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate
XMTD3D seld3 both45b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the gate low when the segment is off

* bank on stage 1
XCF0_ring1p ring1p f0_ring1p sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=1 $ 1 unit
XMSF0_ring1p f0_ring1p BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XCF1_ring1p ring1p f1_ring1p sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=2 $ 2 units
XMSF1_ring1p f1_ring1p BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XCF2_ring1p ring1p f2_ring1p sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=4 $ 4 units
XMSF2_ring1p f2_ring1p BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XCF3_ring1p ring1p f3_ring1p sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=8 $ 8 units
XMSF3_ring1p f3_ring1p BAND3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ switch
XCD0_ring1p ring1p d0_ring1p sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=1 $ 1 unit
XMSD0_ring1p d0_ring1p seld0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XCD1_ring1p ring1p d1_ring1p sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=2 $ 2 units
XMSD1_ring1p d1_ring1p seld1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XCD2_ring1p ring1p d2_ring1p sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=4 $ 4 units
XMSD2_ring1p d2_ring1p seld2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XCD3_ring1p ring1p d3_ring1p sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=8 $ 8 units
XMSD3_ring1p d3_ring1p seld3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ switch
XCW4_ring1p ring1p w4_ring1p sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=16 $ 16 units
XMSW4_ring1p w4_ring1p BAND4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ switch
XCW5_ring1p ring1p w5_ring1p sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=32 $ 32 units
XMSW5_ring1p w5_ring1p BAND5 VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ switch
cw_ring1p ring1p VSS 6e-15
XCF0_ring1n ring1n f0_ring1n sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=1 $ 1 unit
XMSF0_ring1n f0_ring1n BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XCF1_ring1n ring1n f1_ring1n sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=2 $ 2 units
XMSF1_ring1n f1_ring1n BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XCF2_ring1n ring1n f2_ring1n sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=4 $ 4 units
XMSF2_ring1n f2_ring1n BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XCF3_ring1n ring1n f3_ring1n sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=8 $ 8 units
XMSF3_ring1n f3_ring1n BAND3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ switch
XCD0_ring1n ring1n d0_ring1n sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=1 $ 1 unit
XMSD0_ring1n d0_ring1n seld0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XCD1_ring1n ring1n d1_ring1n sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=2 $ 2 units
XMSD1_ring1n d1_ring1n seld1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XCD2_ring1n ring1n d2_ring1n sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=4 $ 4 units
XMSD2_ring1n d2_ring1n seld2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XCD3_ring1n ring1n d3_ring1n sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=8 $ 8 units
XMSD3_ring1n d3_ring1n seld3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ switch
XCW4_ring1n ring1n w4_ring1n sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=16 $ 16 units
XMSW4_ring1n w4_ring1n BAND4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ switch
XCW5_ring1n ring1n w5_ring1n sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=32 $ 32 units
XMSW5_ring1n w5_ring1n BAND5 VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ switch
cw_ring1n ring1n VSS 6e-15

* bank on stage 2
XCG0_ring2p ring2p g0_ring2p sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=1 $ 1 unit
XMSG0_ring2p g0_ring2p BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XCG1_ring2p ring2p g1_ring2p sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=2 $ 2 units
XMSG1_ring2p g1_ring2p BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XCG2_ring2p ring2p g2_ring2p sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=4 $ 4 units
XMSG2_ring2p g2_ring2p BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XCG3_ring2p ring2p g3_ring2p sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=8 $ 8 units
XMSG3_ring2p g3_ring2p BAND3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ switch
XCA0_ring2p ring2p a0_ring2p sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=1 $ 1 unit
XMSA0_ring2p a0_ring2p sela0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XCA1_ring2p ring2p a1_ring2p sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=2 $ 2 units
XMSA1_ring2p a1_ring2p sela1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XCA2_ring2p ring2p a2_ring2p sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=4 $ 4 units
XMSA2_ring2p a2_ring2p sela2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XCA3_ring2p ring2p a3_ring2p sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=8 $ 8 units
XMSA3_ring2p a3_ring2p sela3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ switch
XCW4_ring2p ring2p w4_ring2p sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=15 $ 15 units
XMSW4_ring2p w4_ring2p BAND4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ switch
XCW5_ring2p ring2p w5_ring2p sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=47 $ 47 units
XMSW5_ring2p w5_ring2p BAND5 VSS VSS sky130_fd_pr__nfet_01v8 w=4.7 l=0.15 ad=1.363 as=1.363 pd=9.98 ps=9.98 $ switch
cw_ring2p ring2p VSS 6e-15
XCG0_ring2n ring2n g0_ring2n sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=1 $ 1 unit
XMSG0_ring2n g0_ring2n BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XCG1_ring2n ring2n g1_ring2n sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=2 $ 2 units
XMSG1_ring2n g1_ring2n BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XCG2_ring2n ring2n g2_ring2n sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=4 $ 4 units
XMSG2_ring2n g2_ring2n BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XCG3_ring2n ring2n g3_ring2n sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=8 $ 8 units
XMSG3_ring2n g3_ring2n BAND3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ switch
XCA0_ring2n ring2n a0_ring2n sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=1 $ 1 unit
XMSA0_ring2n a0_ring2n sela0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XCA1_ring2n ring2n a1_ring2n sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=2 $ 2 units
XMSA1_ring2n a1_ring2n sela1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XCA2_ring2n ring2n a2_ring2n sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=4 $ 4 units
XMSA2_ring2n a2_ring2n sela2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XCA3_ring2n ring2n a3_ring2n sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=8 $ 8 units
XMSA3_ring2n a3_ring2n sela3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ switch
XCW4_ring2n ring2n w4_ring2n sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=15 $ 15 units
XMSW4_ring2n w4_ring2n BAND4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ switch
XCW5_ring2n ring2n w5_ring2n sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=47 $ 47 units
XMSW5_ring2n w5_ring2n BAND5 VSS VSS sky130_fd_pr__nfet_01v8 w=4.7 l=0.15 ad=1.363 as=1.363 pd=9.98 ps=9.98 $ switch
cw_ring2n ring2n VSS 6e-15

* bank on stage 3
XCB0_ring3p ring3p b0_ring3p sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=2 $ 2 units
XMSB0_ring3p b0_ring3p selb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XCB1_ring3p ring3p b1_ring3p sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=4 $ 4 units
XMSB1_ring3p b1_ring3p selb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XCB2_ring3p ring3p b2_ring3p sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=8 $ 8 units
XMSB2_ring3p b2_ring3p selb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ switch
XCB3_ring3p ring3p b3_ring3p sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=16 $ 16 units
XMSB3_ring3p b3_ring3p selb3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ switch
XCW45_ring3p ring3p w45_ring3p sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=31 $ 31 units
XMSW45_ring3p w45_ring3p both45 VSS VSS sky130_fd_pr__nfet_01v8 w=3.1 l=0.15 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ switch
cw_ring3p ring3p VSS 6e-15
XCB0_ring3n ring3n b0_ring3n sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=2 $ 2 units
XMSB0_ring3n b0_ring3n selb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XCB1_ring3n ring3n b1_ring3n sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=4 $ 4 units
XMSB1_ring3n b1_ring3n selb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XCB2_ring3n ring3n b2_ring3n sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=8 $ 8 units
XMSB2_ring3n b2_ring3n selb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ switch
XCB3_ring3n ring3n b3_ring3n sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=16 $ 16 units
XMSB3_ring3n b3_ring3n selb3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ switch
XCW45_ring3n ring3n w45_ring3n sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=31 $ 31 units
XMSW45_ring3n w45_ring3n both45 VSS VSS sky130_fd_pr__nfet_01v8 w=3.1 l=0.15 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ switch
cw_ring3n ring3n VSS 6e-15

.ends rcc_vco

* Phase-frequency detector
.subckt rcc_pfd REF FB LOOP_EN UP UPB DN DNB UP_MON DN_MON VDD VSS

* reference input
XMPRI1 rcb REF VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ threshold near VDD/2, about 3 fF on the pad
XMNRI1 rcb REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ balanced with the PMOS
XMPRI2 rc rcb VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ sharp clock for the flop
XMNRI2 rc rcb VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ balanced with the PMOS

* reference flop
* The flop is dynamic. rx arms while REF is low and ry falls on the rising
* edge, and ry is then held only by its own capacitance until the reset.
XMPRXA rx1 RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ arming is not timing critical
XMPRXB rx rc rx1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ arming, clock next to the node
XMNRX rx RST VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ disarm inside the reset loop, kept fast
XMPRY ry rx VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ clears ry inside the reset loop
XMNRYA ry rc ry1 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ set edge, clock on top so ry1 stays low
XMNRYB ry1 rx VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ set edge, equal to the clock device

* reference outputs
* UPB has one gate more than UP, so the UP driver sees ry through XRRD,
* which stands in for that gate delay. Both drivers pull down harder than
* they pull up, so UP and UPB cross low and the PMOS switches make before
* they break.
XMPRQ rq ry VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast, its delay sets the UP to UPB skew
XMNRQ rq ry VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ balanced with the PMOS
XRRD ry ryd VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1 $ about 6 kOhm, matches the rq gate delay
XMPRO UP ryd VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak pull-up, UP and UPB cross low
XMNRO UP ryd VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ strong pull-down, UP and UPB cross low
XMPROB UPB rq VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the UP driver, matched slopes
XMNROB UPB rq VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the UP driver, matched slopes
XMPRM UP_MON ry VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 10 fF logic load, edges under 100 ps
XMNRM UP_MON ry VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width

* feedback input
XMPFI1 fcb FB VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ mirror of the reference input
XMNFI1 fcb FB VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ mirror of the reference input
XMPFI2 fc fcb VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ mirror of the reference input
XMNFI2 fc fcb VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ mirror of the reference input

* feedback flop
XMPFXA fx1 RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of the reference flop
XMPFXB fx fc fx1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of the reference flop
XMNFX fx RST VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ mirror of the reference flop
XMPFY fy fx VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ mirror of the reference flop
XMNFYA fy fc fy1 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ mirror of the reference flop
XMNFYB fy1 fx VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ mirror of the reference flop

* feedback outputs
* The DN drivers are skewed the other way, so DN and DNB cross high for the
* NMOS switches.
XMPFQ fq fy VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mirror of the reference outputs
XMNFQ fq fy VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ mirror of the reference outputs
XRFD fy fyd VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1 $ mirror of XRRD
XMPFO DN fyd VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong pull-up, DN and DNB cross high
XMNFO DN fyd VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak pull-down, DN and DNB cross high
XMPFOB DNB fq VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the DN driver, matched slopes
XMNFOB DNB fq VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the DN driver, matched slopes
XMPFM DN_MON fy VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 10 fF logic load
XMNFM DN_MON fy VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width

* reset delay
* Most of the delay is the poly resistor into a gate capacitor. The
* resistor's negative temperature coefficient offsets part of the gate delay
* spread, so keep the gates around it fast. Keep the rdl net short in layout.
XMPAA ra rq VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ release edge, not critical
XMPAB ra fq VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ release edge, not critical
XMNAA ra rq ra1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on-resistance well under the poly resistor
XMNAB ra1 fq VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on-resistance well under the poly resistor
XRD ra rdl VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1.9 $ about 11 kOhm, sets the reset pulse near 325 ps
XMC VSS rdl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 fF gate capacitor, inverted over the whole delay

* reset driver, held on while LOOP_EN is low
XMPDA RST rdl VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for a quick RST rise from the slow rdl edge
XMPDB RST LOOP_EN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMPDA
XMNDA RST rdl rst1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ release edge, not critical
XMNDB rst1 LOOP_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ release edge, not critical

* wiring
cw_rdl rdl VSS 1f
cw_rst RST VSS 2f
cw_ry ry VSS 1f
cw_fy fy VSS 1f
.ends

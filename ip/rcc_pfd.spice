* Phase-frequency detector
.subckt rcc_pfd REF DIVCLK LOOP_EN UP UPB DN DNB LD_NEAR LD_FAR VDD VSS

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
XRRD ry ryd VSS sky130_fd_pr__res_high_po w=0.35 l=5.5 $ about 6 kOhm, matches the rq gate delay
XMPRO UP ryd VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak pull-up, UP and UPB cross low
XMNRO UP ryd VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ strong pull-down, UP and UPB cross low
XMPROB UPB rq VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the UP driver, matched slopes
XMNROB UPB rq VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the UP driver, matched slopes

* feedback input
XMPFI1 fcb DIVCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ mirror of the reference input
XMNFI1 fcb DIVCLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ mirror of the reference input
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
XRFD fy fyd VSS sky130_fd_pr__res_high_po w=0.35 l=5.5 $ mirror of XRRD
XMPFO DN fyd VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong pull-up, DN and DNB cross high
XMNFO DN fyd VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak pull-down, DN and DNB cross high
XMPFOB DNB fq VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the DN driver, matched slopes
XMNFOB DNB fq VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the DN driver, matched slopes

* reset delay
* Most of the delay is the poly resistor into the gate capacitance of rdl.
* The NAND on rdl trips near VDD/2, which leaves the pulse between the
* spread of the resistor and that of the gates. Keep the rdl net short in
* layout.
XMPAA ra rq VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ release edge, not critical
XMPAB ra fq VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ release edge, not critical
XMNAA ra rq ra1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on-resistance well under the poly resistor
XMNAB ra1 fq VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on-resistance well under the poly resistor
XRD ra rdl VSS sky130_fd_pr__res_high_po w=0.35 l=7.8 $ about 8.2 kOhm, sets the reset pulse near 320 ps
XMC VSS rdl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 fF gate capacitor, inverted over the whole delay

* reset driver, held on while LOOP_EN is low
XMPDA RST rdl VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ with the NMOS pair, trip near VDD/2
XMPDB RST LOOP_EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XMPDA
XMNDA rst1 rdl VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ at the bottom, so its source sits at VSS
XMNDB RST LOOP_EN rst1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XMNDA

* pulse detect, high while UP or DN is high or LOOP_EN is low
XMPPA pe ry VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on ry
XMPPB pe fy VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on fy
XMPPC pe LOOP_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMNPA pe ry pe1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of three, end of pulse within 50 ps
XMNPB pe1 fy pe2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of three
XMNPC pe2 LOOP_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of three
XMPPD pd pe VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced inverter
XMNPD pd pe VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ balanced inverter

* near integrator
* xn discharges through XRN while a pulse lasts and holds until REF falls,
* when the flop has taken it. The reset waits for rc, one gate after the
* flop clock, and is slow, so xn cannot move before the flop has sampled.
XMNNS xnd pe VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on-resistance well under XRN
XRN xn xnd VSS sky130_fd_pr__res_high_po w=0.35 l=20.5 $ about 20 kOhm, near threshold at 1 ns
XMCN VSS xn VSS VSS sky130_fd_pr__pfet_01v8 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 40 fF, n-well at VSS keeps it in accumulation
XMPNA xn1 pe VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow reset, long channel
XMPNB xn rc xn1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on rc

* far integrator
* xf charges through XRF while a pulse lasts. Its reset may start with the
* flop clock, because a falling input cannot change a TSPC flop whose clock
* is high.
XMPFS xfs pd VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on-resistance well under XRF
XRF xfs xf VSS sky130_fd_pr__res_high_po w=0.35 l=71.5 $ about 67 kOhm, far threshold at 4 ns
XMCF VSS xf VSS VSS sky130_fd_pr__pfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 fF, n-well at VSS keeps it in accumulation
XMNFA xf pd xf1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow reset, long channel
XMNFB xf1 rcb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on rcb

* near flag, TSPC flop on the falling edge of REF
XMPN1A nn1a xn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, trip near an NMOS threshold
XMPN1B nn1 rcb nn1a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clock device
XMNN1 nn1 xn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong, trip near an NMOS threshold
XMPN2 nn2 rcb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMNN2A nn2 nn1 nn2a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMNN2B nn2a rcb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMPN3 nqb nn2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMNN3A nqb rcb nn3a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMNN3B nn3a nn2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMPNO LD_NEAR nqb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 10 fF logic load
XMNNO LD_NEAR nqb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* far flag, TSPC flop on the falling edge of REF
XMPF1A nf1a xf VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong, trip near VDD less a PMOS threshold
XMPF1B nf1 rcb nf1a VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong, in series with XMPF1A
XMNF1 nf1 xf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, trip near VDD less a PMOS threshold
XMPF2 nf2 rcb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMNF2A nf2 nf1 nf2a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMNF2B nf2a rcb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMPF3 nfqb nf2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMNF3A nfqb rcb nf3a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMNF3B nf3a nf2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMPLO LD_FAR nfqb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 10 fF logic load
XMNLO LD_FAR nfqb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* clock load balance
* The flag flops and the far reset load rcb by about 2.1 um of PMOS and 2.1 um
* of NMOS gate. The same gate area on fcb keeps the two input paths equal,
* so the flags add no static phase offset.
XMPBL VDD fcb VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.98 ps=4.98 $ PMOS gate area of the rcb loads
XMNBL VSS fcb VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.98 ps=4.98 $ NMOS gate area of the rcb loads

* wiring
cw_rdl rdl VSS 1f
cw_rst RST VSS 2f
cw_ry ry VSS 1f
cw_fy fy VSS 1f
cw_rcb rcb VSS 1f
cw_fcb fcb VSS 1f
cw_pe pe VSS 1f
cw_xn xn VSS 1f
cw_xf xf VSS 1f
.ends

* Scaled loop filter

.subckt rcc_filter VCP VI VP VPREF VIPRE VCPPRE PRESET VDD VSS

* Place the scaling capacitors
* C1 and C2 are arrays of the Cb unit, so C1/Cb stays at 44 when the MIM edge moves with the corner.
XC1 VCP VSS sky130_fd_pr__cap_mim_m3_1 w=3.22 l=3.22 m=44 mult=44 $ 44 units, 1.0 pF
XCB VI VCP sky130_fd_pr__cap_mim_m3_1 w=3.22 l=3.22 $ one unit, 22.7 fF, bottom plate on VCP where its parasitic is harmless
XC2 VI VSS sky130_fd_pr__cap_mim_m3_1 w=3.22 l=3.22 m=44 mult=44 $ 44 units, 1.0 pF

* Build the proportional path
XR VP VPREF VSS sky130_fd_pr__res_high_po w=1.41 l=146.42 $ 104 squares and one head make 34 kOhm at 27 C
XCP VP VSS sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7 $ 0.33 pF puts the ripple pole at 14 MHz

* Buffer preset
XMPB1 presetb PRESET VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small load on the 1 kOhm input
XMNB1 presetb PRESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMPB2 preseton presetb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives about 5 um of switch gate
XMNB2 preseton presetb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* Preset pump node
XMNCP VCP preseton VCPPRE VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold settles C1 in about 50 ns at the slow corner
XMPCP VCP presetb VCPPRE VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its junction leakage offsets the nfet's

* Preset proportional node
XMNVP VP preseton VPREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kOhm across R is enough
XMPVP VP presetb VPREF VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the nfet

* Preset control node through a T-switch
* The middle node is held at VPREF while open. VPREF equals VIPRE, so the pair on VI sees at most the
* 0.4 V of the control window, and the shunt may close before the series switches open.
XMNVI VI preseton vimid VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ low threshold for mid-rail settling, small junction on VI
XMPVI VI presetb vimid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ standard threshold so its junction leakage cancels the nfet's
XMNVM vimid preseton VIPRE VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off VI, wide for settling
XMPVM vimid presetb VIPRE VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off VI, minimum length of the lvt pfet
XMNSH vimid presetb VPREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds a quiet node only
XMPSH vimid preseton VPREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds a quiet node only

* Add wire loads
cw_vcp VCP VSS 3f
cw_vi VI VSS 3f
cw_vp VP VSS 2f
cw_vimid vimid VSS 1f

.ends rcc_filter

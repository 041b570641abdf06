* Two-plate bank and a start-up capacitor for the plate parser
.subckt rcc_other A B
XC0 A b0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
.ends
.subckt rcc_vco VI VP VPREF PD BAND5 BAND4 BAND3 BAND2 BAND1 BAND0 CKV VDD VSS
XCF0_ring1p ring1p F0_Ring1p sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=1
XMSF0_ring1p f0_ring1p BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCW5_ring1n ring1n
+ w5_ring1n sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 m=32
XCS st pdb sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMCREF VSS pref VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=12
.ends rcc_vco

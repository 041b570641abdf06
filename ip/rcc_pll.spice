* raisecapclock PLL top level
.subckt rcc_pll REF CLKOUT DIVCLK BAND5 BAND4 BAND3 BAND2 BAND1 BAND0 NHALF2 NHALF1 NHALF0
+ IPC3 IPC2 IPC1 IPC0 IIC3 IIC2 IIC1 IIC0 TRIM3 TRIM2 TRIM1 TRIM0 LOOP_EN PRESET DIV_RUN
+ DC_EN DC_FUP DC_FDN DC_FINE OUTSEL1 OUTSEL0 SEL_REF OUT_EN PD CMP_HI CMP_LO LD_NEAR LD_FAR REF_SELD VDD VSS

* bias and references
xbias PD IB_CPP IB_CPI IB_DC VPREF VL VH VIPRE VCPPRE VDD VSS rcc_bias

* phase detector and pumps
xpfd REF DIVCLK LOOP_EN UP UPB DN DNB LD_NEAR LD_FAR VDD VSS rcc_pfd
xcpp UP UPB DN DNB IPC3 IPC2 IPC1 IPC0 IB_CPP VP VDD VSS rcc_cp_prop
xcpi UP UPB DN DNB IIC3 IIC2 IIC1 IIC0 IB_CPI VCP VDD VSS rcc_cp_int

* scaled filter and its DC control
xfilter VCP VI VP VPREF VIPRE VCPPRE PRESET VDD VSS rcc_filter
xdcctl VCP VI REF VL VH DC_EN DC_FUP DC_FDN DC_FINE TRIM3 TRIM2 TRIM1 TRIM0 IB_DC CMP_HI CMP_LO VDD VSS rcc_dcctl

* oscillator and feedback divider
xvco VI VP VPREF PD BAND5 BAND4 BAND3 BAND2 BAND1 BAND0 CKV VDD VSS rcc_vco
xdiv2 CKV DIV_RUN CK2 RUN_CK VDD VSS rcc_div2
xcount CK2 RUN_CK NHALF2 NHALF1 NHALF0 DIVCLK VDD VSS rcc_count

* output
xoutbuf CKV REF OUTSEL1 OUTSEL0 SEL_REF OUT_EN CLKOUT REF_SELD VDD VSS rcc_outbuf

* estimated wiring between blocks
cw_ckv CKV VSS 4f
cw_up UP VSS 2f
cw_upb UPB VSS 2f
cw_dn DN VSS 2f
cw_dnb DNB VSS 2f
cw_divclk DIVCLK VSS 3f
cw_run_ck RUN_CK VSS 2f
cw_vcp VCP VSS 2f
cw_vp VP VSS 2f
.ends

# Analog blocks

Every block is one SPICE subcircuit in ip/, named as the file. The top level, ip/rcc_pll.spice, only connects them. Supplies come last in every port list. Digital inputs swing from VSS to VDD and are driven by the control logic through its output stage, so each can be taken as a 1 kΩ source with 100 ps edges. Bus bits are listed most significant first.

## Levels and currents

| Net | Value at 1.8 V | Source | Use |
|---|---|---|---|
| VPREF | 0.9 V (VDD/2), buffered | rcc_bias | rest level of Vp, far end of R, oscillator reference |
| VL, VH | 0.55 V and 1.15 V (0.306 and 0.639 of VDD) | rcc_bias | DC-control comparator thresholds |
| VIPRE | 0.9 V (VDD/2) | rcc_bias | preset level of Vi, mid-window |
| VCPPRE | 0.85 V (0.472 of VDD) | rcc_bias | preset level of Vcp, between VL and VH |
| IB_CPP, IB_CPI, IB_DC | 10 µA each, sourced by rcc_bias | rcc_bias | reference currents, sunk by a diode-connected NMOS in the pump or DC-control block |

## Ports

| Block | Ports in order |
|---|---|
| rcc_pfd | REF FB LOOP_EN UP UPB DN DNB UP_MON DN_MON VDD VSS |
| rcc_cp_prop | UP UPB DN DNB IPC3 IPC2 IPC1 IPC0 IBIAS OUT VDD VSS |
| rcc_cp_int | UP UPB DN DNB IIC3 IIC2 IIC1 IIC0 IBIAS OUT VDD VSS |
| rcc_filter | VCP VI VP VPREF VIPRE VCPPRE PRESET VDD VSS |
| rcc_dcctl | VCP VI REF VL VH DC_EN DC_FUP DC_FDN DC_FINE TRIM3 TRIM2 TRIM1 TRIM0 IBIAS CMP_HI CMP_LO VDD VSS |
| rcc_vco | VI VP VPREF BAND5 BAND4 BAND3 BAND2 BAND1 BAND0 CKV VDD VSS |
| rcc_div2 | CKV DIV_RUN CK2 RUN_CK VDD VSS |
| rcc_count | CK2 RUN_CK NHALF2 NHALF1 NHALF0 DIVCLK VDD VSS |
| rcc_outbuf | CKV REF OUTSEL1 OUTSEL0 SEL_REF OUT_EN CLKOUT REF_SELD VDD VSS |
| rcc_bias | PD IB_CPP IB_CPI IB_DC VPREF VL VH VIPRE VCPPRE VDD VSS |

## Function

| Block | Function |
|---|---|
| rcc_pfd | UP rises on REF, DN on FB, both clear through a reset delay of 250 to 400 ps once both are high. UPB and DNB are the complements for the pump switches. LOOP_EN low holds both flops in reset. UP_MON and DN_MON are buffered copies for the logic. |
| rcc_cp_prop | Current-steering pump into Vp. The current is IPC × 37/8 µA (37 µA at IPC = 8), sourced while UP and sunk while DN. The off branch goes to a dummy node held at OUT by a replica buffer. |
| rcc_cp_int | The same pump into Vcp, IIC × 33/8 µA (33 µA at IIC = 8). |
| rcc_filter | C1 = 1.0 pF from VCP to VSS, Cb = C1/44 from VCP to VI, C2 = 1.0 pF from VI to VSS, R = 34 kΩ from VP to VPREF, Cp = 0.33 pF from VP to VSS. PRESET high ties VI to VIPRE through a T-switch, VCP to VCPPRE and VP to VPREF. |
| rcc_dcctl | Comparators on VCP at VL and VH, latched at each rising edge of REF. While a latched output is high and DC_EN is high, or while DC_FDN or DC_FUP is high, a recentring current Irc = 15 µA moves VCP back toward mid-range for that reference period, and Icomp = Irc/45 × (1 + (TRIM − 8)/32) flows into VI in the sense that holds VI still. DC_FINE divides both by 16. CMP_HI and CMP_LO are the latched comparator outputs. |
| rcc_vco | Three-stage differential current-starved ring. The ring current is set by VI (gain near 300 MHz/V at 800 MHz), VP (near 100 MHz/V) and a fixed part referred to VPREF. BAND selects one of 64 bands of a switched MIM bank, steps at most 4%, BAND = 0 the fastest. CKV is the rail-to-rail output. |
| rcc_div2 | TSPC divide by 2 of CKV into CK2. DIV_RUN is sampled on each rising edge of CKV, and RUN_CK is the sample. While RUN_CK is low, CK2 is held low with the ring running, and the first rising edge of CKV after RUN_CK rises raises CK2. |
| rcc_count | Divides CK2 by NHALF (4 to 7, and 8 for code 000). DIVCLK rises once each cycle of the division and feeds the PFD and the logic. While RUN_CK is low, the counter is held in the state of its DIVCLK edge and DIVCLK is high, so the first rising edge of DIVCLK comes N − 1 ring periods after the CKV edge that sampled DIV_RUN high. |
| rcc_outbuf | CLKOUT is CKV divided by 1, 2 or 4 (OUTSEL = 00, 01, 10) or REF, gated by OUT_EN, into 200 fF. SEL_REF asks for REF. Each source has an enable that is retimed by two flops on its own clock and changes only while that clock is low, and neither enable rises before the other has fallen. REF_SELD rises once REF is enabled and falls once the ring is enabled. If the ring enable is still high one REF period after SEL_REF rises, an escape clears it. |
| rcc_bias | Constant-gm core with start-up, reference currents and the levels above. PD high turns it off. |

## Divider start and output select timing

The figures below come from schematic runs of the block decks in bench/blocks/ (bench/run_block.sh DECK CORNER), with every clock and control fed through 1 kΩ with 100 ps edges. REF edges are counted from the edge on which the logic changes the control, which is edge 0.

### Starting the dividers

You raise DIV_RUN on the same REF edge as LOOP_EN. The dividers sample it on the ring clock, and the first rising edge of DIVCLK then lands near REF edge 1. The window below assumes that DIV_RUN crosses mid-supply 0.5 ns after REF does, and every extra 0.1 ns of delay in the logic moves the whole window 0.1 ns later. The ring runs at exactly N × 50 MHz in the deck, so the frequency residual of the band search (up to 2.8%, about ±0.56 ns over one period) comes on top.

| Corner | N = 8 earliest, ps | N = 8 latest, ps | N = 16 earliest, ps | N = 16 latest, ps |
|---|---|---|---|---|
| tt | -1432 | +1063 | -179 | +1068 |
| slow | -1264 | +1231 | -13 | +1235 |
| fast | -1549 | +946 | -299 | +949 |

The required window for N = 8 is ±1.25 ns, so the earliest edge misses it by 14 ps at slow, 182 ps at tt and 299 ps at fast (div_start.sp). The next period was exactly N ring periods in every run.

While DIV_RUN is low, DIVCLK is held high. Lowering DIV_RUN can leave one short pulse on DIVCLK within a ring period, so you must lower LOOP_EN no later than DIV_RUN and ignore DIVCLK while DIV_RUN is low.

### Moving CLKOUT between the ring and REF

You raise SEL_REF to ask for REF and lower it to go back to the ring. REF_SELD rises once CLKOUT runs from REF and falls once it runs from the ring.

| Change | REF_SELD changes after edge 0 | You read it at |
|---|---|---|
| to REF, ring running | 30.4 to 30.7 ns | edge 2 |
| to REF, ring stopped (escape) | 50.4 to 50.7 ns | edge 3 |
| back to the ring, 800 MHz at /1 | 31.5 to 31.9 ns | edge 2 |
| back to the ring, 400 MHz at /4 | 42.0 to 42.4 ns | edge 3 |

The ranges cover tt, slow and fast, and the escape also covers the four crossings (outbuf_select.sp, outbuf_escape.sp). In both directions, and after the escape with the ring stopped high or low, the shortest high and low times at CLKOUT are those of the steady clock before the change, so the select adds no short pulse. The /1 path itself is not 50% duty (lowest low time 486 ps at 800 MHz at slow). Change OUTSEL only while REF_SELD is high. OUTSEL may change up to the REF edge that lowers SEL_REF, because the ring enable cannot rise until the REF enable has fallen half a REF period later and the multiplexer settles in under 1 ns. Assert PD only once REF_SELD is high.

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
| rcc_div2 | CKIN CKOUT VDD VSS |
| rcc_count | CKIN NHALF2 NHALF1 NHALF0 DIVOUT VDD VSS |
| rcc_outbuf | CKIN REF OUTSEL1 OUTSEL0 BYPASS OUT_EN CLKOUT VDD VSS |
| rcc_bias | PD IB_CPP IB_CPI IB_DC VPREF VL VH VIPRE VCPPRE VDD VSS |

## Function

| Block | Function |
|---|---|
| rcc_pfd | UP rises on REF, DN on FB, both clear through a reset delay of 250 to 400 ps once both are high. UPB and DNB are the complements for the pump switches. LOOP_EN low holds both flops in reset. UP_MON and DN_MON are buffered copies for the logic. |
| rcc_cp_prop | Current-steering pump into Vp. The current is IPC × 37/8 µA (37 µA at IPC = 8), sourced while UP and sunk while DN. The off branch goes to a dummy node held at OUT by a replica buffer. |
| rcc_cp_int | The same pump into Vcp, IIC × 33/8 µA (33 µA at IIC = 8). |
| rcc_filter | C1 = 1.0 pF from VCP to VSS, Cb = C1/44 from VCP to VI, C2 = 1.0 pF from VI to VSS, R = 34 kΩ at 27 °C from VP to VPREF (res_high_po, whose coefficient of +0.51e-3/K ngspice applies), Cp = 0.33 pF from VP to VSS. PRESET high ties VI to VIPRE through a T-switch, VCP to VCPPRE and VP to VPREF. |
| rcc_dcctl | Comparators on VCP at VL and VH, latched at each rising edge of REF. While a latched output is high and DC_EN is high, or while DC_FDN or DC_FUP is high, a recentring current Irc = 15 µA moves VCP back toward mid-range for that reference period, and Icomp = Irc/45 × (1 + (TRIM − 8)/32) flows into VI in the sense that holds VI still. DC_FINE divides both by 16. CMP_HI and CMP_LO are the latched comparator outputs. |
| rcc_vco | Three-stage differential current-starved ring. The ring current is set by VI (gain near 300 MHz/V at 800 MHz), VP (near 100 MHz/V) and a fixed part referred to VPREF. BAND selects one of 64 bands of a switched MIM bank, steps at most 4%, BAND = 0 the fastest. CKV is the rail-to-rail output. |
| rcc_div2 | TSPC divide by 2. |
| rcc_count | Divides by NHALF (4 to 7, and 8 for code 000). DIVOUT rises once each cycle of the division and feeds the PFD and the logic. |
| rcc_outbuf | CLKOUT is CKIN divided by 1, 2 or 4 (OUTSEL = 00, 01, 10), or REF when BYPASS is high, gated by OUT_EN, into 200 fF. |
| rcc_bias | Constant-gm core with start-up, reference currents and the levels above. PD high turns it off. |

## Filter sign-off bench

bench/filter.sp measures the step that each DC-control event leaves on Vi, with the real loads on both filter nodes: rcc_bias, the integral pump on Vcp, the idle proportional pump on Vp, rcc_dcctl, and the oscillator's input devices on Vi and Vp (the input transistors of rcc_vco and their summing diode, because the whole ring would force a 30 ps step on every run). A short calibration run first measures the integral pump's slope on Vcp. For each of the 16 TRIM codes the bench then runs a down event and an up event from the preset. The integral pump pushes Vcp 60 mV past VH (or VL), ending 3.3 ns after a REF edge, and the step is the change of Vi from before the event to two REF periods after it. A run whose event moved Vcp by less than 0.2 V or more than 0.4 V prints no figure. bench/filter_post.py reads the results that the deck writes into its run folder and prints the figures below.

| Figure | Meaning |
|---|---|
| step_untrimmed_mv | larger of the down and up step magnitudes at TRIM = 8 |
| step_mv | the same at the code with the smallest worst step |
| trim_code | that code, for the logic bench's trim result |
| cap_ratio | charge from the integral pump over the move of Vi it causes, divided by the capacitance of bare copies of C1, C2 and Cb at the same corner, the smaller of the up and down pulses |
| ceff_pf | the effective capacitance in that ratio |

You can run it as a block deck too (`bench/run_block.sh bench/filter.sp tt`), then `python3 bench/filter_post.py build/blocks/filter/tt`. One run takes about 2 minutes at tt and 2.6 minutes at slow on one core. The 0.2 ns step moves the steps by less than 0.03 mV against 0.1 ns.

The sign-off runs below come from `signoff sim signoff/raisecapclock.toml filter --corner CORNER --samples 10`, schematic, with the DC control's full-swing latches. The sample columns give the worst of ten mismatch samples, and the nominal columns come from the run without mismatch.

| Corner | step_mv, worst sample | step_untrimmed_mv, worst sample | trim_code, samples | step_mv, nominal | step_untrimmed_mv, nominal | cap_ratio, nominal |
|---|---|---|---|---|---|---|
| tt | 0.471 | 0.965 | 4 to 8 | 0.239 | 0.632 | 23.63 |
| slow | 0.441 | 0.890 | 5 to 8 | 0.228 | 0.570 | 23.51 |
| fast | 0.542 | 1.198 | 4 to 8 | 0.356 | 0.837 | 23.78 |

Without mismatch at tt, each down event moves 297.6 fC out of Vcp and each up event 284.7 fC into it. Icomp carries 5.10 + 0.205 × TRIM fC into Vi on a down event and 5.12 + 0.209 × TRIM fC out of it on an up event (sign-off filter bench, tt, schematic).

With the loop idle, the blocks on the filter nodes (both pumps, the DC control with its events off, the filter and the oscillator's input devices) leak the currents below, positive when they raise the node (bench/blocks/filter_leak_idle.sp at tt, schematic, Vi at 0.9 V and Vcp at 0.85 V). The slow and fast corners give the same values within 0.05 pA.

| Temperature | Vi | Vcp |
|---|---|---|
| -40 °C | under 0.001 pA | under 0.001 pA |
| 27 °C | -0.0003 pA | -0.001 pA |
| 125 °C | -1.16 pA | -4.59 pA |

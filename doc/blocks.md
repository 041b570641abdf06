# Analog blocks

Every block is one SPICE subcircuit in ip/, named as the file. The top level, ip/rcc_pll.spice, only connects them. Supplies come last in every port list. Digital inputs swing from VSS to VDD and are driven by the control logic through its output stage, so each can be taken as a 1 kΩ source with 100 ps edges. Bus bits are listed most significant first.

## Levels and currents

| Net | Value at 1.8 V | Source | Use |
|---|---|---|---|
| VPREF | 0.9 V (VDD/2), buffered | rcc_bias | rest level of Vp, far end of R, oscillator reference |
| VL, VH | 0.55 V and 1.15 V (0.306 and 0.639 of VDD) | rcc_bias | DC-control comparator thresholds |
| VIPRE | 0.9 V (VDD/2) | rcc_bias | preset level of Vi, mid-window |
| VCPPRE | 0.85 V (0.472 of VDD) | rcc_bias | preset level of Vcp, between VL and VH |
| IB_CPP, IB_CPI, IB_DC | 10 µA each at tt, sourced by rcc_bias | rcc_bias | reference currents: IB_CPP and IB_CPI are VL over a res_high_po resistor of the loop resistor's width, so that Ip·R follows only VDD (7.9 µA at slow, 12.5 µA at fast), and IB_DC is a copy of the constant-gm current; each is sunk by a diode-connected NMOS in the pump or DC-control block. IB_DC biases the DC control's amplifiers and holds its recentring current while REF is stopped, and the switched-capacitor reference sets that current while REF runs |

## Ports

| Block | Ports in order |
|---|---|
| rcc_pfd | REF DIVCLK LOOP_EN UP UPB DN DNB LD_NEAR LD_FAR VDD VSS |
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
| rcc_pfd | UP rises on REF, DN on DIVCLK, both clear once both are high. UP falls 250 to 400 ps after that, and DN falls later because its drivers are skewed, so a DN pulse lasts longer than the reset pulse in the datasheet. UPB and DNB are the complements for the pump switches. LOOP_EN low holds both flops in reset. LD_NEAR and LD_FAR are the REF-latched lock flags described below. |
| rcc_cp_prop | Current-steering pump into Vp. The current is IPC × 37/8 µA (37 µA at IPC = 8), sourced while UP and sunk while DN. The off branch goes to a dummy node held at OUT by a replica buffer. |
| rcc_cp_int | The same pump into Vcp, IIC × 33/8 µA (33 µA at IIC = 8). |
| rcc_filter | C1 = 1.0 pF from VCP to VSS, Cb = C1/44 from VCP to VI, C2 = 1.0 pF from VI to VSS, R = 34 kΩ at 27 °C from VP to VPREF (res_high_po, whose coefficient of +0.51e-3/K ngspice applies), Cp = 0.33 pF from VP to VSS. PRESET high ties VI to VIPRE through a T-switch, VCP to VCPPRE and VP to VPREF. |
| rcc_dcctl | Comparators on VCP at VL and VH. Each preamplifier feeds a regenerative latch that is precharged while REF is low and decides at each rising edge of REF, and an SR latch holds the decision for the whole period. Each SR input is gated by the inverse of the other one, so the common rise of both latch outputs before they part leaves the last decision in place, and CMP_HI and CMP_LO are at a rail however slowly VCP reached its threshold, except where the latch decides late (doc/failures.md). While a latched output is high and DC_EN is high, or while DC_FDN or DC_FUP is high, a recentring current Irc moves VCP back toward mid-range for that reference period, and Icomp = Irc/45 × (1 + (TRIM − 8)/32) flows into VI in the sense that holds VI still. DC_FINE divides both by 16. It must not change on a REF edge that starts or ends a forced event, because the coarse legs would then share their charge with VCP and VI. Irc is (45/16) · Cs · VL · f_REF, where Cs is eight units of C1's MIM capacitor switched by REF between VL and VSS, so a coarse event moves VCP by about 0.535 × VL (15.9 µA at tt). It settles within about eight REF periods after REF starts, and the NMOS Icomp mirror of up events within about a microsecond. With REF stopped a copy of IBIAS holds it near its tt value, and in power-down it is zero. |
| rcc_vco | Three-stage differential current-starved ring. The ring current is set by VI (gain near 300 MHz/V at 800 MHz), VP (near 100 MHz/V) and a fixed part referred to VPREF. BAND selects one of 64 bands of a switched MIM bank, steps at most 4%, BAND = 0 the fastest. CKV is the rail-to-rail output. |
| rcc_div2 | TSPC divide by 2 of CKV into CK2. DIV_RUN is sampled on each rising edge of CKV, and RUN_CK is the sample. While RUN_CK is low, CK2 is held low, also with the ring stopped, and the first rising edge of CKV after RUN_CK rises raises CK2. |
| rcc_count | Divides CK2 by NHALF (4 to 7, and 8 for code 000). DIVCLK rises once each cycle of the division and feeds the PFD and the logic. While RUN_CK is low, the counter is held in the state of its DIVCLK edge and DIVCLK is high, so the first rising edge of DIVCLK comes N − 1 ring periods after the CKV edge that sampled DIV_RUN high. |
| rcc_outbuf | CLKOUT is CKV divided by 1, 2 or 4 (OUTSEL = 00, 01, 10) or REF, gated by OUT_EN, into 200 fF. SEL_REF asks for REF. Each source has an enable that is retimed by two flops on its own clock and changes only while that clock is low, and neither enable rises before the other has fallen. REF_SELD rises once REF is enabled and falls once the ring is enabled. If the ring enable is still high one REF period after SEL_REF rises, an escape clears it. |
| rcc_bias | Constant-gm core with start-up, the pump reference (an amplifier that holds VL across a resistor of the loop resistor's kind and width), reference currents and the levels above. PD high turns it off. |

## Divider start and output select timing

The figures below come from schematic runs of the block decks in bench/blocks/ (bench/run_block.sh DECK CORNER), with every clock and control fed through 1 kΩ with 100 ps edges. REF edges are counted from the edge on which the logic changes the control, which is edge 0.

### Starting the dividers

You raise DIV_RUN on the same REF edge as LOOP_EN. The dividers sample it on the ring clock, and the first rising edge of DIVCLK then lands near REF edge 1. The window below assumes that DIV_RUN crosses mid-supply 0.5 ns after REF does, and every extra 0.1 ns of delay in the logic moves the whole window 0.1 ns later. The ring runs at exactly N × 50 MHz in the deck, so the frequency residual of the band search (up to 2.8%, about ±0.56 ns over one period) comes on top.

| Corner | N = 8 earliest, ps | N = 8 latest, ps | N = 16 earliest, ps | N = 16 latest, ps |
|---|---|---|---|---|
| tt | -1431 | +1064 | -178 | +1070 |
| slow | -1262 | +1233 | -10 | +1237 |
| fast | -1548 | +947 | -297 | +950 |

The required window for N = 8 is ±1.25 ns, so the earliest edge misses it by 12 ps at slow, 181 ps at tt and 298 ps at fast (div_start.sp). The next period was exactly N ring periods in every run.

While DIV_RUN is low, DIVCLK is held high. Lowering DIV_RUN can leave one short pulse on DIVCLK within a ring period, so you must lower LOOP_EN no later than DIV_RUN and ignore DIVCLK while DIV_RUN is low.

### CLKOUT duty cycle and edges

At /1, CLKOUT follows CKV in phase. Its duty cycle is held by sizing, not by feedback. Every stage of the /1 path is sized for equal rise and fall delay, each divided clock passes a skewed inverter that cancels the TSPC's late rising edge, and the first inverter after the multiplexer (rck_n) sets the centre. If you change any stage of the path, resize that inverter last and rerun outbuf_modes.sp at tt, slow and fast and outbuf_escape.sp at ss, 1.71 V and -40 °C, where the cold PMOS pulls the /1 duty lowest. Note that nothing in the buffer corrects the duty cycle of CKV itself, so at /1 it reaches CLKOUT unchanged.

The table gives the schematic figures of outbuf_modes.sp, with CKV at 800 MHz from a 50% source. The high and low times are the shortest of 32 cycles (bench/pulses.py), and each duty cycle is the mean over the same window.

| Corner | /1 high, ps | /1 low, ps | /1 duty | /2 duty | /4 duty | Slowest 20 to 80% edge, ps | Supply at /1, µW | CKV input, fF |
|---|---|---|---|---|---|---|---|---|
| tt | 631.1 | 613.3 | 50.6% | 50.8% | 50.6% | 73 | 1069 | 2.48 |
| slow | 624.3 | 617.3 | 50.1% | 52.1% | 51.1% | 86 | 985 | 2.50 |
| fast | 647.6 | 598.6 | 51.8% | 50.3% | 50.3% | 60 | 1160 | 2.49 |

At the crossings (outbuf_escape.sp, schematic) the /1 high and low times are 598.5 and 645.4 ps (48.1%) at ss, 1.71 V and -40 °C, and 631.1 and 612.6 ps (50.7%) at ff, 1.71 V and 125 °C. The other two crossings give the slow and fast figures, because the buffer contains no kit resistor or capacitor. Every divide passes at 1.1 GHz at tt, slow and fast (outbuf_speed.sp). Against the unbalanced path, the load on CKV is 0.2%, 0.9% and 0.1% higher at tt, slow and fast (2.47, 2.48 and 2.49 fF before), and the supply at /1 about 100 µW higher (965, 886 and 1050 µW before), both from outbuf_modes.sp.

Driven by the ring itself, with the divider and the wire as further load, the high time of CLKOUT stays within 15 ps of that of CKV (outbuf_ring.sp, schematic, VI = 0.9 V). The band in each row is the one nearest 800 MHz at that corner, and the frequency is taken from the shortest high and low of CKV.

| Corner | Band | Frequency, MHz | CKV high, ps | CKV low, ps | CLKOUT high, ps | CLKOUT low, ps |
|---|---|---|---|---|---|---|
| tt | 12 | about 818 | 613.0 | 609.2 | 612.1 | 605.9 |
| slow | 4 | about 846 | 589.9 | 591.9 | 584.3 | 591.8 |
| fast | 24 | about 808 | 626.2 | 611.1 | 641.2 | 592.6 |

### Moving CLKOUT between the ring and REF

You raise SEL_REF to ask for REF and lower it to go back to the ring. REF_SELD rises once CLKOUT runs from REF and falls once it runs from the ring.

| Change | REF_SELD changes after edge 0 | You read it at |
|---|---|---|
| to REF, ring running | 30.4 to 30.7 ns | edge 2 |
| to REF, ring stopped (escape) | 50.4 to 50.7 ns | edge 3 |
| back to the ring, 800 MHz at /1 | 32.2 to 32.5 ns | edge 2 |
| back to the ring, 400 MHz at /4 | 42.0 to 42.5 ns | edge 3 |

The ranges cover tt, slow and fast, and the escape also covers the four crossings (outbuf_select.sp, outbuf_escape.sp). In both directions, and after the escape with the ring stopped high or low, the shortest high and low times at CLKOUT are within 4 ps of those of the steady clock before the change, so the select adds no short pulse. At 800 MHz at tt the shorter pulse is the high time of the cycle in which SEL_REF rises, which points to the ring-enable flop, whose load on the ring clock changes with its state. Change OUTSEL only while REF_SELD is high. OUTSEL may change up to the REF edge that lowers SEL_REF, because the ring enable cannot rise until the REF enable has fallen half a REF period later and the multiplexer settles in under 1 ns. Assert PD only once REF_SELD is high.

## PFD input edges

The PFD's input inverters switch later on a slower edge, so a slow DIVCLK edge shifts the loop's balance point against REF. The dividers' DIVCLK rises in about 160 ps from 10 to 90% at slow and 125 ps at fast in the loop bench's open-loop runs, against 82 ps for REF. The table gives the delay from DIVCLK at mid-rail to DN at mid-rail for two linear ramps (bench/run_block.sh bench/blocks/pfd_edge.sp, schematic).

| Corner | 82 ps ramp, ps | 160 ps ramp, ps | Shift, ps |
|---|---|---|---|
| tt | 208.4 | 230.1 | 21.7 |
| slow | 269.2 | 292.1 | 22.9 |
| fast | 144.8 | 162.0 | 17.2 |

The behavioural dividers of the loop bench's two-run form therefore give DIVCLK the transistor dividers' own edge shape.

## Lock flags

LD_NEAR and LD_FAR report how wide the PFD pulses were. The wider of UP and DN drives two integrators, each a res_high_po into a MOS capacitor, and a TSPC flop takes each integrator on the falling edge of REF. The integrators hold their value from the end of the pulse until that edge and are cleared while REF is low. You therefore get the result for the pulses around one rising edge of REF during the whole following period, and your logic samples it on the next rising edge with about half a period of setup and hold. Note that every pulse lasts at least the reset pulse on both outputs, so LD_NEAR can be high only while the phase offset is below about 0.7 ns.

| Flag | High when | Threshold (pulse width at the 50% points) |
|---|---|---|
| LD_NEAR | both UP and DN were shorter than 1 ns | 0.7 to 1.3 ns at every corner |
| LD_FAR | UP or DN was longer than 4 ns | 2.8 to 5.2 ns at every corner |

| Situation | LD_NEAR | LD_FAR |
|---|---|---|
| LOOP_EN low, REF running | low | high |
| first rising edge of REF after LOOP_EN rises | low | high |
| every later rising edge | pulses of the previous edge | pulses of the previous edge |
| a pulse still running when REF falls (offset above about 9.7 ns, or DIVCLK stopped) | low | high |

The flags change after REF falls and hold until the next fall. In the flag deck they settled 0.23 to 0.70 ns after the fall, and 1.9 ns once at slow for a pulse 30 ps from the far threshold. A pulse that close to a threshold can also leave a flag between levels, and at ff and 125 °C it was seen to drift across the rising edge of REF, so your logic must take both flags through two flops on REF before it counts them. Both thresholds scale with the resistors, which follow their corner (±14%) and their coefficient (+0.51e-3/K), partly offset by the gate oxide of the capacitors. The near flag trips near an NMOS threshold and the far flag near VDD less a PMOS threshold.

The flag deck walks the phase offset over three ranges, writes the waveforms of each walk into its run folder, and ends by running bench/pfd_flags.py on them, which you can also run on a finished folder (`python3 bench/pfd_flags.py build/blocks/pfd_flags/tt`). Each threshold is the mean width of the wider pulse on the two edges around the flag's one change on that side, and the script fails when a walk is missing, short or garbled, or when a flag changes more or less than once a side or in the wrong sense.

| Run (bench/run_block.sh bench/blocks/pfd_flags.sp, schematic) | LD_NEAR, REF leads (ns) | LD_NEAR, DIVCLK leads (ns) | LD_FAR, REF leads (ns) | LD_FAR, DIVCLK leads (ns) |
|---|---|---|---|---|
| tt | 0.97 | 1.04 | 3.94 | 3.97 |
| slow | 1.06 | 1.18 | 4.81 | 4.78 |
| fast | 0.87 | 0.93 | 3.34 | 3.36 |
| ss/high, 1.71 V, -40 °C | 1.03 | 1.17 | 3.86 | 3.88 |
| ff/low, 1.71 V, 125 °C | 0.86 | 0.98 | 4.21 | 4.19 |
| ss/low, 1.71 V, 125 °C | 0.82 | 0.94 | 3.69 | 3.72 |
| ff/high, 1.89 V, -40 °C | 1.10 | 1.21 | 4.39 | 4.36 |

Every row comes from bench/pfd_flags.py. The deck's earlier measurement in the ngspice control language, run on the same stimulus, gave the tt, slow and fast thresholds within 0.2 ps of these.

## Filter sign-off bench

bench/filter.sp measures the step that each DC-control event leaves on Vi, with the real loads on both filter nodes: rcc_bias, the integral pump on Vcp, the idle proportional pump on Vp, rcc_dcctl, and the oscillator's input devices on Vi and Vp (the input transistors of rcc_vco and their summing diode, because the whole ring would force a 30 ps step on every run). A short calibration run first measures the integral pump's slope on Vcp and the ratio of the moves of Vcp and Vi under the pump (the gain, about 46). A second run measures the fine steps on Vcp at TRIM = 8, with DC_FINE raised one cycle before the first fine event and the events every second cycle, as the logic drives a walk. The second step in each direction is the one that the counts below use.

The bench then follows the ratio trim of rcc_trim from the reset code. At each code that the trim visits it runs a down event and an up event from the preset. The integral pump pushes Vcp 60 mV past VH (or VL), ending 3.3 ns after a REF edge, and the step is the change of Vi from before the event to two REF periods after it. The walks themselves are not simulated. The counts that they would give are computed from the two events: in each order of a pair the first event is taken as settled by the loop, which returns its Vi step to Vcp as gain × step, the second is not, and the count is the distance back to the trip point in measured fine steps (its mean over the start offset of the walk). As in rcc_trim, four couples sum their counts, the code moves by the rounded quarter of the sum, and the search stops at a shift of zero or after six steps. The fine-step and trim runs hold the preset until 170 ns and fire their first event 200 ns after REF's first edge, because the recentring current's reference settles within about eight REF periods. A run whose event moved Vcp by less than 0.15 V or more than 0.45 V prints no figure (the recentring step at the corners is 0.28 V at slow to 0.30 V at fast in dcctl_trip.sp).

At the code that the trim chose, the bench then reaches each threshold slowly, as Vcp does in lock, at 1.71 and 1.89 V and towards VL and VH, in every run with or without mismatch. In lock the slow drift comes from leakage and pump mismatch, so the bench stands for it by a constant current into Vcp while the pumps stay idle. The current is C × rate / T_REF, where C is the capacitance on Vcp from the charge and the move of the pump calibration. C read 1.04, 1.22 and 0.87 pF at tt, slow and fast (`signoff sim signoff/raisecapclock.toml filter` on 6349c28, schematic), so 0.1 mV a cycle takes 4.4 to 6.1 nA. In place of the preset, a conductance holds Vcp at the approach's start and Vi at VIPRE from the operating point until 40 ns, and then lets go as the current starts. The preset stays off, because it ties Vcp to a tap of the level ladder, so any other level forced on Vcp would move VL and VH. DC_EN rises after the third REF edge, because the first decisions after the operating point trip up to about 1.5 mV away from the later ones (doc/failures.md).

The comparators trip tens of millivolts away from VL and VH, and by different amounts in each sample, so the bench finds each trip point before it approaches it. At 1.71 V a first run at 5 mV a cycle starts 20 mV short of the threshold and stops at its event. The approach at 1 mV a cycle then starts 4 mV short of that run's last sample that did not trip, and the approach at 0.1 mV a cycle 0.5 mV short of its own. The slower approach often trips a little before the faster one, by up to a few millivolts at slow, likely because the preamplifier's output settles from each latch decision over more than a REF cycle. At 1.89 V the approach at 1 mV a cycle therefore starts 4 mV short of the trip point found at 1.71 V, taken relative to VL or VH, and the approach at 0.1 mV a cycle starts short by 0.5 mV plus the difference between the two approaches at 1.71 V. Each run stops at its event, or four REF cycles after it where the steps on Vi and Vcp are read, so it costs only the cycles that it took. A run that trips within two cycles starts again further out (by 1.5 mV for the slower approach), one that trips too late starts again two cycles short of its last sample that did not trip, and one that fails four times is written as missed. The rate reached is read on Vcp 1 ns before each REF edge, from the first edge after the release to the event, and the deck prints it with the cycles before the event and both steps. In the runs named above every approach was placed, at 96 to 100% of its target rate, and each run took 1.4 to 3.1 minutes with three runs side by side.

bench/filter_post.py reads the results that the deck writes into its run folder, repeats the trim's decisions from them and prints the figures below. It fails if a code that the trim visits is missing, if a slow approach ran at another code, or if its rate is more than a factor of 3 from 1 mV a cycle, or outside 0.01 to 0.5 mV a cycle for the slower approach. Where an approach was missed, or its event moved Vcp by less than 150 mV or more than 450 mV (no whole recentring step, however small its step on Vi), it leaves out step_mv and step_slow_mv and prints the rest, so the row dc_step fails for that run.

| Figure | Meaning |
|---|---|
| step_untrimmed_mv | larger of the down and up step magnitudes at TRIM = 8 |
| step_mv | largest step magnitude at the code that the trim chose, over the pulse events and the slow approaches, not printed where an approach was missed |
| step_pulse_mv, step_slow_mv | the same over the pulse events alone and over the slow approaches alone |
| slow_events, slow_missed | number of slow approaches measured and of those that could not be placed (8 and 0 in a complete run) |
| slow_partial | number of slow approaches whose event moved Vcp by no whole recentring step |
| slow_rate_min_pct, slow_rate_max_pct | least and largest rate reached by a slow approach, in percent of its target |
| trim_code | the code that the trim chose |
| trim_codes_visited | number of codes that the trim ran |
| cap_ratio | charge from the integral pump over the move of Vi it causes, divided by the capacitance of bare copies of C1, C2 and Cb at the same corner, the smaller of the up and down pulses |
| ceff_pf | the effective capacitance in that ratio |
| fine_up_mv, fine_down_mv | the fine steps on Vcp that the counts use |

You can run it as a block deck too (`bench/run_block.sh bench/filter.sp tt`), then `python3 bench/filter_post.py build/blocks/filter/tt`.

The sign-off runs below come from `signoff sim signoff/raisecapclock.toml filter --corner CORNER --samples 10`, schematic, with the DC control's full-swing latches. The bench with the trim search reproduces every figure in the table. The sample columns give the worst of ten mismatch samples, and the nominal columns come from the run without mismatch.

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

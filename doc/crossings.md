# Block decks at the crossings

The sign-off corners pair each process corner with the supply, temperature and passives that slow it down or speed it up together. Slow is ss at 1.71 V and 125 °C with resistors and capacitors high, and fast is ff at 1.89 V and -40 °C with them low. The crossings are the cases that the specification's ranges also allow but that no corner reaches: slow devices when cold, fast devices when hot at low supply, and each process corner with the passives of the other.

| Crossing | Process | Resistors and capacitors | Supply | Temperature |
|---|---|---|---|---|
| ss/high, -40 °C | ss | high | 1.71 V | -40 °C |
| ff/low, 125 °C | ff | low | 1.71 V | 125 °C |
| ss/low, 125 °C | ss | low | 1.71 V | 125 °C |
| ff/high, -40 °C | ff | high | 1.89 V | -40 °C |

## Running the crossings

`make crossings` runs the shortest deck of each block (CROSSING_DECKS in the Makefile) at each crossing of CROSSINGS through bench/run_block.sh, with the corner written as PROCESS/RESCAP and the supply and temperature given by `--vdd` and `--temp`. The output goes to build/crossings.log. A deck that fails prints `crossings: DECK failed at CROSSING`, and the target goes on with the next case. The whole target takes about 40 minutes of one core, most of it in pfd_flags and div_start.

Every figure below comes from the runs that `make crossings` makes, on the schematic (transistors with estimated wire loads). A few rows come from a copy of a deck that prints more, and those rows say so. The DC-control rows come from runs of dcctl_trip, dcctl_step and dcctl_current at each crossing with bench/run_block.sh, and those decks take their currents from rcc_bias. Note that the other decks feed their blocks from an ideal 10 µA reference current where they need one, so the spread of the bias currents at the crossings (bias_start) reaches none of their figures.

## Summary

| Deck | Block | ss/high, -40 °C | ff/low, 125 °C | ss/low, 125 °C | ff/high, -40 °C |
|---|---|---|---|---|---|
| bias_start | rcc_bias | holds | misses (Ip·R) | misses (Ip·R) | holds |
| pfd_reset | rcc_pfd, both pumps | holds | holds | holds | holds |
| pfd_flags | rcc_pfd | holds | misses (one unlatched read) | holds | holds |
| pump_dc | rcc_cp_prop, rcc_cp_int | misses (match) | misses (match) | misses (match) | holds |
| filter_res | rcc_filter | holds | holds | holds | holds |
| dcctl_trip | rcc_dcctl, rcc_filter, rcc_bias | holds | holds | holds | holds |
| dcctl_slow | rcc_dcctl, rcc_filter, rcc_bias | misses (gate 1.1 to 1.3 ns short) | holds | holds | holds |
| vco_start | rcc_vco | holds | holds | holds | holds |
| vco_pd | rcc_vco, rcc_bias, rcc_filter | holds | holds | holds | holds |
| div_start | rcc_div2, rcc_count | misses (N = 8 and 16) | misses (N = 8) | misses (N = 8) | misses (N = 8) |
| outbuf_escape | rcc_outbuf | holds | holds | holds | holds |

Every deck simulated to its end at every crossing. The causes of the misses are in doc/failures.md.

## Bias (bias_start)

The reference currents have no tolerance of their own. The pumps copy IB_CPP and IB_CPI, so they are judged through the loop budget, which allows Kp·Ip·R to spread ±35% from tt. IB_CPP and IB_CPI are VL over a res_high_po resistor of the loop resistor's width, so Ip·R follows only VDD; IB_DC is still a copy of the constant-gm current, whose spread the DC control's switched-capacitor reference takes out (DC control below). The Ip·R row combines ib_on_ua, the mean of the up and down currents of the proportional pump at code 8 (pump_dc, which feeds each pump copy 10 µA, scaled here by ib_on_ua) and R (filter_res), each at the crossing and against the same decks run at tt with bench/run_block.sh (9.93 µA, 37.04 µA and 34.00 kΩ). Kp is left out, because the ring's gain was not measured at the crossings. Start times run from the beginning of the 200 ns supply ramp. Every figure is schematic, from `bench/run_block.sh bench/blocks/DECK.sp CROSSING` on the netlists of 14fbd3f, the revision with the pump reference.

| Figure | Limit | ss/high, -40 °C | ff/low, 125 °C | ss/low, 125 °C | ff/high, -40 °C | Result |
|---|---|---|---|---|---|---|
| ib_on_ua | 10 µA, no tolerance | 8.58 | 10.42 | 10.51 | 9.39 | 0.86 to 1.06 times tt |
| Ip·R against tt | 0.65 to 1.35 | 0.91 | 0.96 | 0.95 | 1.06 | holds; 0.94 at slow and 1.05 at fast |
| start_ib_ns | 2 µs of cold start (0.5 µs planned) | 833.4 | 591.3 | 580.2 | 835.9 | holds the 2 µs, over the plan everywhere (872.5 at slow), because IB_CPP follows VL, which settles with the ladder's 3 pF filter (about 110 ns) |
| start_vpref_ns | 2 µs of cold start | 792.4 | 557.4 | 550.0 | 797.6 | holds |
| restart_ns | 2 µs of cold start | 703.8 | 464.5 | 459.9 | 714.6 | holds |
| restart_shift_pct | same current after power-down | 0.0 | 0.0 | 0.0 | 0.0 | holds |
| ib_pd_na | none | 0.76 | 14.33 | 1.83 | 0.79 | |

Before the pump reference, IB_CPP was a copy of the constant-gm current, 6.26, 18.70, 19.65 and 6.15 µA at these crossings, and Ip·R reached 1.71 and 1.76 times tt at the hot crossings (doc/failures.md).

## Phase detector and pumps in lock (pfd_reset)

UP and UPB must cross low and DN and DNB high, so that each pump switch makes before its dummy breaks. The net charge and power have no limit of their own.

| Figure | Limit | ss/high, -40 °C | ff/low, 125 °C | ss/low, 125 °C | ff/high, -40 °C | Result |
|---|---|---|---|---|---|---|
| reset_ps | 250 to 400 | 394.1 | 286.2 | 354.9 | 288.7 | holds, 5.9 ps from the limit at ss/high |
| input_skew_ps | none (bench check) | 7.7 | -3.8 | 1.9 | -2.8 | |
| up_skew_ps | above 0 | 31.1 | 23.1 | 17.3 | 34.1 | holds |
| dn_skew_ps | below 0 | -77.4 | -70.8 | -108.4 | -38.2 | holds |
| up_cross_v | below VDD/2 | 0.549 | 0.574 | 0.681 | 0.445 | holds |
| dn_cross_v | above VDD/2 | 1.524 | 1.500 | 1.585 | 1.503 | holds |
| q_prop_fc | none | 0.093 | -0.831 | 0.395 | -0.115 | |
| q_int_fc | none | 0.374 | -0.346 | 0.547 | -0.390 | |
| p_pfd_uw | none | 27.3 | 32.1 | 29.2 | 33.5 | |
| p_cp_prop_uw | none | 115.4 | 119.2 | 119.8 | 128.8 | |
| p_cp_int_uw | none | 110.1 | 110.9 | 112.5 | 121.1 | |

## Lock flags (pfd_flags)

Each of the three walks must give exactly one change of each flag, and a flag read must hold from 3 ns after the fall of REF until the next fall. While LOOP_EN is low, and at the first edge after it rises, LD_NEAR must read low and LD_FAR high in each walk.

| Figure | Limit | ss/high, -40 °C | ff/low, 125 °C | ss/low, 125 °C | ff/high, -40 °C | Result |
|---|---|---|---|---|---|---|
| near_threshold_up_ns | 0.7 to 1.3 | 1.028 | 0.862 | 0.820 | 1.101 | holds |
| near_threshold_dn_ns | 0.7 to 1.3 | 1.173 | 0.981 | 0.939 | 1.215 | holds |
| far_threshold_up_ns | 2.8 to 5.2 | 3.859 | 4.211 | 3.691 | 4.390 | holds |
| far_threshold_dn_ns | 2.8 to 5.2 | 3.879 | 4.186 | 3.723 | 4.362 | holds |
| near_changes, far_changes | 2 each | 2, 2 | 2, 2 | 2, 2 | 2, 2 | holds |
| unlatched_reads | 0 | 0 | 1 | 0 | 0 | misses by one read at ff/low |
| flag_delay_ps | under 3000 | 483.1 | 372.0 | 702.2 | 286.7 | holds |
| near_while_disabled, far_while_disabled | 0, 3 | 0, 3 | 0, 3 | 0, 3 | 0, 3 | holds |
| near_first_edge_after_enable, far_first_edge_after_enable | 0, 3 | 0, 3 | 0, 3 | 0, 3 | 0, 3 | holds |

The thresholds agree with the crossing rows of the flag table in doc/blocks.md.

## Pump currents (pump_dc)

The pumps run from an ideal 10 µA here, so the currents show the pumps' own ratio. Their limit is an up and down match within 2% over the window of each node: 0.55 to 1.25 V for the proportional pump and 0.45 to 1.30 V for the integral pump. The compliance (current within 10% of its value at 0.9 V) must cover the same windows.

| Figure | Limit | ss/high, -40 °C | ff/low, 125 °C | ss/low, 125 °C | ff/high, -40 °C | Result |
|---|---|---|---|---|---|---|
| ua_prop_up8, ua_prop_dn8 | 37 µA | 34.73, 36.54 | 36.89, 37.56 | 36.66, 37.37 | 37.30, 36.89 | |
| ua_prop_up15, ua_prop_dn15 | 69.4 µA | 64.10, 67.67 | 66.58, 66.70 | 64.89, 65.49 | 69.34, 68.41 | |
| ua_int_up8, ua_int_dn8 | 33 µA | 32.38, 33.48 | 33.31, 33.16 | 33.32, 33.58 | 33.04, 33.28 | |
| ua_int_up15, ua_int_dn15 | 61.9 µA | 59.95, 61.91 | 59.67, 58.05 | 58.01, 57.44 | 61.46, 61.65 | |
| lo_* (every copy) | at most 0.45 V | 0.40 | 0.40 | 0.40 | 0.40 | holds (end of the sweep) |
| hi_* (lowest copy) | at least 1.30 V | 1.40 | 1.36 | 1.33 | 1.40 | holds |
| mismatch_pct_prop8 | within ±2% | -5.07 | -1.79 | -1.92 | 1.09 | misses at ss/high by 3.07 |
| mismatch_pct_prop15 | within ±2% | -5.42 | -0.18 | -0.93 | 1.35 | misses at ss/high by 3.42 |
| mismatch_pct_int8 | within ±2% | -3.34 | 0.43 | -0.80 | -0.73 | misses at ss/high by 1.34 |
| mismatch_pct_int15 | within ±2% | -3.22 | 2.77 | 0.99 | -0.30 | misses at ss/high by 1.22 and ff/low by 0.77 |
| mismatch_worst_pct_prop8 | under 2% | 5.55 | 3.08 | 3.67 | 1.27 | see the next rows |
| mismatch_worst_pct_prop15 | under 2% | 7.99 | 5.40 | 8.28 | 1.64 | see the next rows |
| worst proportional, code 8, 0.55 to 1.25 V | under 2% | 5.29 | 2.45 | 2.77 | 1.20 | misses at three crossings, by up to 3.29 |
| worst proportional, code 15, 0.55 to 1.25 V | under 2% | 6.82 | 3.10 | 5.23 | 1.52 | misses at three crossings, by up to 4.82 |
| mismatch_worst_pct_int8 | under 2% | 3.55 | 1.15 | 1.60 | 0.81 | misses at ss/high by 1.55 |
| mismatch_worst_pct_int15 | under 2% | 4.41 | 4.65 | 3.07 | 0.43 | misses at three crossings, by up to 2.65 |

The deck's mismatch_worst_pct_prop figures cover 0.45 to 1.30 V instead of the proportional window, because the line that should narrow the window compares strings and never matches (doc/failures.md). The two rows for 0.55 to 1.25 V come from a copy of the deck at each crossing that scans that window alone. The miss stands in both forms.

## Filter resistor (filter_res)

R, Cp and the ripple pole have no limits of their own and enter the loop budget through Ip·R (see the bias). The deck measures R at the crossing's temperature and then at -40, 27 and 125 °C, and the resistor must follow the kit's coefficient (tc1 + 25 K × tc2 = 544.5 ppm/K over the chord, less the share of the head).

| Figure | Limit | ss/high, -40 °C | ff/low, 125 °C | ss/low, 125 °C | ff/high, -40 °C | Result |
|---|---|---|---|---|---|---|
| r_kohm | none | 37.32 | 30.99 | 30.51 | 37.90 | |
| r_high_kohm, r_low_kohm | equal to r_kohm | 37.32, 37.32 | 30.99, 30.99 | 30.51, 30.51 | 37.90, 37.90 | holds |
| r_kohm_m40 | none | 37.32 | 28.38 | 27.94 | 37.90 | |
| r_kohm_27 | none | 38.40 | 29.21 | 28.76 | 39.01 | |
| r_kohm_125 | none | 40.75 | 30.99 | 30.51 | 41.39 | |
| tc_sim_ppm | near 544.5 | 541.8 | 541.7 | 541.7 | 541.6 | holds |
| tc1_kit_ppm, tc2_kit_ppm | kit values | 514, 1.22 | 514, 1.22 | 514, 1.22 | 514, 1.22 | |
| fp_mhz | none | 10.93 | 17.03 | 17.27 | 10.77 | |
| cp_ff | none | 390.3 | 301.6 | 302.0 | 389.8 | |

## DC control (dcctl_trip, dcctl_step, dcctl_current)

The DC-control decks take VL, VH and IBIAS from rcc_bias, as the macro does. The recentring current's reference is a capacitor of eight C1 units switched at the REF rate between a node held at VL and VSS, so the step on Vcp is a capacitor ratio times VL and no longer follows the bias block's spread (6.2 to 6.3 µA at the cold crossings, 18.7 to 19.7 µA at the hot ones). The step must stay inside the window VH − VL (0.333 of VDD) with margin, so that an event never lands past the other threshold. It now takes 45.9 to 51.2% of the window at every crossing, where the constant-gm copy of the previous revision moved Vcp by 634 and 670 mV at the two hot crossings against a 569 mV window (doc/failures.md). The figures below are from the decks of this revision, run with `bench/run_block.sh` at each crossing (schematic).

In dcctl_trip the integral pump is ramped at 0.07 V a cycle, the acquisition bound, and the DC control must hold Vcp inside the pump's compliance at the same crossing (pump_dc, at least 0.40 to 1.38 V). An event duty under 1 shows that recentring keeps up with the ramp. The trip levels come from the preamplifiers alone on a slow ramp with REF parked.

| Figure | Limit | ss/high, -40 °C | ff/low, 125 °C | ss/low, 125 °C | ff/high, -40 °C | Result |
|---|---|---|---|---|---|---|
| ibdc_ua | none | 6.27 | 18.71 | 19.66 | 6.16 |  |
| iref_ua (NMOS reference of the recentring current) | none | 10.90 | 9.30 | 9.32 | 12.87 |  |
| trip_low_mv, offset_low_mv | none | 524.3, 2.4 | 545.9, 24.0 | 527.7, 5.9 | 583.0, 5.9 |  |
| trip_high_mv, offset_high_mv | none | 1087.1, -4.2 | 1091.1, -0.2 | 1090.1, -0.9 | 1203.8, -2.8 |  |
| Vcp range on the ramps (V) | inside the compliance | 0.442 to 1.184 | 0.411 to 1.205 | 0.416 to 1.210 | 0.494 to 1.286 | holds |
| event_duty_up, event_duty_down | under 1 | 0.227, 0.221 | 0.277, 0.285 | 0.278, 0.287 | 0.176, 0.184 | holds |
| vcp_event_step_mv, vcp_event_step_up_mv (first events, ramp removed) | inside the window with margin | -269.0, 271.7 | -269.9, 263.5 | -261.0, 258.7 | -322.2, 319.3 | holds |
| window_mv, step_window_pct | none | 569.4, 47.7 | 569.3, 47.4 | 569.2, 45.9 | 629.5, 51.2 |  |
| cmp_delay_ns, switch_delay_ns | none | 0.730, 0.956 | 0.643, 0.816 | 0.920, 1.159 | 0.502, 0.631 |  |

dcctl_step runs automatic events (a pump pulse carries Vcp past VH or VL), forced coarse events, and two fine walks as the logic drives them: DC_FINE rises one cycle before a walk's first fine event and falls on an edge with no event. Each fine step on Vi must stay under 0.5 mV.

| Figure | Limit | ss/high, -40 °C | ff/low, 125 °C | ss/low, 125 °C | ff/high, -40 °C | Result |
|---|---|---|---|---|---|---|
| vcp_forced_down_mv, vcp_forced_up_mv | inside the window (569 or 629 mV) | -263.4, 265.1 | -272.9, 277.4 | -269.1, 276.0 | -304.9, 310.8 | holds |
| vcp_auto_down_mv, vcp_auto_up_mv | inside the window | -271.6, 268.2 | -294.9, 280.5 | -290.9, 280.1 | -319.8, 311.2 | holds |
| vi_auto_down_mv, vi_auto_up_mv at TRIM = 8 | none here (the filter bench holds the trimmed step) | 0.03, -0.29 | 0.25, -1.57 | 0.26, -1.70 | 0.16, -0.40 |  |
| vcp_fine_down_later_mv, vcp_fine_up_later_mv | none | -15.31, 16.05 | -12.85, 15.12 | -12.94, 14.88 | -17.48, 18.56 |  |
| vi_fine_worst_mv (four fine steps) | under 0.5 | 0.113 | 0.213 | 0.135 | 0.190 | holds, 0.287 mV from the limit at worst |

At the corners the same deck gives a worst fine step on Vi of 0.146 mV at tt, 0.083 mV at slow and 0.169 mV at fast, and automatic down events of 306, 286 and 320 mV on Vcp. Its up events come 395 ns after REF's first edge, before the NMOS Icomp mirror has settled at the hot crossings (doc/failures.md), so vi_auto_up_mv there reads the unsettled ratio.

dcctl_current holds Vcp and Vi with sources, holds each event for 60 REF periods and reads each current as its mean over the last five. The operating point's IBIAS copy stands in for the reference while REF is stopped (irc_stopped_ua), which is why the NMOS Icomp mirror needs about a microsecond to settle at the hot crossings.

| Figure | Limit | ss/high, -40 °C | ff/low, 125 °C | ss/low, 125 °C | ff/high, -40 °C | Result |
|---|---|---|---|---|---|---|
| irc_down_ua, irc_up_ua | none | 16.56, 16.50 | 12.86, 12.68 | 12.59, 12.47 | 19.66, 19.31 |  |
| irc_stopped_ua (REF stopped) | none | 8.67 | 26.24 | 27.26 | 8.81 |  |
| ratio_down, ratio_up | none (trimmed) | 45.21, 44.21 | 44.61, 42.36 | 44.58, 42.74 | 45.06, 42.77 |  |
| fine_division_irc_down, fine_division_irc_up | 16 | 15.81, 15.88 | 15.83, 14.61 | 15.84, 15.87 | 15.79, 15.94 |  |
| trim_code0_pct, trim_code15_pct | none | -24.65, 21.52 | -24.11, 21.28 | -23.92, 21.18 | -24.62, 21.47 |  |

## Slowly reached events (dcctl_slow)

dcctl_slow finds each trip point at 5 mV a cycle with DC_EN low, then lets a drift current carry Vcp to VL and to VH at about 1 and 0.1 mV a cycle, and counts every rise of the event gate and of both comparators. An event is called partial when the gate or its comparator rose more than once, the other comparator rose, or the gate stayed on for more than 1 ns more or less than a REF period. The figures come from `bench/run_block.sh bench/blocks/dcctl_slow.sp` at each crossing, on the netlist with the gated SR inputs (schematic). In these runs the deck's check for an event too late to read was not evaluated, because ngspice took its comparison sign for a redirection (since fixed). Every event came at least 600 ns before the run's end, so the check would not have changed them.

| Figure | ss/high, -40 °C | ff/low, 125 °C | ss/low, 125 °C | ff/high, -40 °C |
|---|---|---|---|---|
| Vcp step, up at 1 and 0.1 mV a cycle (mV) | 253.1, 256.2 | 280.1, 277.2 | 277.7, 272.9 | 311.9, 310.0 |
| Vcp step, down at 1 and 0.1 mV a cycle (mV) | -253.0, -256.4 | -289.3, -289.1 | -287.9, -277.7 | -316.9, -316.9 |
| Gate on, shortest and longest (ns) | 18.70, 18.93 | 19.82, 19.95 | 19.34, 19.96 | 19.72, 19.93 |
| Extra rises of the gate or either comparator | none | none | none | none |
| partial_events | 4 | 0 | 0 | 0 |

Every approach gave exactly one event, with one rise of the gate and of its comparator and none of the other. At ss/high and -40 °C the gate rises about 1.2 ns after the REF edge and falls sooner at the end of the event, so every event there is about 6% short of a whole period and the deck calls all four partial. The step on Vcp stays inside the window, and Icomp is gated with Irc, so the step on Vi does not grow. An event that always runs a whole period needs the gate to start on a REF edge after the decision (dcctl_late_decision on the pending list).

## Oscillator start (vco_start)

The deck ramps the supply from zero in 100 ns at bands 0, 32 and 63, then holds the ring halves in phase at band 32. It prints its figures only when every check passes: a first CKV edge after the ramp, the ring halves in antiphase over the last 30 ns, two CKV edges between 70 and 100 ns after the ramp for the duty cycle, and the escape from common mode. Start times run from the end of the ramp.

| Figure | Limit | ss/high, -40 °C | ff/low, 125 °C | ss/low, 125 °C | ff/high, -40 °C | Result |
|---|---|---|---|---|---|---|
| start_band0_ns | under 100 | 5.7 | 0.05 | 0.6 | 0.3 | holds |
| start_band32_ns | under 100 | 6.4 | 1.2 | 1.6 | 0.9 | holds |
| start_band63_ns | under 100 | 8.8 | 2.8 | 1.6 | 2.5 | holds |
| cm_escape_ns | under 100 | 24.4 | 17.6 | 23.3 | 13.2 | holds |
| duty_band0_pct | none | 51.1 | 50.5 | 50.7 | 47.7 | |
| duty_band32_pct | none | 51.4 | 50.6 | 50.5 | 47.0 | |
| duty_band63_pct | two edges in the window | 51.4 | 48.9 | 50.0 | 43.8 | holds |

The same deck at the corners (`bench/run_block.sh bench/blocks/vco_start.sp C`, schematic) gives first edges of 0.4, 0.1 and 1.4 ns at tt, 0.5, 1.5 and 6.0 ns at slow and 0.6, 0.4 and 2.0 ns at fast for bands 0, 32 and 63, and a common-mode escape of 18.9, 21.9 and 15.2 ns.

The ring starts on VI alone while the start-up node st is high, and reaches its own frequency once the Vgs-over-R reference is up. That reference has two slow nodes, rs with about 1.6 pF of mirror gates and rg with the 0.9 pF of XMCR, and the start-up charges both. XMS3 feeds the diode current into XRR, which charges rs and, through the mirror, rg. A copy of XMS3 (XMS6) drives a PMOS mirror that puts four times its current into rg as well. Both copies fade out together as rs approaches the trip of XMS2, so the charge that reaches rg is bounded by the start-up current itself and needs no further switch. In a 400 ns run of the deck's band 63 case that saves its nodes (ss/high, -40 °C, schematic), rs reached its level 55 ns after the end of the ramp and overshot it by 50 mV. Without XMS6 the same run held rs near 0.6 V while the mirror charged rg with little more than the reference current, and rs reached its level only 150 ns after the end of the ramp, so the deck found a single CKV edge in its duty window at band 63.

While st is high, the long XMS9 also pulls down the summing node sum, which PD leaves at VDD and which carries about 0.5 pF of mirror gates. In a 700 ns run of rcc_vco alone at band 63 with VPREF, VI and VP held at VDD/2, so that only the oscillator restarts (schematic), the first CKV edge came 18.3 ns after PD fell at tt and 24.4 ns at ss/high, -40 °C, against 33.3 and 59.2 ns without XMS9.

## Oscillator power-down (vco_pd)

The deck holds PD high for 1 µs on rcc_bias, rcc_filter and rcc_vco at band 13 with the preset held, then releases it and runs 1.5 µs. It is not among the decks of `make crossings`, so it was run with `bench/run_block.sh bench/blocks/vco_pd.sp CROSSING --vdd V --temp T` (schematic). The restart time is the first CKV cycle within 5% of the settled period, and both restart times run from the fall of PD at the block pins.

| Figure | Limit | ss/high, -40 °C | ff/low, 125 °C | ss/low, 125 °C | ff/high, -40 °C | Result |
|---|---|---|---|---|---|---|
| pd_static_ua | none | 0.000298 | 2.561 | 0.0882 | 0.00340 | |
| pd_ckv_edges | none in 1 µs | 0 | 0 | 0 | 0 | holds |
| restart_first_edge_ns | none | 37.1 | 34.3 | 51.8 | 16.8 | |
| restart_ns | none | 445.1 | 59.8 | 382.6 | 485.6 | |
| settled_mhz | none | 617.0 | 974.1 | 900.0 | 688.3 | |

CKV stayed parked at VDD in power-down at every crossing. At ff/low, 125 °C the 2.561 µA splits into 1.538 µA in rcc_bias, 0.930 µA in rcc_vco and 0.093 µA in rcc_filter (an operating-point copy of the deck with a supply for each block, schematic), against 4.83 nA for all three at tt, so it is leakage of the fast devices when hot. The restart waits for rcc_bias, whose VPREF rises to VDD in power-down and slews back, and for the VI preset, which follows the bias up. Note that restart_ns marks the first single cycle within 5%, which while the bias slews can be a cycle passing through the window, so it scatters from 60 to 486 ns. In a copy of the deck at ss/high, -40 °C that saves its nodes (schematic), every cycle stayed within 5% from 501 ns after PD fell, and VPREF came within 1% of its level after 1055 ns.

## Divider start (div_start)

The first DIVCLK edge must land within ±1.25 ns of its REF edge (the search residual, which the deck leaves out, comes on top), and the next period must be N ring periods.

| Figure | Limit | ss/high, -40 °C | ff/low, 125 °C | ss/low, 125 °C | ff/high, -40 °C | Result |
|---|---|---|---|---|---|---|
| start_n8_early_ps | at least -1250 | -1232.4 | -1465.9 | -1261.7 | -1547.7 | misses at three crossings, by up to 297.7 |
| start_n8_late_ps | at most 1250 | 1262.7 | 1029.3 | 1233.4 | 947.5 | misses at ss/high by 12.7 |
| start_n16_early_ps | at least -1250 | 21.1 | -215.0 | -10.4 | -297.4 | holds |
| start_n16_late_ps | at most 1250 | 1268.7 | 1032.5 | 1237.2 | 950.1 | misses at ss/high by 18.7 |
| start_early_ps, start_late_ps | ±1250 | -1232.4, 1268.7 | -1465.9, 1032.5 | -1261.7, 1237.2 | -1547.7, 950.1 | misses at every crossing |
| start_wrong_periods | 0 | 0 | 0 | 0 | 0 | holds |

At N = 8 the window is one 400 MHz period (2.5 ns) wide, so it misses ±1.25 ns wherever its centre is off REF at all, as at the corners (signoff/pending, counter_start_window). The late miss at N = 16 is new at ss/high. These figures include the hold device on q in rcc_div2, which made every edge 1 to 3 ps later (6 ps at N = 8 at ff/low, one step of the deck's bisection). The ss/low column comes from the deck's slow run, which differs from that crossing only in the resistor and capacitor corner, and the dividers contain neither.

## Output select with a stopped ring (outbuf_escape)

After the escape, with the ring stopped high or low, CLKOUT must carry no pulse shorter than the steady /1 clock before the change, and REF_SELD must be high by REF edge 3 (60 ns after edge 0). The steady figures come from bench/pulses.py with `--steady 5e-9 15.5e-9` on the run's own waveform table of the stopped-low case. Up to 15.5 ns both cases have the same stimulus.

| Figure | Limit | ss/high, -40 °C | ff/low, 125 °C | ss/low, 125 °C | ff/high, -40 °C | Result |
|---|---|---|---|---|---|---|
| escape_high_high_min_ps, escape_low_high_min_ps | at least the steady high time | 598.5, 598.5 | 631.1, 631.1 | 624.4, 624.4 | 647.8, 647.8 | holds |
| escape_high_low_min_ps, escape_low_low_min_ps | at least the steady low time | 645.4, 645.4 | 612.6, 612.6 | 617.3, 617.3 | 598.3, 598.3 | holds within 0.1 ps |
| steady high and low time | none | 598.5, 645.4 | 631.1, 612.7 | 624.4, 617.4 | 647.8, 598.4 | |
| escape_high_ref_seld_rise_ns, escape_low_ref_seld_rise_ns | under 60 | 50.70, 50.70 | 50.43, 50.43 | 50.63, 50.63 | 50.40, 50.40 | holds |

These figures are those of the balanced /1 path. The ss/low and ff/high columns come from the deck's slow and fast runs, which differ from those crossings only in the resistor and capacitor corner, and the buffer contains neither. The low times that fall 0.1 ps short of the steady ones are within the 1 ps output step of the deck.

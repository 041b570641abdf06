# Model bench

bench/model.py measures every analog block at one corner and temperature, computes the loop bandwidth and phase margin from those figures, writes the model's parameter set for that run, and closes the control logic around the real-number model in Icarus. Sign-off runs it once a corner, again at 125 °C for the hold row, and at the two crossings of process, supply and temperature. It reads SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR, and runs two ngspice or vvp processes side by side. The PFD runs are the longest block runs, so they are started first and the other block runs share the second process.

The bench is split by job. bench/model.py is the command that sign-off calls, and it only reads the options, runs the steps in order and prints the figures.

| File | Job |
|---|---|
| bench/model.py | options, the order of the runs, printed figures |
| python/rcc/model_deck.py | ngspice runs, block instances by port name (the one port map of every block), bias and code sources, shared settings |
| python/rcc/model_blocks.py | bias levels, pumps and their compliance, filter, leakage, dividers |
| python/rcc/model_dcctl.py | DC-control currents, event charge and ratio error |
| python/rcc/model_pfd.py | PFD reset pulse, lock charge and lock flags |
| python/rcc/model_ring.py | band frequencies and ring gains |
| python/rcc/model_loop.py | loop bandwidth and margin, the model's parameter dictionary, the comparison with the committed set |
| python/rcc/model_runs.py | the model's cold starts and hold with the control logic (bench/model/tb_cold.sv) |

A port of a block that the bench does not know stops the bench, so a new port is added once, to PORT_NETS in model_deck.py.

## Running it

While designing, run it through the sign-off command:

```
signoff sim signoff/raisecapclock.toml model --corner tt --out build/sim-model-tt
```

You can also run it directly. It then writes its own kit header and takes the blocks from ip/:

```
.venv/bin/python bench/model.py --corner slow --folder build/model/slow
```

| Option or variable | Default | Use |
|---|---|---|
| `--temp` | the corner's | temperature of a direct run in °C |
| `--model-dir`, RCC_MODEL_DIR | model | folder of rcc_pll_model.sv and the committed parameter sets |
| `--rtl-dir`, RCC_RTL_DIR | rtl | folder of the control logic |
| `--params-tool`, RCC_PARAMS_TOOL | python/rcc/model_params.py | parameter generator |
| `--blocks-only` | off | stop after the block runs and the loop figures |
| `--step-check` | off | run the top band again at half the time step |
| `--dictionary FILE` | none | also write the measured dictionary to FILE |
| `--stand-in KEY=VALUE` | none | a model value that no block run gives, refused under sign-off |
| `--cell-file CELL=PATH` | none | a block from another file, refused under sign-off |
| `--from-measured FILE` | none | run only the model on an earlier run's measured.json, refused under sign-off |

## Block runs

Each block is run with its real neighbours or with the loads the top level gives it. Codes reach the blocks through 1 kΩ, as from the logic. Every block that takes a reference current takes it from an rcc_bias instance as in ip/rcc_pll.spice, never from an ideal source, so the runs follow the bias block's spread over corners and crossings (DR-34). A reference current that no block of a run takes is sunk by a diode-connected NMOS. The pump run holds two bias blocks, one for the up pair and one for the down pair, because the macro biases one pump of each kind from one bias block. The DC-control runs take VL and VH from the bias block as well.

| Block | Run | Figures |
|---|---|---|
| rcc_bias | 3 µs transient from PD falling | VPREF, VL, VH, VIPRE, VCPPRE, start-up time to 1% of VPREF |
| rcc_vco | transients at Vi and Vp levels, 100 points a period, read over 10 cycles from 12 ns, each ending 11 periods after 12 ns with 10% to spare | band frequencies at Vi = 0.9 V, the band nearest each target, Ki, Kp and the curvature at that band, Vi in lock |
| rcc_cp_prop, rcc_cp_int | 10 µs output ramp from 0.05 V to VDD − 0.05 V at codes 1, 2, 4, 8, 15 and the table's | current at 0.9 V, up and down mismatch, compliance from the reset code to full scale |
| rcc_filter | 1 MHz AC injection at Vcp, Vi and Vp with the pumps, the DC control and the oscillator input attached | C1, Cb, C2 from the 2 × 2 admittance, R and Cp from the admittance at Vp |
| rcc_dcctl | operating points at every TRIM code, forced one-period events at TRIM = 8 | Irc and Icomp by code, charge per event, ratio error by code and the best code, fine division |
| rcc_filter, rcc_dcctl, rcc_cp_int, rcc_vco | operating points with gmin at 1e-16 S | leakage out of Vi and Vcp at the run's temperature |
| rcc_pfd with both pumps | five cycles with DIVCLK at REF at a 10 ps step, and in a second run at a 25 ps step the same five cycles followed by the DIVCLK offset stepped every cycle from 0.2 to 5.0 ns in 0.2 ns steps | reset pulse and net pump charge in the fifth cycle, LD_NEAR and LD_FAR thresholds as pulse widths (where the PFD has the flags) |
| rcc_div2, rcc_count | 800 MHz and 400 MHz clocks through 1 kΩ | CKV-to-DIVCLK delay, first edge after DIV_RUN (where the divider has it) |

Every ring run starts from its operating point and is read from 12 ns, because the ring's bias drifts for about 100 ns after start. A run that gives too few edges there is run again 250, 500 and 1000 ns longer and finally 2 µs longer, the logic's bias wait of 100 REF periods, and is read from 12 ns after its first edge. Only then does the bench stop, so it never gives up on a ring that the logic would still wait for. The run is given the read cycles and one more at the longest period the point can have (the guessed period, 1.3 times it at Vi = 0.7 V and 1.1 times it at the Vp levels), with 10% to spare. Band 0 must run above 800 MHz, so its first read at the coarse guess lasts only as long as a 400 MHz ring needs. Band 63 can run well below the 240 MHz guess (177 MHz at slow), so its first read allows 40% more than the guessed period. A run that gives too few edges stops the bench.

The lock flags change after REF falls and follow the pulses of that cycle, so each offset is held for one cycle and read 15 ns after its REF edge. The offsets follow five lock cycles in their own deck, so the flags start from the PFD's steady state. A threshold is the midpoint of the two adjacent offsets between which its flag switches, and the bench stops if they lie more than 0.2 ns apart, so a threshold is never interpolated across a gap in the sweep (DR-32).

The pumps' compliance is the output range around 0.9 V over which the ratio of the up and down currents stays within 2% of its value at 0.9 V, and each current within 10% of its own value there, at every swept code from the register table's reset code (8) to full scale (DR-31). Full scale needs the most headroom and sets the top of the window. The codes below reset carry only a few microamperes, and their up/down ratio drifts at the bottom of the range (at tt the integral pump's code 1 parts by 2% at 0.61 V, above VL), so they are left out, because the loop never runs there unless the register table is written so. Where a pump is matched at 0.9 V this is the range where up and down differ by 2%. A standing mismatch at 0.9 V is the model's cp_prop_mismatch and cp_int_mismatch and is not counted against the window, because it does not grow as the pump saturates. The bench prints the windows as vp_min_v, vp_max_v, vcp_min_v and vcp_max_v.

The search's trial bands are placed on a grid of nine bands measured at Vi = 0.9 V, with the bands nearest each target and both their neighbours measured as well. The generator interpolates the rest geometrically.

R is res_xhigh_po in the first-cut filter, whose temperature coefficient ngspice drops. The bench then applies the kit's coefficient (tc1 = −2.47e-3/K, tc2 = 2.7e-6/K², from 25 °C) to the measured R and prints r_tc_applied = 1.

## Loop bandwidth and margin

python/rcc/loopgain.py forms the open-loop gain

L(s) = [Kp·Ip·R / (1 + s·R·Cp) + Ki·Ii / (s·Ceff)] · e^(−s·Tref/2) / (s·N)

with Kp and Ki in Hz/V, so that the PFD's 1/2π cancels the oscillator's 2π. The rational part is a python-control transfer function, and the sampling delay is applied exactly on a grid of 6001 points from 1 kHz to 10 GHz (a Padé form is available). The crossover and the closed-loop −3 dB frequency are refined between grid points. The bench evaluates every N from 8 to 16 at the band nearest its target, with Kp and Ki read at the Vi where that band reaches the target and the pump codes of the register table (IPC = IIC = 8 after reset).

## Model runs

The measured dictionary is turned into rcc_params_CORNER.svh in the run folder by the model's generator, and the bench prints the largest relative change of any key against the committed set of its corner (param_change_max_pct, with the key in the log). The logic and the model are compiled with bench/model/tb_cold.sv.

| Run | Conditions | Figure |
|---|---|---|
| cold start | every N, start_fraction 0, 0.5 and 1, ring_scale set so that the target lies midway between the chosen band and its farther neighbour, the plates' offsets from a seed of the run's own | lock_us, the slowest, from the enable write to `locked` |
| hold | N = 16, 1 ms after lock with the trim running, leakage of the run's temperature, plate seed 1 | hold_1ms = 1 when no lock loss was seen |
| every run | | alarms, the sum of the model's assertions, with alarms_saturation and alarms_fine for pump saturation and DC_FINE with a forced event |

A block run, a model run or the generator that fails makes the bench exit non-zero.

## Committed parameter sets

model/params/rcc_params_tt.svh, rcc_params_slow.svh and rcc_params_fast.svh are generated from model/params/blocks.json with:

```
python3 python/rcc/model_params.py model/params/blocks.json --out model/params
```

blocks.json holds the dictionaries that `signoff sim signoff/raisecapclock.toml model --corner C` wrote (measured.json in each run folder) at tt, slow and fast, each at the corner's own temperature and supply, on the blocks of this revision with every block biased by rcc_bias (the runs of the results table below). One key does not come from the model bench. The bench reads the ring in short runs, before the floating plates of the band bank have settled, so it sets ring_vi_shift_v to 0. The committed sets carry instead the shift that the loop bench measured while the plates settled (ring_drift_pct of 0.351, 0.688 and 0.146% at tt, slow and fast, divided by Ki at N = 16), which is 9.5, 20.0 and 3.8 mV.

Against the sets before the pump reference in rcc_bias, the pump currents moved by -24% at slow (Ip 38.2 to 29.2 µA) and +24% at fast (37.4 to 46.3 µA) and by under 1% at tt, the pumps' lock charges and mismatches and their windows at slow and fast moved with them, and the other keys moved by under 1%, except the ring's curvature at tt (-0.0164 to -0.0126 /V²) and at fast (a small term either way), and the DC control's ratio errors (up to 0.04 at fast).

Against the sets before the bias block was in every run, the pumps' windows moved most (their lower ends by 34 to 39%, their upper ends by 6 to 13%), then the ring's curvature (28% at tt, 14% at slow, and at fast from −0.0018 to +0.0012 /V², a small term either way), LD_FAR at fast by 22% (2.616 to 3.366 ns), the proportional pump's mismatch at slow from −1.57 to −2.14%, the integral pump's lock charge at fast by 11% and both lock charges at slow by 5 to 8%, the pump currents and Irc at slow by about 4%, and every other key by under 2% (the mismatches at tt are under 0.04% either way).

## Results

Runs of `signoff sim signoff/raisecapclock.toml model -j 8` on the schematics of 14fbd3f, the revision with the pump reference in rcc_bias (the sign-off rehearsal of 14fbd3f gave the same figures) (every corner and its `at` points, eight runs side by side on an otherwise idle machine), every block biased by rcc_bias, with the logic committed in rtl/ (model, model bench). Loop figures come from the block runs through loopgain.py, and lock, hold and alarms from the model with rcc_ctrl.

| Figure | tt, 27 °C | tt, 125 °C | slow, 125 °C | fast, −40 °C | hot crossing | cold crossing |
|---|---|---|---|---|---|---|
| Closed-loop bandwidth, least (MHz) | 1.895 | 1.873 | 1.626 | 2.076 | 1.600 | 1.660 |
| Closed-loop bandwidth, greatest (MHz) | 2.105 | 1.947 | 1.890 | 2.251 | 1.640 | 1.805 |
| Phase margin, least (°) | 68.61 | 68.96 | 69.71 | 66.65 | 66.45 | 69.58 |
| Cold start to lock, slowest (µs) | 23.65 | 23.47 | 22.71 | 23.35 | 23.33 | 22.79 |
| Held lock for 1 ms | 1 | 1 | 1 | 1 | 1 | 1 |
| Alarms: all, pump saturation, DC_FINE | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| Pump windows, Vp and Vcp (V) | 0.324 to 1.353, 0.290 to 1.412 | 0.409 to 1.310, 0.384 to 1.370 | 0.390 to 1.244, 0.374 to 1.300 | 0.294 to 1.458, 0.258 to 1.520 | 0.447 to 1.203, 0.431 to 1.260 | 0.262 to 1.308, 0.229 to 1.364 |
| Recentring current (µA) | 15.76 | 15.83 | 17.18 | 13.99 | 12.77 | 16.52 |
| Recentring step, down and up, against VH − VL (V) | 0.305, 0.297, 0.599 | 0.303, 0.294, 0.599 | 0.280, 0.274, 0.569 | 0.322, 0.311, 0.629 | 0.288, 0.279, 0.569 | 0.272, 0.267, 0.569 |
| LD_NEAR and LD_FAR thresholds (ns) | 1.030, 4.030 | 1.030, 4.630 | 1.107, 4.707 | 0.766, 3.366 | 0.800, 4.200 | 1.113, 3.913 |

The hot crossing is ff with resistors and capacitors low at 1.71 V and 125 °C, and the cold crossing ss with them high at 1.71 V and −40 °C. The recentring current comes from a switched-capacitor reference in rcc_dcctl, so it follows C1 and VL rather than the bias block: the down step stays between 47 and 52% of VH − VL in every run above, where the constant-gm copy gave 0.629 V (110%) at the hot crossing and 0.155 V (27%) at the cold one.

The pump currents come from VL over a resistor of the loop resistor's kind and width, so Ip·R follows only VDD and the bandwidth stays between 1.60 and 2.25 MHz in every run above; the rerun of the fast corner at 125 °C (ff, passives low, 1.89 V, for hold_1ms) gives 1.95 to 1.99 MHz. Before it, the constant-gm copy nearly doubled the pump currents at the hot crossing (2.68 to 2.76 MHz, and 3.34 to 3.42 MHz at the fast corner at 125 °C), the pumps' windows ended only 47 mV above VH, and one cold start at N = 8 took Vcp 3 mV past the integral pump's window; at the cold crossing it gave about 0.62 of the corner current and 1.21 to 1.41 MHz. The hot crossing's windows now end 170 mV above VH and 137 mV below VL, and no run alarms.

LD_FAR at fast is now bracketed between 3.2 and 3.4 ns of offset (3.366 ns with the reset pulse), against the 2.616 ns that the committed set carried from a sweep with a gap from 1.2 to 3.5 ns (DR-32), and 3.34 ns from the flag deck.

## Run time

With a bias block in the pump, DC-control and PFD runs, the PFD's 30 cycles in one deck at a 10 ps step took 541 to 594 s on a loaded machine, so the flag sweep runs in its own deck at a 25 ps step (94 to 150 s) while the lock cycles keep the 10 ps step. The runs of the results table of the revision before the pump reference (65e2924 and 7931c29, `-j 1`) then took the following, alone on a machine shared with other simulations. The runs of this revision's table ran eight side by side and printed bench_cpu_s of 350 to 398 s at slow, fast and the crossings; their wall time is in doc/bringup.md (sign-off rehearsal of 14fbd3f, 3.5 to 5.9 minutes each).

| Run | CPU time (s) | Wall time (s) |
|---|---|---|
| tt, 27 °C | 791 | 437 |
| slow, 125 °C | 647 | 363 |
| fast, −40 °C | 756 | 422 |
| hot crossing | 619 | 358 |
| cold crossing | 668 | 394 |

The figures below come from earlier revisions, before the bias block was in every run.

Almost all of the bench's time goes into transient time points of the ring and PFD decks, and every figure rests on the same time points as before, so the shortened runs give the same figures. You can count the points as the rows of the ring_*.txt and pfd*.txt tables in the run folder. The runs below were made with `signoff sim signoff/raisecapclock.toml model --corner C --out FOLDER` on the schematics of this tree, which runs the corner and its 125 °C run side by side (four ngspice processes) on a shared machine. CPU time per point rose with the machine's load, which was higher during the later runs.

| Run | Ring and PFD time points | CPU time (s) | Wall time (s) |
|---|---|---|---|
| tt, 27 °C, before | 99201, 58668 | 730 | 450 |
| tt, 27 °C | 78962, 31358 | 624 | 383 |
| tt, 125 °C, before | 98944, 58668 | 686 | 412 |
| tt, 125 °C | 78762, 31358 | 604 | 370 |
| slow, 125 °C | 79476, 31358 | 431 | 269 |
| slow, second run at 125 °C | 79476, 31358 | 450 | 273 |
| fast, −40 °C | 81855, 31358 | 632 | 385 |
| fast, 125 °C | 81483, 31358 | 570 | 356 |

At tt, 27 °C and 125 °C, every printed figure and every key of measured.json was the same before and after. At slow and at fast, −40 °C, every block figure outside the ring, the PFD's included (LD_NEAR at 1.106 and 0.766 ns, LD_FAR at 4.656 and 2.616 ns), is that of the committed set. Those sets came from an earlier revision of the blocks, and their ring figures differ from these runs by as much as the tt run before the change differs from the committed tt set.

The gain points stay at 100 points a period over 10 cycles. The ring's drift after start depends on Vi and Vp, and the step's error depends on the period, so neither cancels between the points of a band. Read over 5 cycles, the gain waveforms of the tt run before the change gave Kp at N = 12 0.8% lower. Run again at 50 points a period (bands 41 and 13 at tt, schematic), with a point of their own at Vi = 0.9 V to scale them onto the band's frequency, they moved Ki at N = 8 by −0.8% and Kp by +0.9%. At 70 points a period they moved by less than 0.4%, but the extra point then costs what the coarser step saves. A voltage source in place of rcc_bias on VPREF moved band 13 by 0.015% at tt and saved no time.

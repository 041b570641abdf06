# Bring-up of the closed loop

The loop was first closed with every block behavioural (bench/behavioural/), and the stand-ins were then swapped for transistors one at a time, in the order bias, filter, PFD, proportional pump, integral pump, DC control, output buffer, counter, divider by 2 and oscillator. Every run is the loop bench (bench/loop.py) at tt from the same presets: the band nearest 800 MHz at Vi = 0.9 V, Vi at the value that gives 800 MHz in that band, Vp at VPREF, Vcp 40 mV below VH, and REF 2.5 ns ahead of the first DIVCLK edge. The band and Vi come from short runs of the bias, the oscillator and the dividers, and Vi is then corrected by one open-loop run of the whole PLL, whose ring sees its real load. All figures are schematic simulation.

## Cost of a time point

Before the loop bench was built, 200 ns of the oscillator, the divider by 2 and the counter were timed at tt on one ngspice thread with `.options method=trap` (`make cost`, bench/blocks/cost.sp, band 20 and a 25 ps maximum step).

| Figure | Value |
|---|---|
| MOSFETs (rcc_vco 150, rcc_div2 11, rcc_count 59) | 220 |
| Ring frequency (band 20, Vi = 0.9 V) | 653.5 MHz |
| Time points in 200 ns | 8013 |
| Points a ring cycle | 61.3 |
| CPU time | 44.2 s |
| Cost a time point | 5.52 ms |

Every MOSFET is evaluated at every Newton iteration, about five a time point, whether it switches or not, so the cost of a point follows the total MOSFET count (about 7 µs a MOSFET and iteration on this machine). The loop bench therefore uses the KLU solver and a 40 ps maximum step, close to where the truncation-error control alone settles (about 37 ps, or 30 points a nanosecond at 800 MHz), and runs 110 reference cycles. On the full loop of 700 MOSFETs, a 240 ns segment cost 0.72 s of CPU a nanosecond (7160 points, 5.0 iterations a point, 24 ms a point, `bench/loop.py --cycles 10`), so the MOSFET counts of the DC control, the PFD, the pumps and the counter were cut before the sign-off run.

## Swap sequence

`make bringup` (bench/bringup.py) runs one loop bench a step and writes doc/bringup_runs.md. Its last run used the blocks as they are in ip/, and steps 0 to 9 ran the bench for 110 reference cycles, before it gained the open-loop correction of Vi, so each started about 0.1 to 0.5% off in frequency. Every step locked, and the static phase error stayed within ±105 ps.

| Step | Swapped to transistors | Settling (ns) | Static phase error (ps) | DC-control events |
|---|---|---|---|---|
| 0 | none | 1320 | -21.7 | 3 |
| 1 | bias | 1320 | -20.7 | 3 |
| 2 | filter | 1320 | -20.4 | 3 |
| 3 | PFD | 1320 | 53.2 | 3 |
| 4 | proportional pump | 1400 | 72.5 | 3 |
| 5 | integral pump | 1400 | -6.6 | 3 |
| 6 | DC control | 1480 | 20.8 | 3 |
| 7 | output buffer | 1480 | 25.2 | 3 |
| 8 | counter | 1760 | 104.6 | 3 |
| 9 | divider by 2 | 1500 | 3.9 | 3 |
| 10 | oscillator (sign-off run, 120 cycles) | 1600 | -62.8 | 4 |

The transistor PFD moved the static phase error by about 75 ps and the proportional pump by another 20 ps, and the integral pump brought it back. The runs do not separate the causes: the PFD's output skews, the pumps' up and down mismatch and the settling tail still left in the last 20 cycles of a 110-cycle run can each move it. The behavioural oscillator with the transistor divider by 2 (step 9) cost 3558 s of CPU for 64,665 points, 55 ms a point and more than the whole transistor loop. Its cause was not looked into, because the step is only a bring-up run.

## Sign-off loop run

The loop bench runs every block as transistors (818 MOSFETs on 14fbd3f, 47 of them in rcc_bias) at N = 16 and 800 MHz, from presets with REF 2.5 ns ahead of the first DIVCLK edge. Before the closed loop it runs the bias, ring and dividers for 1.5 µs at the chosen band and Vi, until the floating bottom plates of the band bank have settled, and it starts every later run of the whole PLL with each plate set, at the operating point, to its ring node's level there plus the capacitor's mean voltage over the plate run's last 100 ns (the plate's own mean would leave it about 0.15 V high once the ring swings). Where bench/presets holds the plates' levels for the corner and the chosen band (plates_CORNER.json, written by `make plate-presets` from the plates.json of an earlier run), the plate run starts from them at their Vi and lasts 400 ns. If the ring then still moves by more than 0.02% over the run, or by more than 0.005% a 100 ns on the trend of its last 200 ns (a least-squares quadratic through every edge time, python/rcc/plates.py), the plates run on for the full 1.5 µs. The bench prints plates_from_preset, and ring_drift_pct only for plates settled from the operating point. The committed presets were written by bench/plate_presets.py from the run folders of `signoff sim signoff/raisecapclock.toml loop --corner C` at each corner with no preset in place. `make plate-presets` runs the same bench directly with `--presets-only --no-presets` and was not itself run on this revision. The band search starts at the band of the corner's committed plate preset: where that band and its neighbour bracket 800 MHz at Vi = 0.9 V, no other band runs, and otherwise the search from bands 0 and 63 follows; the last ring run of the Vi search also serves as the step-cap run of step_error_pct. Its first open-loop run takes the ring's frequency with REF running and the loop open, and gives the first DIVCLK edge and the density of time points. A second open-loop run takes the ring's frequency with the PFD running and both pumps at code 0, so that its time points fall as in the closed loop, and for the whole loop a third one checks the Vi preset corrected from it. Every step is capped at 40 ps at tt and at 25 ps at slow and fast, and the bench prints the ring's frequency error at that cap against a 10 ps step (step_error_pct).

At tt the whole loop runs, because lock_typical is judged on it. ngspice runs in its pipe mode, halts every five reference cycles from cycle 100 on, and the bench stops the run at the first halt at which the settle rule holds (python/rcc/lock.py, judge_lock), or after 140 cycles. A halt costs one write of the waveforms.

The first open-loop run predicts the whole loop's time points from its density over its last 40 ns, and its time at a fixed 24 ms a point, the cost of a point of the whole PLL at tt. The choice therefore follows the circuit and the corner, never the machine's load. At slow and fast the prediction passes 30 minutes, so the bench takes the specification's two-run form. The floating plates' levels follow Vi, so where the Vi of lock, estimated from the first open-loop run, lies more than 10 mV from the first plate run's, or where that run still moved the ring by more than 0.005% over its last 100 ns, the plates are settled again for 1.5 µs at the estimated Vi, from the first run's levels (at slow, plates settled 30 mV higher left the ring 0.22% slower than plates settled at the Vi of lock). Every later run takes these plates.

1. The settling run replaces the ring, the divider by 2 and the counter by a behavioural ring (rcc_pll_twin.spice, written into the run folder). Its frequency is f0 (1 + r t) + Ki (Vi - Vi0) + Kp (Vp - VPREF), where f0 is the ring's frequency in the open-loop run with the PFD running at the preset Vi0, Ki and Kp come from four runs of the transistor ring at ±20 mV of Vi and ±50 mV of Vp, all at the loop's step, and r is the drift of the transistor ring at the plate run's end, from the trend of its edges over the last 200 ns (ring_tail_pct). The phase is integrated on a capacitor, DIVCLK rises as it passes each whole reference cycle and falls half a cycle later, and CKV stays low, so nothing switches at the ring's rate and a 200 ps cap serves. Each DIVCLK edge has the mean shape of the transistor dividers' edges in the open-loop run with the PFD running (a pwl() table about the mid-rail crossing). The PFD's input inverters switch later on a slower edge, so an ideal edge moves the loop's balance point: at slow the dividers' edge rises in 160 ps from 10 to 90%, against 82 ps for the earlier tanh edge. In bench/blocks/pfd_edge.sp (schematic) a 160 ps ramp reaches DN 22.9 ps later than an 82 ps one at slow, 21.7 ps at tt and 17.2 ps at fast, and a copy of that deck fed with the dividers' own edge from a loop run at slow (not committed, as it holds waveform data) 32.5 ps later, because that edge flattens towards the rail. The drift term copies the plates' creep. The transistor ring keeps speeding up at the rate that the plate run ended with, and the transistor loop follows that drift with a net integral pump current of Ceff r f0 / Ki, which the PFD supplies with a standing pulse and which moves its balance point by tens of picoseconds. With the same drift the settling run balances where the transistor run will, and no source is added to the filter. The bench prints r as twin_drift_pct_per_us. Every other block is transistors. It starts at the Vi where the fitted ring runs at 800 MHz, with the same 2.5 ns step, halts every five cycles from cycle 100 up to 300, and stops at the first halt where the drift is under half the settle rule's limit (5 ps), so that the transistor run starts from a quieter state, and where Vcp's trend over the last 20 cycles keeps it clear of VL and VH for 78 cycles, one and a half times the transistor run. In an earlier settling run at slow Vcp walked towards VL by 0.8 mV a cycle, and without that condition a DC-control event could fall in the ten cycles in lock or in the step. It is then judged by the settle rule itself.
2. An open-loop run of the transistor PLL at the settled Vcp times the ring and finds its first DIVCLK edge. Its plates are those of the plate run's end, where the behavioural ring's drift started, so Vi is the settled Vi plus the drift that the behavioural ring ran up since, f0 r t / Ki at the settling run's end (vi_drift_mv).
3. The transistor run starts from that state with REF placed at the settling run's phase error. It runs ten reference cycles in lock and then moves REF 2.5 ns earlier for 40 more cycles, two cycles more than the agreement reads. The ten cycles must hold one DIVCLK edge in each REF period, drift by under 10 ps between their halves and see no DC-control event, and the step must be corrected with the right sign (ten cycles after it the offset lies closer to the lock level, on the same side). The static phase error is the mean offset of the ten cycles, agreement_pct compares the 40 cycles after the step with the model run from the state at the step, and the power is taken over the ten cycles.

The model's run of the same step (bench/loop_step.sv) uses the committed parameter set of the corner (model/params), which is the set that ships. The model bench compares that set with its own block runs at every corner and prints the largest change.

The bench is split by job, and `signoff` calls bench/loop.py:

| File | Contents |
|---|---|
| bench/loop.py | Command line, run folder and cells, band and Vi presets, plates, the first open-loop run and the choice of form |
| bench/loop_whole.py | Whole transistor loop, judged by the settle rule, with the model's step from the same presets |
| bench/loop_two_run.py | Behavioural ring, settling run, and the transistor run in lock and through the step |
| python/rcc/loop_sim.py | ngspice runs in batch and pipe mode, step caps and CPU accounting |
| python/rcc/loop_deck.py | Control codes, the PLL's deck with its presets, and the oscillator instances of the ring runs |
| python/rcc/loop_ring.py | Ring runs: band search, Vi preset, step error and the ring's gains |
| python/rcc/plates.py | Bank plates: their run, the committed presets and the second settling near the Vi of lock |
| python/rcc/loop_open.py | Operating point and the open-loop runs of the whole PLL |
| python/rcc/loop_checks.py | Settle checks, Vcp's trend, the pumps' compliance and the cost of a run |
| python/rcc/loop_model.py | The same phase step in the SystemVerilog model |

Every column comes from the loop bench's runs in the sign-off rehearsal of 14fbd3f (`.ci/run` on a clean clone, eight cores, empty HOME), the revision with the pump reference in rcc_bias; `signoff sim signoff/raisecapclock.toml loop --corner C` on the same revision gave the same figures to the last digit. Every figure is schematic simulation, and agreement_pct compares it with the model's committed set.

| Figure | tt | slow | fast |
|---|---|---|---|
| Form of the run | whole loop | two-run | two-run |
| Band, from the preset's band and its neighbour | 13 | 5 | 24 |
| Vi preset from the tuning runs (V) | 0.9263 | 0.8727 | 0.8881 |
| Plates from their committed preset | 1 | 1 | 1 |
| Ring's move over the 400 ns check from the preset (%) | 0.0088 | 0.0164 | 0.0100 |
| Ring's trend a 100 ns at the plate run's end (%) | 0.0022 | 0.0040, after the full plate run (0.0051 at the check) | 0.0025 |
| Ring's shift with the PFD running (%) | -0.013 | -0.012 | -0.022 |
| Vi preset of the closed loop (V) | 0.9121 | 0.8424 | 0.8832 |
| Ring at the step cap against 10 ps (%) | -0.333 | -0.108 | -0.134 |
| Whole closed loop, predicted (minutes) | 33 | 47 | 49 |
| Ring fit of the settling run, Ki and Kp (MHz/V) | – | 277.9, 95.1 | 313.2, 110.8 |
| DIVCLK's 10 to 90% rise in the open loop, taken by the behavioural DIVCLK (ps) | – | 159.5 | 125.2 |
| Drift of the behavioural ring, copied from the plate run (% a µs) | – | 0.0397 | 0.0249 |
| Settling run settled, its phase error (ps) | – | 1, -118.2 | 1, -26.2 |
| Settling time to within 50 ps (ns) | 1380 | 1320 | 1060 |
| Vcp's clearance from VL or VH on its trend at the end of the settling run (cycles) | – | 87 | 186 |
| Run stopped at its first settled check, whole loop or settling run (µs) | 2.447 | 2.745 | 2.445 |
| Vi at the end of that run against its preset (mV) | -1.74 | -1.94 | -1.72 |
| Vi added at the handoff for the behavioural ring's drift (mV) | – | 3.15 | 1.56 |
| Transistor ring at the settled state against 800 MHz (%) | – | 0.0419 | -0.0147 |
| Ten cycles in lock: mean offset less the settling run's (ps) | – | -8.3 | -4.9 |
| Ten cycles in lock: drift between their halves (ps) | – | 4.44 | 1.54 |
| Correction of the REF step of the right sign | – | 1 | 1 |
| Locked by the settle rule | 1 | 1 | 1 |
| Static phase error (ps) | -45.3 | -126.5 | -31.0 |
| Change of the mean offset between the last two windows (ps) | 8.60 | – | – |
| DC-control events | 3 | 1 | 3 |
| Vcp headroom to the bench's fixed compliance constants (mV) | 73.5 | 127.1 | -34.8 |
| Vp headroom to the same (mV) | 110.8 | 199.9 | 4.2 |
| Model against transistors, same step (%) | 4.7 | 5.1 | 6.1 |
| Supply power (mW) | 3.493 | 2.982 | 4.065 |

At tt the whole loop met the settle rule at its fifth check (2.447 µs). At slow the settling run settled at -118.2 ps and the ten transistor cycles held 8.3 ps below it with 4.4 ps of drift; at fast -26.2 ps, 4.9 ps below and 1.5 ps of drift. Both corrected the 2.5 ns step with the right sign. The static phase error at slow grew from -102.7 to -126.5 ps against the revision before the pump reference, because the integral pump's current at slow fell by 24% (34.8 to 26.3 µA) and the loop's standing charges are the same. At fast Vcp reached 1.335 V in the settling run's acquisition, over the bench's fixed compliance constant of 1.30 V (the upper end of the plan's window of 0.45 to 1.30 V over which the integral pump's up and down currents must match within 2%, python/rcc/loop_checks.py) but inside the fast corner's own 2% window of the integral pump, 0.258 to 1.520 V (model bench), because the pump currents at fast are now 24% above tt. Every corner started its plates from the committed presets (regenerated by `make plate-presets` on the revision before the pump reference); at slow the 400 ns check still read 0.0051% a 100 ns against 0.005%, so the plates ran on for 1.5 µs.

On the revision before the pump reference, the static phase errors at slow and fast were within 0.6 ps of those of the revision before it, which held the behavioural loop with a current into Vcp (79 nA at slow, 24 nA at fast), because the ten cycles always came from the transistor ring. They still include the plates' creep. The transistor ring speeds up by 0.048% a microsecond at slow, and the loop follows with a net integral pump current of about 79 nA (Ceff r f0 / Ki with Ceff from the committed model set, calculated), which the PFD supplies with a standing pulse of about 48 ps at slow and 15 ps at fast (the current times the REF period over the integral pump's current, calculated). A chip whose plates have settled would not show that part.

The plates do not settle within a run that the bench can afford, so the behavioural ring copies their drift rather than waiting for it to end. A 3 µs ring run from the committed preset at slow (settle_plates of python/rcc/plates.py with the loop bench's models and cells at slow, run once and not committed) sped the ring up from 801.069 to 801.865 MHz. Over its first 400 ns the ring gained 0.0047% each 100 ns, as the bench's check found, and over its last 400 ns still 0.0019%, so the drift had fallen by only about 2.5 times in 2.8 µs. Note that a single 100 ns window reads the drift to about ±0.002%, because the gain of one window over the next ranged from 0.001 to 0.007% in that run; the bench now reads the tail from a least-squares trend of every edge over the last 200 ns instead.

![Lock transient at tt](plots/lock_tt.png)

The plot is drawn by bench/plots.py from the whole loop's run at tt in the sign-off rehearsal of 14fbd3f (`bench/plots.py --spec-dir`).

### Cost of the loop bench

The table gives each ngspice run of the bench in the order that it runs, from the same three runs. Time points and analysis time are ngspice's own figures, where the run prints them. The other runs are given by their wall time, which under that load is close to their CPU time.

| Run | tt | slow | fast |
|---|---|---|---|
| Band search and the 10 ps step check, osc and osc_fine (wall, s) | 166 | 189 | 310 |
| Operating point, op (wall, s) | 29 | 15 | 11 |
| Plate check from the preset, 400 ns, plates (wall, s) | 69 | 111 | 77 |
| Open loop with the PFD off, phase0 (points, analysis s) | 2439, 67 | 3157, 59 | 3381, 105 |
| Open loop with the PFD on, phase1 (points, analysis s) | 3000, 61 | 4128, 123 | 4313, 176 |
| Open loop at the corrected preset, phase (points, analysis s) | 2993, 98 | – | – |
| Ring gains, four runs gain_* (wall, s) | – | 96 | 124 |
| Settling run, settle (points, analysis s) | – | 18202, 316 | 18294, 492 |
| Open loop at the settled state, handoff (points, analysis s) | – | 4117, 122 | 4319, 154 |
| Whole loop, loop, or transistor run, lock (points, analysis s) | 73603, 2390 | 44900, 1207 | 48446, 1440 |
| Whole bench, CPU (s) | 2450 | 1973 | 2528 |
| Whole bench, wall (minutes) | 48.5 | 40.5 | 49.9 |

The transistor run of the two-run form now holds 52 REF cycles (ten in lock, 40 after the step and two more) against 92 before, and took 44,900 and 48,446 points at slow and fast against 78,498 and 84,889, so the bench's CPU time fell from 2936 to 1973 s at slow and from 3602 to 2528 s at fast.

The ten cycles and the step are kept in one run. Run side by side from the handoff state, the step run would still need its own operating point and a few cycles in lock before the step, and it would save about eight cycles, under 4 minutes at fast. The state at the step would then be the handoff's rather than that of ten cycles in lock, which changes what agreement_pct and the correction compare. The saving would not shorten the sign-off either, because the tt bench is as long.

The tt bench bounds the loop rows. Its whole loop takes 40 of its 48.5 minutes, and it must run about 110 cycles: 68 to come within 50 ps of lock from the 2.5 ns step, and the settle rule's 40-cycle window after that. The checks at cycles 100 and 105 saw 38.4 and 18.7 ps of drift, so it stopped at its first settled check at 110. Checking every cycle from 100 would save at most four cycles (about 1.5 minutes) and move the window that is judged, and a coarser step costs more Newton iterations at this size (see the next section). The runs before the loop take 8.5 minutes. Of those, the 10 ps step check, the operating point and the plate check do not depend on each other and could run side by side, which would save about 1.5 minutes. With the three loop runs started first, they end at about 50 minutes on a shared machine, so the whole sign-off can end inside 60 minutes on eight cores only if the other benches fit into the remaining five slots in that time.

### Cost of the sign-off run

The sign-off rehearsal of the revision before the split loop bench (`.ci/run` on a clean clone, eight cores) took 87 minutes: 1 for the tests, 80 for the specification's benches and 5 for the two faults. signoff ran the benches in the order of the specification's rows, eight at a time. The oscillator benches took 8 minutes and the 33 filter runs 1 to 2 minutes each. The six model runs started at 8 minutes and took 11 each beside each other and the loops, so the loop at fast started at 19 minutes and ended the specification at 80. The loop at tt took 50 minutes, at slow 53 and at fast 61, of which its transistor run, then 80 cycles after the step, took 2387 s for 84,889 points. The plate presets replace 1.5 µs of plate runs a corner, and 3 µs at slow, by a 400 ns check.

The sign-off rehearsal of this revision (`.ci/run` on a clean clone of 287ded6, eight cores, empty HOME) took 51.3 minutes (3078 s): 1 for the set-up and the tests, 43.7 for the specification's benches and 6.5 for the two faults, and it ended SIGNOFF OPEN with every failing row on the pending list. signoff started the three loop runs and five model runs at once, so the other benches ran beside the loops. The wall times of each bench's runs, read from the first and last files of its run folders, from the start of the specification's benches:

| Bench and corner | Start (min) | End (min) | Wall time (min) |
|---|---|---|---|
| loop tt (whole loop) | 0.0 | 43.7 | 43.7 |
| loop slow (two-run form) | 0.0 | 39.3 | 39.3 |
| loop fast (two-run form) | 0.0 | 43.1 | 43.1 |
| model tt, slow, fast and their reruns at 125 °C | 0.0 to 9.5 | 9.5 to 17.1 | 7.6 to 10.7 each |
| osc tt, slow, fast | 9.8 | 16.4 to 17.2 | 6.6 to 7.4 each |
| filter, 30 mismatch samples | 10.7 to 20.4 | 11.4 to 21.3 | 0.6 to 1.2 each |
| filter tt, slow, fast, runs without mismatch with the slow approaches | 20.5 | 24.7 to 26.5 | 4.2 to 5.9 each |
| logic | 21.0 | 22.6 | 1.6 |
| hold tt, slow, fast | 21.3 to 24.7 | 31.0 to 34.0 | 9.3 to 11.3 each |
| model at the cold and hot crossings | 25.6 and 26.5 | 33.0 and 32.8 | 7.5 and 6.3 |

The loops bound the specification's benches. The transistor run of the two-run form now takes 40 cycles after the step, and the CPU time that the bench prints (loop_cpu_s) was 2228 s at tt, 1955 s at slow and 2199 s at fast, so the three loops now end within 4.4 minutes of each other.

The sign-off rehearsal of a65d01f (`.ci/run` on a clean clone, eight cores, empty HOME), with the switched-capacitor recentring reference, the gated SR inputs and the slow approaches in every filter run, took 68.7 minutes (4120 s): 59.8 for the specification's benches and 7.6 for the two faults, the rest for the set-up and the tests. It ended SIGNOFF FAIL, because the loop at fast missed the settle rule's drift (now on the pending list). The loops took longer than before (loop_cpu_s 3089 s at fast, against 2199 s), from the 72 added MOSFETs of rcc_dcctl and a higher cost a Newton iteration on the loaded machine, and the 33 filter runs took about 3 to 5 minutes each against 1, so the hold bench and the model's crossing runs started only after about 50 minutes. This is over the 60 minutes that CI must stay under, and the filter bench's slow approaches are the first cost to cut.

The sign-off rehearsal of 14fbd3f (`.ci/run` on a clean clone, eight cores, empty HOME) took 25.2 minutes (1510 s): 0.8 for the set-up and the tests, 21.1 for the specification's benches (1265 s) and 3.4 for the two faults (201 s), and it ended SIGNOFF OPEN with every failing row on the pending list. Against the rehearsal of a65d01f (68.7 minutes) four things changed. Three are in the benches: the band search starts at the committed plate preset's band and its neighbour (two ring runs where the search from bands 0 and 63 took five or six) and its last ring run serves as the step-cap run; the plates' tail is read from a least-squares trend, so the 400 ns check from the preset passes at tt and its 1.5 µs plate run is gone there (it still runs at slow); and the filter deck solves with KLU, which cut the trim search of one mismatch sample from 59 to 40 s (tt sample 1 run by hand twice, the machine's other load not held equal). The fourth is the machine. The whole loop at tt cost 11.6 ms a time point in this rehearsal (80,351 points, 1115 s of CPU) against 31 ms in the rehearsal of a65d01f, for nearly the same circuit and points. Part of that is load: there the three loops started beside five model runs of two processes each, 13 processes on eight cores, and here eight copies of one filter run side by side each took as long as one alone (69 to 76 s), so this machine ran eight processes without slowing them. How much is the core itself was not measured. CI's own time follows the machine it lands on: the rehearsal of a65d01f took 68.7 minutes and CI on the same benches 81. The wall times of each bench's runs, from the first and last files of its run folders, from the start of the specification's benches:

| Bench and corner | Start (min) | End (min) | Wall time (min) |
|---|---|---|---|
| loop tt (whole loop) | 0.0 | 20.8 | 20.8 |
| loop slow (two-run form) | 0.0 | 18.8 | 18.8 |
| loop fast (two-run form) | 0.0 | 19.2 | 19.2 |
| model tt, slow, fast and their reruns at 125 °C | 0.0 to 5.2 | 5.2 to 9.0 | 3.7 to 5.9 each |
| osc tt, slow, fast | 5.6 | 8.5 to 8.6 | 2.9 to 3.0 each |
| filter, 30 mismatch samples | 5.9 to 14.7 | 7.5 to 16.0 | 1.0 to 1.6 each |
| filter tt, slow, fast, runs without mismatch | 14.9 to 15.3 | 15.8 to 16.9 | 0.8 to 1.6 each |
| logic | 15.5 | 16.1 | 0.6 |
| hold tt, slow, fast | 15.8 to 16.0 | 20.1 to 21.1 | 4.3 to 5.2 each |
| model at the cold and hot crossings | 16.1 and 16.9 | 20.1 and 20.4 | 4.0 and 3.5 |

The loops still bound the specification's benches, and the hold bench and the model's crossing runs, which start last, end within 0.3 minutes of them. On a machine that runs the loops at that rehearsal's 31 ms a point the loops alone would take about 50 minutes, so the benches' cost stays the first thing to cut: the loop's two-run form at slow and fast runs its ten cycles and the step in one transistor run of 52 cycles, and the model bench's eight runs repeat its block runs at each point.

### Time step of the loop

A 40 ps cap takes fewer points than a 25 ps cap but many more Newton iterations a point at fast, while at tt it is the cheaper cap over a whole run. Copies of the bench's decks, with only the cap and the stop time changed, ran on one ngspice thread each on a shared machine:

| Run | Cap | Time points | Iterations a point | Analysis time (s) |
|---|---|---|---|---|
| fast, transistor run in lock, first 0.3 µs | 40 ps | 12090 | 9.1 | 405 |
| fast, the same | 25 ps | 13379 | 5.2 | 251 |
| fast, the same | 18 ps | 17527 | 4.6 | 426 |
| tt, closed loop, first 0.4 µs | 40 ps | 12313 | 5.4 | 473 |
| tt, the same | 30 ps | 14727 | 4.9 | 384 |
| tt, the same | 25 ps | 17089 | 4.7 | 430 |

With a 40 ps cap the transistor run of the two-run form at fast took 2844 s of CPU for 76,900 points (bench/loop.py run directly with `--form two-run`), and the whole bench 4201 s. The first 0.4 µs of the tt loop favoured 25 ps slightly, but over a whole run at tt the last open-loop run predicted 23.5 ms a point and 117,600 points at 25 ps against 24.5 ms and 75,900 points taken at 40 ps, so the bench keeps 40 ps at tt and uses 25 ps at slow and fast.

## Time step of the oscillator figures

Under the trapezoidal method a ring's simulated frequency falls as the time step grows, so the oscillator bench (bench/osc.sp) and the hold bench (bench/blocks/vco_temp.sp) size every step from the period they expect, at 100 points a ring period (`let ppc = 100` near the top of each deck). The hold bench ranks the bands in its sweep at 50 points a period, which moves a band's frequency by about 0.1% and is covered by the search residual, and it takes every VI from runs at 100 points.

You can check the convergence by running the oscillator deck at another step. The table compares the deck as committed (`signoff sim signoff/raisecapclock.toml osc --corner tt`) with copies at 200 and at 30 points a period (`bench/run_block.sh` on a copy of bench/osc.sp with `let ppc` changed), all on the schematic at tt. The figures at 100 points lie within 0.03% of those at 200, while 30 points, the step that the deck used before, runs 0.2 to 0.3% slow at the top of the range.

| Figure | 30 points | 100 points | 200 points |
|---|---|---|---|
| f_center_mhz (band 12, VI = 0.9 V) | 796.54 | 798.88 | 798.83 |
| f_mid_max_mhz | 1118.76 | 1121.26 | 1121.04 |
| f_max_mhz | 1262.99 | 1265.00 | 1264.92 |
| f_min_mhz | 210.37 | 210.58 | 210.60 |
| ki_mhz_per_v | 297.5 | 294.1 | 295.2 |
| kp_mhz_per_v | 99.1 | 101.5 | 101.7 |
| push_mhz_per_v | 22.9 | 17.4 | 17.4 |
| CPU time of the deck (s) | 154 | 232 | 647 |

The supply sensitivity is a difference of two nearby frequencies and is the figure most sensitive to the step. The CPU times were taken on a shared machine and include its load. At 100 points the hold bench took 447 s of CPU at tt, 691 s at slow and 611 s at fast (`signoff sim signoff/raisecapclock.toml hold`), inside its 15 minutes a corner.

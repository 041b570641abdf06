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

The loop bench as committed, with every block as transistors (685 MOSFETs) and 140 reference cycles, run by `signoff sim signoff/raisecapclock.toml loop --corner C` at each corner. The three corners ran side by side with the model's block runs inside each bench, so the CPU times are those of a shared machine. That run came just before the bench gained its budget of time points; at fast its closed loop had not finished when `signoff sim` stopped it after 90 minutes, so the fast column holds only the figures printed before the closed loop, and the bench as committed now refuses the closed loop there (about 94,500 points predicted against 90,000).

Before the closed loop the bench runs the bias, ring and dividers for 1.5 µs at the chosen band and Vi, until the floating bottom plates of the band bank have settled, and starts every later run of the whole PLL with the plates at those levels. Its open-loop runs then take the ring's frequency with REF and the PFD running and both pumps at code 0, so their time points fall as in the closed loop. The first loop's Vi creep (11 mV at tt and 22 mV at slow) came from the plates (doc/failures.md) and is gone.

| Figure | tt | slow | fast |
|---|---|---|---|
| Band | 13 | 5 | 24 |
| Vi preset from the tuning runs (V) | 0.9261 | 0.8791 | 0.8938 |
| Ring speed-up while the plates settle (%) | 0.351 | 0.688 | 0.146 |
| Vi preset after the open-loop runs (V) | 0.9078 | 0.8485 | 0.8833 |
| Ring move between the PFD off and on (%) | -0.006 | -0.014 | -0.006 |
| Ring at the 40 ps cap against 10 ps (%) | -0.359 | -0.284 | -0.384 |
| Locked by the settle rule | 1 | 1 | refused |
| Static phase error, last 20 cycles (ps) | -23.1 | -73.6 | refused |
| Change of the mean offset between the last two windows (ps) | -1.56 | -0.37 | refused |
| Settling time (ns) | 1440 | 1900 | refused |
| Vi at the end against its preset (mV) | -0.97 | -2.13 | refused |
| DC-control events | 3 | 3 | refused |
| Vcp headroom to compliance (mV) | 76.3 | 66.2 | refused |
| Vp headroom to compliance (mV) | 109.2 | 153.5 | refused |
| Model against transistors, same step (%) | 4.9 | 3.5 | refused |
| Supply power, last 200 ns (mW) | 3.322 | 2.875 | refused |
| Time points of the closed-loop run | 87934 | 80458 | refused |
| Cost a point (ms) | 28.62 | 27.16 | refused |
| CPU time of the whole bench (s) | 3001 | 2730 | refused |

The settling figures are schematic simulation, and agreement_pct compares them with the model run from the same presets and step. The first loop's sign-off run, with 120 cycles and presets from runs without the PFD or the settled plates, locked at tt (-61.0 ps) and fast (13.7 ps) and had not settled at slow.

![Lock transient at tt](plots/lock_tt.png)

The plot is drawn by bench/plots.py from the first loop's run alone at tt and has not been redrawn for this revision.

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

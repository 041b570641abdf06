# raisecapclock

raisecapclock is an integer-N ring PLL on SKY130 that clocks a many-core accelerator at 400 to 800 MHz from a 50 MHz reference, at 1.8 V ±5% and -40 to 125 °C. Its dual-path loop filter enlarges the integrating capacitor by passive scaling: the integral pump charges C1, which couples through a small series Cb onto C2 at the integral control node Vi. A DC-control circuit keeps the pump node Vcp in range by recentring C1 while a compensating current holds Vi still. The analog blocks are hand-written SPICE subcircuits on the kit's devices. The start-up logic and the real-number SystemVerilog model are not built yet.

```
 REF ──► PFD ──UP/DN──┬─► CP_PROP ─► Vp ── R to VPREF, Cp ──────────┐
          ▲           └─► CP_INT ──► Vcp ─C1─┐                      ▼
          │                 DCCTL ◄─ Vcp     Cb─► Vi ─C2         VCO (ring, band bank) ─► OUTBUF ─► CLKOUT
          │     Irc into Vcp, Icomp into Vi ─┘                      │   /1 /2 /4, REF bypass
          └──────── COUNT (/4 to /8) ◄── DIV2 (TSPC) ◄──────────────┘
 BIAS (constant-gm) feeds every block.
```

## Results

Every figure below is schematic simulation (transistors with estimated wire loads), at the typical corner (tt, 1.8 V, 27 °C) unless the row says otherwise. Nothing is extracted yet. `make` reruns the two sign-off benches at tt and prints their table.

| Figure | Specification | Result | Run |
|---|---|---|---|
| Lowest frequency, band 63 at Vi = 0.5 V | at most 400 MHz | 202 MHz (tt), 141 (slow), 310 (fast) | osc bench |
| Highest frequency, band 0 at Vi = 1.3 V | at least 800 MHz | 1249 MHz (tt), 1057 (slow), 1529 (fast) | osc bench |
| Least overlap of adjacent bands | at least 3% | 28.8% (tt), 26.2 (slow), 29.3 (fast) | osc bench |
| Largest band step | at most 4% (plan) | 3.3% (tt), 3.8 (slow), 3.1 (fast) | osc bench |
| Band span at Vi = 0.9 V | 400 to 800 MHz inside | 240 to 1096 MHz (tt), 168 to 936 (slow), 361 to 1343 (fast) | osc bench |
| Ki, Kp at 800 MHz | near 300 and 100 MHz/V (plan) | 315 and 101 MHz/V | osc bench |
| Vi holding 400 or 800 MHz from -40 to 125 °C in a band chosen at either end | 0.5 to 1.3 V | 0.69 to 1.11 V (tt), 0.64 to 1.19 (slow), 0.71 to 1.10 (fast) | hold bench |
| Lock from a 2.5 ns phase error, N = 16 | locked | locked, settled in 1.58 µs (tt); not settled after 120 cycles (slow); locked, settled in 1.48 µs (fast) | loop bench |
| Static phase error, untrimmed | within ±200 ps | -61.0 ps (tt), -180.9 (slow, still moving), 13.7 (fast) | loop bench |
| Supply power at 800 MHz, /1 into 200 fF | at most 12 mW | 3.15 mW | loop bench |
| DC-control events during settling | at least one | 4 | loop bench |
| Vcp and Vp during the run | inside the pumps' compliance (0.45 to 1.30 V and 0.55 to 1.25 V) | 0.53 to 1.21 V and 0.84 to 1.14 V | loop bench |
| CPU time of the loop bench | under 30 minutes | 25.5 minutes alone (`make` in a clean clone, 72,000 time points, 18.9 ms a point), 32.3 minutes beside the other corners in `signoff run` | loop bench |

The tt figures of the osc and hold benches come from `signoff sim signoff/raisecapclock.toml BENCH --corner tt`, and their slow and fast figures from the same decks run with `bench/run_block.sh`. The loop figures at every corner come from `signoff run signoff/raisecapclock.toml` in a clean clone (the CI run of this revision), except the CPU time alone, which comes from `make` in a clean clone (the same figures, from `signoff sim` of the loop bench at tt). At slow, Vi in the closed loop creeps about 22 mV below its open-loop preset and the loop has not settled after 120 cycles (doc/failures.md). The model, the jitter budget, the filter and pump sign-off benches, the logic and the layout are not built.

The whole specification is judged by `signoff run signoff/raisecapclock.toml`. Rows that are not met yet, and every part of the specification that is not built, are listed with their reasons in signoff/pending.

## Using the project

You need ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3.11 with its venv module, GNU make and the sign-off command `signoff`, which judges the design against the specification. Only a sign-off run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that what fails is on the pending list.

| Command | What it does |
|---|---|
| `make` | Runs the oscillator and loop benches at tt through `signoff sim` and prints the results table (about 35 minutes on one core) |
| `make check` | Runs the tests of the measurement code, prints signoff/pending and runs `signoff run` on each configuration in signoff/ |
| `make blocks` | Runs every block deck in bench/blocks/ at tt |
| `make bringup` | Closes the loop on behavioural blocks and swaps them for transistors one at a time (doc/bringup_runs.md) |
| `make cost` | Times 200 ns of the oscillator and dividers (doc/bringup.md) |
| `make plots` | Redraws the plots in doc/plots/ from the runs of `make` |

Both `make` and `make check` create the Python environment in .venv from requirements.txt first.

## Contents

| Path | Contents |
|---|---|
| ip/ | One subcircuit a block, and ip/rcc_pll.spice, which connects them |
| bench/osc.sp | Oscillator sign-off deck (tuning curves over the 64 bands) |
| bench/loop.py | Closed-loop sign-off bench on transistors |
| bench/blocks/ | Block decks, run with bench/run_block.sh |
| bench/behavioural/ | Behavioural stand-ins for bring-up, never part of the IP |
| python/rcc/ | Edge, phase, lock and power measurement of the loop bench |
| tests/ | Tests of the measurement code |
| signoff/ | Sign-off configuration, the specification's limits and the pending list |
| doc/ | Block contract, datasheet, bring-up record, design review and design failures |

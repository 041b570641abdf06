# raisecapclock

raisecapclock is an integer-N ring PLL on SKY130 that clocks a many-core accelerator at 400 to 800 MHz from a 50 MHz reference, at 1.8 V ±5% and -40 to 125 °C. Its dual-path loop filter enlarges the integrating capacitor by passive scaling: the integral pump charges C1, which couples through a small series Cb onto C2 at the integral control node Vi. A DC-control circuit keeps the pump node Vcp in range by recentring C1 while a compensating current holds Vi still. The analog blocks are hand-written SPICE subcircuits on the kit's devices. The start-up and calibration logic rcc_ctrl is synthesisable SystemVerilog, and rcc_pll_model is a real-number SystemVerilog model of the analog macro with the same ports.

```
 REF ──► PFD ──UP/DN──┬─► CP_PROP ─► Vp ── R to VPREF, Cp ──────────┐
          ▲    │      └─► CP_INT ──► Vcp ─C1─┐                      ▼
          │    └► LD_NEAR, LD_FAR  DCCTL ◄─ Vcp  Cb─► Vi ─C2     VCO (V-to-I, ring, band bank) ─► OUTBUF ─► CLKOUT
          │     Irc into Vcp, Icomp into Vi ─┘                      │   /1 /2 /4, glitch-free REF select
          └──────── COUNT (/4 to /8, DIV_RUN) ◄── DIV2 (TSPC) ◄─────┘
 BIAS (constant-gm; the pumps' references VL over R) feeds every block.  rcc_ctrl (SystemVerilog, on REF) sets the codes and reads the flags.
```

## Results

Every analog figure below is schematic simulation (transistors with estimated wire loads); nothing is drawn or extracted yet. Model figures come from rcc_pll_model with parameters that the model bench measured on the schematic blocks at the same corner. Typical is tt, 1.8 V, 27 °C; slow is ss, 1.71 V, 125 °C, resistors and capacitors high; fast is ff, 1.89 V, -40 °C, low.

| Figure | Specification | tt | slow | fast | Source and run |
|---|---|---|---|---|---|
| Lowest band at Vi = 0.5 V | at most 400 MHz | 210.6 | 147.6 | 311.3 MHz | schematic, osc bench |
| Highest band at Vi = 1.3 V | at least 800 MHz | 1265.2 | 1069.3 | 1531.0 MHz | schematic, osc bench |
| Least overlap of adjacent bands | at least 3% | 26.1 | 23.5 | 27.7% | schematic, osc bench |
| Band span at Vi = 0.9 V | 400 to 800 MHz inside | 245 to 1121 | 172 to 957 | 362 to 1350 MHz | schematic, osc bench |
| Ki, Kp at 800 MHz | | 295, 101 | 273, 92 | 314, 110 MHz/V | schematic, osc bench |
| Supply sensitivity at 800 MHz | | 17.3 | 46.3 | -28.3 MHz/V | schematic, osc bench |
| Vi holding 400 or 800 MHz in a band chosen at either supply and temperature end, 2.8% residual | 0.5 to 1.3 V | 0.777 to 1.044 | 0.745 to 1.078 | 0.764 to 1.052 V | schematic, hold bench |
| Vi step per DC-control event at the code that the trim chooses, worst of 10 mismatch samples, pulsed and slowly reached events | at most 2 mV | 0.952 | 1.096 | 1.154 mV | schematic, filter bench |
| The same step before trim | printed | 1.152 | 0.975 | 1.562 mV | schematic, filter bench |
| Capacitance ratio | at least 20 | 23.64 | 23.51 | 23.78 | schematic, filter bench |
| Closed-loop bandwidth over N = 8 to 16 | 1.0 to 3.0 MHz | 1.90 to 2.11 | 1.63 to 1.89 | 2.08 to 2.25 MHz | model, model bench |
| Phase margin, least | at least 50° | 68.6 | 69.7 | 66.7° | model, model bench |
| Cold start to lock, slowest N | at most 30 µs | 23.7 | 22.7 | 23.4 µs | model with rcc_ctrl, model bench |
| 1 ms hold at 125 °C | stays locked | held | held | held | model, model bench rerun at 125 °C |
| Assertions fired | none | 0 | 0 | 0 | model, model bench |
| At the crossings: bandwidth, margin, cold start, assertions | own rows, as at the corners | | cold (ss, passives high, 1.71 V, -40 °C): 1.66 to 1.81 MHz, 69.6°, 22.8 µs, 0 | hot (ff, passives low, 1.71 V, 125 °C): 1.60 to 1.64 MHz, 66.5°, 23.3 µs, 0 | model, model bench with every block biased by rcc_bias |
| Lock from a 2.5 ns phase error, N = 16 | locked and settled | locked, settled in 1.38 µs (whole loop) | locked, settled in 1.32 µs (two-run form) | locked, settled in 1.06 µs (two-run form) | schematic, loop bench |
| Static phase error, untrimmed, settled runs only | within ±200 ps | -45.3 ps | -126.5 ps | -31.0 ps | schematic, loop bench |
| Model against transistors on the same phase step | within 20% | 4.7 | 5.1 | 6.1% | schematic and model, loop bench |
| Supply power at 800 MHz, /1 into 200 fF | at most 12 mW | 3.49 | 2.98 | 4.07 mW | schematic, loop bench |
| Logic bench failures, unknown outputs after reset | none | 0, 0 | one run | one run | model with rcc_ctrl, logic bench (no corners; its cases use every committed set) |

Every figure in the table comes from the sign-off rehearsal of this revision (`.ci/run` on a clean clone of 14fbd3f, which runs `signoff run signoff/raisecapclock.toml`, and ended SIGNOFF OPEN with every failing row on the pending list; later commits change only docs, plots and signoff/pending), the filter figures with their 10 mismatch samples. The osc rows and the hold bench gave the same figures as the rehearsals of 287ded6 and a65d01f, because the oscillator did not change. The trimmed DC step is taken at the code that the shipped trim's procedure chooses, not at the best code, so it is larger than in the revision before. The loop bench starts from presets with REF 2.5 ns ahead of the first DIVCLK edge, judges lock by the settle rule (the mean offset of the last 20 cycles within 10 ps of the 20 before, with no DC-control event in those 40), and prints the static phase error only when that holds. At tt every block is transistors for the whole run, which stops at the first check after cycle 100 that meets the settle rule. At slow and fast the whole loop would take over 30 minutes (its time points predicted from an open-loop run, at 24 ms a point), so the bench takes the specification's two-run form: a settling run with the ring and dividers behavioural, fitted to the transistor ring's runs at that corner, then a transistor run started in lock from its state, ten cycles in lock and a 2.5 ns REF step followed for 40 cycles. There the static phase error comes from the ten transistor cycles. The same phase step is run in the model with the committed parameter set of the corner, and agreement_pct is the largest cycle-by-cycle difference of the REF-to-DIVCLK offset as a percentage of the step, over 80 cycles at tt and 40 at slow and fast. doc/bringup.md describes the runs and holds every figure of them and their cost. The behavioural DIVCLK takes the transistor dividers' own edge shape, and the behavioural ring copies the transistor ring's own drift from the bank plates' slow creep, read from the ring-only plate run, which moves the transistor loop's balance point. No source is placed on a filter node. The static phase errors include part of that creep.

The whole specification is judged by `signoff run signoff/raisecapclock.toml`. Rows that are not met yet, and every part of the specification that is not built (the pump bench and reference spur, the jitter budget, the logic's OpenROAD flow and the layout), are listed with their reasons in signoff/pending. Design failures and their fixes are in doc/failures.md, the block decks at the four crossings of process, supply, temperature and passives are in doc/crossings.md (`make crossings`, with the misses listed in signoff/pending), and the design review of the plan and of the landed design is in doc/design_review.rst.

## Using the project

You need ngspice 45, Icarus Verilog, the sky130A PDK under `$PDK_ROOT`, Python 3.11 with its venv module, GNU make and the sign-off command `signoff`, which judges the design against the specification. Only a sign-off run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that fails is on the pending list.

| Command | What it does |
|---|---|
| `make` | Runs the oscillator and loop benches at tt through `signoff sim` and prints the results table (about an hour on one core) |
| `make check` | Runs the tests of the measurement code, prints signoff/pending and runs `signoff run` on each configuration in signoff/ |
| `make blocks` | Runs every block deck in bench/blocks/ at tt |
| `make crossings` | Runs each block's shortest deck at the four crossings of process, supply and temperature |
| `make model-example` | Locks the model by hand at `CORNER` (default tt) and holds it for `HOLD_US` (default 1000 µs) |
| `make model-params` | Writes the model's parameter sets from model/params/blocks.json |
| `make bringup` | Closes the loop on behavioural blocks and swaps them for transistors one at a time (doc/bringup_runs.md) |
| `make cost` | Times 200 ns of the oscillator and dividers (doc/bringup.md) |
| `make plots` | Redraws the plots in doc/plots/ from the runs of `make` (bench/plots.py `--spec-dir` takes a sign-off run's folder instead) |

Both `make` and `make check` create the Python environment in .venv from requirements.txt first.

## Contents

| Path | Contents |
|---|---|
| ip/ | One subcircuit a block, and ip/rcc_pll.spice, which connects them |
| rtl/ | rcc_ctrl and its submodules, one module a file |
| model/ | rcc_pll_model, its parameter sets for tt, slow and fast, and two example testbenches |
| bench/osc.sp, bench/filter.sp | Oscillator and filter sign-off decks |
| bench/loop.py, bench/model.py, bench/logic.py | Closed-loop transistor bench (with bench/loop_whole.py and bench/loop_two_run.py), model bench and logic bench |
| bench/blocks/ | Block decks, run with bench/run_block.sh |
| bench/behavioural/ | Behavioural stand-ins for bring-up, never part of the IP |
| tb/logic/ | The logic's self-checking testbench and reset test |
| python/rcc/ | Measurements and runs of the benches: edges, lock, loop gain, the plates, the loop bench's runs (loop_*), the model bench's block runs and model runs (model_*), the model's parameter generator |
| tests/ | Tests of the measurement code, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | Sign-off configuration, the specification's limits and the pending list |
| doc/ | Datasheet, block contract, registers, model, model bench, bring-up record, design review and design failures |

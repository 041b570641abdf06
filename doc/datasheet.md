# raisecapclock datasheet

raisecapclock is an integer-N ring PLL for SKY130 that multiplies a 50 MHz reference by N = 8 to 16 (even) into 400 to 800 MHz and delivers it divided by 1, 2 or 4 into 200 fF. This sheet covers the analog macro (ip/rcc_pll.spice), its control logic rcc_ctrl and its real-number model. The analog blocks are schematic netlists with estimated wire loads, and nothing is drawn yet.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply VDD | 1.71 to 1.89 V |
| Temperature | -40 to 125 °C |
| Reference | 50 MHz, rail to rail |
| Output | 400 to 800 MHz at /1, into 200 fF |
| Multiplication N | 2 × NHALF, NHALF = 4 to 8 (code 000 is 8) |

## Ports

| Port | Direction | Function |
|---|---|---|
| REF | in | 50 MHz reference, also the logic's clock |
| CLKOUT | out | output clock into 200 fF |
| DIVCLK | out | counter output, 50 MHz in lock, counted by the logic |
| BAND[5:0] | in | oscillator band, 0 is the fastest |
| NHALF[2:0] | in | counter modulus N/2 (code 000 is 8) |
| IPC[3:0], IIC[3:0] | in | proportional and integral pump currents, IPC × 37/8 µA and IIC × 33/8 µA |
| TRIM[3:0] | in | compensating-current ratio trim, 8 is the reset code |
| LOOP_EN | in | PFD enable |
| PRESET | in | ties Vi, Vcp and Vp to their preset levels |
| DIV_RUN | in | holds both dividers at their start state while low; its rise is retimed onto the ring clock |
| DC_EN, DC_FUP, DC_FDN, DC_FINE | in | automatic recentring, forced events, fine step |
| OUTSEL[1:0] | in | output divide /1, /2, /4 (00, 01, 10); change it only while REF is selected |
| SEL_REF | in | asks for REF at CLKOUT through the glitch-free select |
| OUT_EN | in | output gate |
| PD | in | power-down of the bias; assert it only once REF_SELD is high |
| CMP_HI, CMP_LO | out | REF-latched DC-control comparator outputs |
| LD_NEAR, LD_FAR | out | lock flags: both PFD pulses under 1 ns, or either over 4 ns, in the previous REF cycle; they change after REF falls |
| REF_SELD | out | high while CLKOUT runs from REF, low while it runs from the ring |
| VDD, VSS | supply | 1.8 V and ground |

The control inputs are driven by the logic, rcc_ctrl (rtl/), whose register map is in doc/registers.md. The real-number model of the macro, rcc_pll_model (model/), has the same ports with the numbered bits gathered into vectors (doc/model.md).

## Performance

Schematic simulation with estimated wire loads. Typical is tt, 1.8 V, 27 °C; slow is ss, 1.71 V, 125 °C; fast is ff, 1.89 V, -40 °C.

| Parameter | Condition | Typical | Slow | Fast | Unit | Run |
|---|---|---|---|---|---|---|
| Frequency range covered by the bands | Vi 0.5 to 1.3 V | 202 to 1249 | 141 to 1057 | 310 to 1529 | MHz | osc bench |
| Frequency range at the search level | Vi = 0.9 V | 240 to 1096 | 168 to 936 | 361 to 1343 | MHz | osc bench |
| Band step, largest | Vi = 0.9 V | 3.3 | 3.8 | 3.1 | % | osc bench |
| Band overlap, least | | 28.8 | 26.2 | 29.3 | % | osc bench |
| Integral gain Ki | 800 MHz | 315 | 289 | 321 | MHz/V | osc bench |
| Proportional gain Kp | 800 MHz | 101 | 98 | 112 | MHz/V | osc bench |
| Oscillator power | 800 MHz | 1.70 | 1.39 | 2.12 | mW | osc bench |
| Vi range holding a band over -40 to 125 °C | 400 and 800 MHz | 0.69 to 1.11 | 0.64 to 1.19 | 0.71 to 1.10 | V | hold bench |
| Settling from a 2.5 ns phase error | N = 16 | 1.58 | not settled in 2.4 | 1.48 | µs | loop bench |
| Static phase error, untrimmed | N = 16, DIVCLK lagging positive | -61.0 | -180.9 (still moving) | 13.7 | ps | loop bench |
| Supply power | 800 MHz, /1 into 200 fF | 3.15 | 2.74 | 3.69 | mW | loop bench |

The typical figures of the three benches come from `signoff sim signoff/raisecapclock.toml BENCH --corner tt`, the slow and fast ones of the osc and hold benches from `bench/run_block.sh DECK CORNER`, and those of the loop from `signoff run signoff/raisecapclock.toml` in a clean clone.

## Plots

The plots are drawn by bench/plots.py (`make plots`) from the runs of `make`.

![Tuning curves at tt](plots/tuning_tt.png)

![Lock transient at tt](plots/lock_tt.png)

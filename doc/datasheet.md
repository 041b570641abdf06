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
| PD | in | power-down of the bias and the oscillator, which stops the ring with CKV high; assert it only once REF_SELD is high |
| CMP_HI, CMP_LO | out | REF-latched DC-control comparator outputs |
| LD_NEAR, LD_FAR | out | lock flags: both PFD pulses under 1 ns, or either over 4 ns, in the previous REF cycle; they change after REF falls |
| REF_SELD | out | high while CLKOUT runs from REF, low while it runs from the ring |
| VDD, VSS | supply | 1.8 V and ground |

The control inputs are driven by the logic, rcc_ctrl (rtl/), whose register map is in doc/registers.md. The real-number model of the macro, rcc_pll_model (model/), has the same ports with the numbered bits gathered into vectors (doc/model.md).

## Performance

Schematic simulation with estimated wire loads, and the model with parameters measured on those schematics at the same corner. Typical is tt, 1.8 V, 27 °C; slow is ss, 1.71 V, 125 °C, resistors and capacitors high; fast is ff, 1.89 V, -40 °C, low.

| Parameter | Condition | Typical | Slow | Fast | Unit | Source and run |
|---|---|---|---|---|---|---|
| Frequency range covered by the bands | Vi 0.5 to 1.3 V | 210.6 to 1265.2 | 147.6 to 1069.3 | 311.3 to 1531.0 | MHz | schematic, osc bench |
| Frequency range at the search level | Vi = 0.9 V | 245.4 to 1121.4 | 172.1 to 956.6 | 362.1 to 1349.8 | MHz | schematic, osc bench |
| Band step, largest | Vi = 0.9 V | 3.11 | 3.78 | 2.83 | % | schematic, osc bench |
| Band overlap, least | | 26.1 | 23.5 | 27.7 | % | schematic, osc bench |
| Integral gain Ki | 800 MHz | 295 | 273 | 314 | MHz/V | schematic, osc bench |
| Proportional gain Kp | 800 MHz | 101.4 | 92.0 | 109.5 | MHz/V | schematic, osc bench |
| Supply sensitivity | 800 MHz, Vi = 0.9 V | 17.3 | 46.3 | -28.3 | MHz/V | schematic, osc bench |
| Oscillator power | 800 MHz | 1.74 | 1.42 | 2.14 | mW | schematic, osc bench |
| Supply current in power-down, bias, filter and oscillator | PD high, operating point | 4.86 | 89.9 | 3.41 | nA | schematic, vco_pd deck, with the pump reference |
| CKV edges in power-down | 1 µs with PD high, CKV parked high | 0 | 0 | 0 | | schematic, vco_pd deck |
| Restart after PD falls | band 13, preset held, first CKV cycle within 5% of the settled period (first rising edge) | 344.0 (30.6) | 461.5 (41.1) | 154.7 (21.9) | ns | schematic, vco_pd deck |
| Vi range holding a band | 400 and 800 MHz, band chosen at either supply and temperature end with the 2.8% residual | 0.777 to 1.044 | 0.745 to 1.078 | 0.764 to 1.052 | V | schematic, hold bench |
| Vi step per DC-control event after trim | at the code that the trim's procedure chooses, worst of 10 mismatch samples, pulsed and slowly reached events | 0.952 | 1.096 | 1.154 | mV | schematic, filter bench |
| Vi step per DC-control event before trim | TRIM = 8, worst of 10 | 1.152 | 0.975 | 1.562 | mV | schematic, filter bench |
| Capacitance ratio | effective over drawn C1 + C2 + Cb | 23.64 | 23.51 | 23.78 | | schematic, filter bench |
| PFD reset pulse | UP and DN both high, REF and DIVCLK aligned, ending as UP falls (DN falls later) | 315.6 | 389.5 | 253.4 | ps | schematic, pfd_reset deck |
| Lock flag thresholds LD_NEAR, LD_FAR | pulse width, REF leading | 0.97, 3.94 | 1.06, 4.81 | 0.87, 3.34 | ns | schematic, pfd_flags deck |
| CLKOUT duty cycle at /1 | 800 MHz from a 50% CKV, mean of 32 cycles | 50.6 | 50.1 | 51.8 | % | schematic, outbuf_modes deck |
| Closed-loop bandwidth | N = 8 to 16, nearest band | 1.90 to 2.11 | 1.63 to 1.89 | 2.08 to 2.25 | MHz | model bench (block runs and loop gain) |
| Phase margin, least | N = 8 to 16, Tref/2 delay | 68.6 | 69.7 | 66.7 | ° | model bench (block runs and loop gain) |
| Cold start to lock, slowest | every N, start window and largest residual, the plates' offset drawn at each band change | 23.7 | 22.7 | 23.4 | µs | model with rcc_ctrl, model bench |
| 1 ms hold at 125 °C | leakage fitted at 125 °C | held | held | held | | model, model bench at 125 °C |
| Model at the crossings | cold: ss, passives high, 1.71 V, -40 °C; hot: ff, passives low, 1.71 V, 125 °C | | cold: 1.66 to 1.81 MHz, 69.6°, 22.8 µs, no alarm | hot: 1.60 to 1.64 MHz, 66.5°, 23.3 µs, no alarm | | model bench, every block biased by rcc_bias |
| Macro supply current in power-down | PD high, REF running, tt | 35.9 | | | µA | schematic, vco_pd_macro deck, before the gated SR inputs |
| Lock from a 2.5 ns phase error | N = 16, settle rule | locked, settled in 1.38 µs (whole loop) | locked, settled in 1.32 µs (two-run form) | locked, settled in 1.06 µs (two-run form) | | schematic, loop bench |
| Static phase error, untrimmed | N = 16, DIVCLK lagging positive; ten transistor cycles in lock in the two-run form | -45.3 | -126.5 | -31.0 | ps | schematic, loop bench |
| Change of the mean offset at lock | last two 20-cycle windows (whole loop), halves of the ten cycles in lock (two-run form) | 8.60 | 4.44 | 1.54 | ps | schematic, loop bench |
| Vi at the end against its open-loop preset | end of the whole loop or of the settling run | -1.74 | -1.94 | -1.72 | mV | schematic, loop bench |
| DC-control events during settling | | 3 | 1 | 3 |  | schematic, loop bench |
| Vcp, least and greatest | | 0.540 to 1.227 | 0.656 to 1.173 | 0.559 to 1.335 | V | schematic, loop bench |
| Vp, least and greatest | | 0.861 to 1.139 | 0.823 to 1.050 | 0.881 to 1.246 | V | schematic, loop bench |
| Model against transistors | same 2.5 ns step, 80 cycles at tt and 40 at slow and fast | 4.7 | 5.1 | 6.1 | % | schematic, loop bench |
| Supply power | 800 MHz, /1 into 200 fF; last 200 ns (whole loop) or the ten cycles in lock (two-run form) | 3.493 | 2.982 | 4.065 | mW | schematic, loop bench |

The filter, model and loop figures come from the sign-off rehearsal of 14fbd3f (`.ci/run` on a clean clone, which runs `signoff run signoff/raisecapclock.toml`), the revision with the pump reference in rcc_bias. The osc and hold figures come from the sign-off rehearsal of 287ded6, and the osc and hold benches gave the same figures in the rehearsals of a65d01f and 14fbd3f, because the oscillator did not change, and the PFD, CLKOUT and power-down figures from `bench/run_block.sh DECK C`; the PFD reset pulse gave the same figures again on 9c88f95. The restart waits for rcc_bias, because VPREF rises to VDD in power-down and slews back at about 1.5 V/µs while the VI preset follows the bias up. In a copy of the vco_pd deck at tt that saves its nodes (schematic), the oscillator's own reference (rs) reached its level about 50 ns after PD fell and then rang by up to 14% with a period near 100 ns, every CKV cycle stayed within 5% of the settled period from 515 ns on, and VPREF came within 1% of its level only after 876 ns. The CLKOUT duty row comes from a 50% CKV source. The ring's own converter gives CKV shortest high and low times of 620.9 and 601.1 ps at band 12, about 820 MHz, at tt (bench/blocks/outbuf_ring.sp, schematic, this revision), 50.8%, because its power-down switch weakens one pull-up (doc/failures.md). In power-down the whole macro draws 35.9 µA at tt with REF running (bench/blocks/vco_pd_macro.sp, schematic, with the switched-capacitor recentring reference and before the gated SR inputs of the DC control, 35.7 µA before that reference), most of it a crowbar in rcc_outbuf's divider stages with the clock stopped (20.4 µA in a copy of the deck with one supply a block, on the revision before the DC control's latches). The deck's operating point alone gave 124.9 µA on the revision before the switched-capacitor reference, because the DC control's latches rest between the rails there, which REF's first edge resolves. The loop rows come from the whole loop at tt (40 ps cap) and the two-run form at slow and fast (25 ps cap). The model at the crossings rows come from the project's own crossing rows of the model bench in the same rehearsal. The static phase errors include part of the bank plates' slow creep, which a loop that has run for longer would not show (doc/failures.md). At fast Vcp reached 1.335 V during the settling run's acquisition, 35 mV over the loop bench's fixed compliance constant of 1.30 V, the upper end of the plan's 0.45 to 1.30 V window for the integral pump (vcp_headroom_mv = -34.8, and Vp 4.2 mV inside its 1.25 V), but inside the integral pump's own 2% window at fast, 0.258 to 1.520 V (model bench); the pump currents at fast are 24% above tt since they follow the loop resistor, against 2% before.

## Plots

The plots are drawn by bench/plots.py, from the runs of `make` (`make plots`) or, with `--spec-dir`, from the run folders of a sign-off run. Both were drawn from the sign-off rehearsal of 14fbd3f (`bench/plots.py --spec-dir build/signoff/raisecapclock/spec --run "sign-off rehearsal of 14fbd3f"`), schematic, tt: the osc bench's tuning curves and the whole transistor loop's lock from a 2.5 ns phase error, with the DC-control event at about 1.1 µs.

![Tuning curves at tt](plots/tuning_tt.png)

![Lock transient at tt](plots/lock_tt.png)

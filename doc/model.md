# Real-number model of the analog macro

model/rcc_pll_model.sv is an event-driven SystemVerilog model of rcc_pll for Icarus (iverilog -g2012). It has exactly the ports of the transistor macro, so the control logic closes the loop around it as it will around the transistors. The analog state is the ring's phase and the voltages Vcp, Vi and Vp. Between two events (a REF edge, a DIVCLK edge, the end of the PFD reset, a change of any input) every current is constant, so the state is advanced in closed form from one event to the next. No time step depends on the run.

## Equations

The ring runs at

f = f_band(BAND) · ring_scale · (1 + a1·x + a2·x² + ap·(Vp − VPREF)), with x = Vi + ring_vi_shift_v − 0.9 V,

where f_band is the band's frequency at Vi = 0.9 V, a1 = ring_ki_hz_per_v / ring_gain_hz and ap = ring_kp_hz_per_v / ring_gain_hz. The gains are relative, so Ki and Kp scale with the band's frequency as they do in a current-starved ring. The shift carries the difference between the closed loop and the open-loop tuning curves (DR-20): the closed loop settles at a lower Vi than the curves predict.

The band bank's off plates float, and each plate that a band change opens keeps the level it had when its switch opened. The model carries this as a frozen offset of f_band, drawn uniformly within ±plate_offset_max (0.35%) at every change of BAND while the ring runs, from the seed plate_seed. The offset holds until the next band change, so the band search counts it and the residual it leaves includes it. A band set while the ring is stopped, as at power-up, draws nothing.

The PFD is a tristate detector. UP rises on REF and DN on DIVCLK while LOOP_EN is high, and both clear pfd_reset_s after the later of the two. An edge that arrives during the reset is lost. The pumps source IPC/8 · cp_prop_a into Vp and IIC/8 · cp_int_a into Vcp, with the up current raised and the down current lowered by half the mismatch. Beyond the compliance limits a pump's current falls linearly to zero at the rail, and the state is then stepped every nanosecond. At each PFD reset the pumps also deliver the part of their measured lock charge that the mismatch does not explain.

The filter is C1 (Vcp to VSS), Cb (Vcp to Vi), C2 (Vi to VSS), R (Vp to VPREF) and Cp (Vp to VSS). With constant currents into Vcp and Vi, both ramp linearly through the capacitance matrix, and Vp relaxes exponentially towards VPREF + Ip·R with time constant R·Cp. The phase is the exact integral of f over that trajectory. The effective capacitance that Vi sees from Vcp is Ceff = C1·C2/Cb + C1 + C2.

The DC control latches Vcp > V_H and Vcp < V_L at each REF rise onto CMP_HI and CMP_LO. A latched comparator with DC_EN high, or DC_FDN or DC_FUP high, makes an event: Irc flows out of Vcp (down) or into it (up) until the next REF rise, and Icomp = Irc · Cb/(C1 + Cb) · (1 + ε) · (1 + (TRIM − 8) · dc_trim_step) flows into Vi in the sense that holds Vi still. The ratio errors ε of down and up events are separate keys. DC_FINE divides both currents by dc_fine_division. The forced inputs act on their levels, not on REF.

The divider counts N = 2 · NHALF ring cycles (NHALF code 0 is 8, codes 1 to 3 are taken as 4). DIV_RUN low holds DIVCLK low. When DIV_RUN rises, the first DIVCLK edge is placed in the window of one ring period centred on the next REF edge, at start_fraction of that window, which stands for the retimed start of the transistor dividers. DIVCLK stays high for half the division.

## Ports and knobs

The ports are those of rcc_pll in the same order, with the numbered bits gathered into BAND[5:0], NHALF[2:0], IPC[3:0], IIC[3:0], TRIM[3:0] and OUTSEL[1:0]. VDD and VSS are plain wires, and you must tie them to 1'b1 and 1'b0. Any other value powers the model down like PD.

| Output | Behaviour in the model |
|---|---|
| DIVCLK | counter output, rising edges on the ring's phase |
| CMP_HI, CMP_LO | comparators latched at each REF rise, 100 ps after the edge, low until the bias is up |
| LD_NEAR | high when both PFD pulses of the last REF period were under ld_near_s, latched at REF |
| LD_FAR | high when a pulse of the last REF period was over ld_far_s, latched at REF |
| CLKOUT | ring divided by 1, 2 or 4 (OUTSEL 00, 01, 10), or REF, gated by OUT_EN |
| REF_SELD | high while REF is selected at CLKOUT |

Both lock flags are held low while LOOP_EN is low, because the detector sits in the PFD's reset.

A testbench may write the following variables hierarchically (for example `dut.leak_vi = 1e-9;`) and call `kick_phase`.

| Name | Default | Effect |
|---|---|---|
| leak_vi, leak_vcp | -1 | leakage out of Vi and Vcp in amperes, replacing the set's value when non-negative |
| plate_offset_max | 0.0035 | largest frozen offset of the plates, relative to the band's frequency |
| plate_seed | 1 | seed of the plates' offsets |
| ring_scale | 1.0 | multiplies the ring's frequency |
| ring_stop | 0 | stops the ring |
| start_fraction | 0.5 | position of the first DIVCLK edge in its window, 0 to 1 |
| kick_phase(seconds) | | moves the ring's phase at once, a positive value advances its edges |

The readable variables are vi, vcp, vp, freq_hz, alarms, and also phase_offset_s (DIVCLK minus REF of the last pulse pair, positive when DIVCLK lags), lock_claimed, the extremes vp_low, vp_peak, vcp_low and vcp_peak while the loop is closed, dc_events, plate_offset, and the alarm counts saturation_alarms, band_alarms, lock_alarms and fine_alarms. The module parameters LOCK_WINDOW_S (4 ns) and LOCK_CLAIM_CYCLES (64) set the lock-loss assertion, and RING_START_S (0.5 µs) is the time the ring's own reference and starve bias take to start after PD falls.

## Assertions

Each assertion prints one line that starts with `rcc_pll_model: ALARM` and adds one to alarms.

| Assertion | Fires when |
|---|---|
| pump saturation | Vcp or Vp leaves the set's compliance while LOOP_EN is high and PRESET low, checked at every event. The compliance is where the pumps' up and down currents part by 2% (DR-31). It fires again only after a whole REF period inside. |
| missed band | at LOOP_EN rise, or at a change of BAND, NHALF or ring_scale with the loop closed, N/T_REF lies outside the band's frequencies at Vi = 0.5 and 1.3 V |
| lock loss | after 64 REF periods in a row with LD_NEAR, a PFD pulse exceeds LOCK_WINDOW_S plus the reset pulse, so the REF-to-DIVCLK offset left ±4 ns |
| DC_FINE with a forced event | DC_FINE changes within 1 ns of DC_FUP or DC_FDN rising, that is on the REF edge that starts a forced event. The coarse legs would switch while the event switch closes and dump their charge into Vcp and Vi (DR-29). |

The lock claim is the model's own and follows the rule of the logic. It is dropped when LOOP_EN or DIV_RUN falls, on PRESET and on PD.

## Output select

SEL_REF switches CLKOUT between the ring path and REF without a runt pulse. The path that is left is gated low at its second falling edge, and the new one is let through at its second falling edge, where REF_SELD changes. If the ring path shows no falling edge for four REF periods (a stopped ring), it is gated at once. OUT_EN takes effect while the selected clock is low. A change of OUTSEL while the ring is selected takes effect at once, and the pulse under way ends on the next edge of the new division that leaves it no shorter than the shorter half period of the two divisions. The transistor buffer switches OUTSEL statically and can leave a short pulse (DR-23), which the model does not draw. Instead an assertion fires on a change of OUTSEL while the ring drives CLKOUT with OUT_EN high, and counts it in select_hazards, so a change of divide must pass through SEL_REF. Power-down (PD) stops the ring, the dividers, the pumps, the DC control and the comparators, as it stops the transistors' ring reference and starve bias (DR-30). After PD falls the pumps and comparators start bias_start_s later and the ring the later of bias_start_s and RING_START_S. Only the leakage of Vi and Vcp goes on.

## Parameter sets

The set is an include chosen at compile time, by default the tt set:

```
iverilog -g2012 '-DRCC_PARAMS="model/params/rcc_params_slow.svh"' -o build/model/sim model/rcc_pll_model.sv your_tb.sv
```

python/rcc/model_params.py writes one include per corner from a JSON dictionary of measured values, with one object per corner. It checks every key and prints the loop's Ceff, crossover and zero for each set. It refuses a missing key, a value that is not a finite number, and a non-positive capacitance, resistance or current. From the ratio errors it also writes the best TRIM code (PARAM_TRIM_BEST), the code with the smaller worse error of the two event directions.

```
python3 python/rcc/model_params.py model/params/blocks.json --out model/params
```

The committed sets come from model/params/blocks.json, the dictionaries that the model bench (doc/model_bench.md) wrote from its block runs at each corner. model/params/first_cut.json holds the earlier first-cut values, filled from block decks and the oscillator bench, with the sources in the last column below; it is kept for the generator's tests and is no longer used for the committed sets.

| Key | Unit | Meaning | First-cut source (first_cut.json) |
|---|---|---|---|
| vdd_v, temp_c | V, °C | corner | corner definition |
| vpref_v, vl_v, vh_v, vipre_v, vcppre_v | V | bias levels | doc/blocks.md fractions of VDD |
| bias_start_s | s | bias start-up | bias_start deck (VPREF settled) |
| ring_band_hz | Hz | band frequency at Vi = 0.9 V, by band | see below |
| ring_gain_hz | Hz | frequency of the gain measurement | 800 MHz |
| ring_ki_hz_per_v, ring_kp_hz_per_v | Hz/V | Vi and Vp gains | oscillator bench (datasheet at slow and fast) |
| ring_curvature_per_v2 | 1/V² | a2, the relative Vi curvature | mean over the 64 bands of the tt tuning table |
| ring_vi_shift_v | V | closed-loop Vi shift | doc/bringup.md, 11 mV at tt and 22 mV at slow |
| pfd_reset_s | s | PFD reset pulse | pfd_reset deck |
| ld_near_s, ld_far_s | s | lock flag thresholds, each between two adjacent offsets at most 0.2 ns apart | 1 and 4 ns, the design values |
| cp_prop_a, cp_int_a | A | pump currents at code 8 at 0.9 V | pump_dc deck |
| cp_prop_mismatch, cp_int_mismatch | 1 | (up − down)/mean | pump_dc deck |
| cp_prop_lock_charge_c, cp_int_lock_charge_c | C | net charge a cycle with REF and DIVCLK aligned, into the node | pfd_reset deck |
| cp_vp_min_v, cp_vp_max_v, cp_vcp_min_v, cp_vcp_max_v | V | compliance from code 8 to 15: the up/down ratio within 2% of its value at 0.9 V and each current within 10% of its own | pump_dc deck, 10% only |
| c1_f, cb_f, c2_f | F | filter capacitances | filter_cap deck |
| r_ohm, cp_f | Ω, F | R with the kit's temperature coefficient applied, and Cp | filter_res deck |
| dc_irc_a | A | Irc, mean of down and up | model bench's DC-control run, an event held for five REF periods once the reference has settled |
| dc_ratio_error_down, dc_ratio_error_up | 1 | ε at TRIM = 8 | dcctl_step deck, Vi step of an automatic event over the step one TRIM code moves divided by dc_trim_step |
| dc_trim_step | 1 | relative change of Icomp a code | dcctl_current deck, end codes |
| dc_fine_division | 1 | division by DC_FINE | dcctl_current deck |
| leak_vi_a, leak_vcp_a | A | leakage out of the node at the corner's temperature | filter_leak and dcctl_leak decks at 0.9 V |

At tt every band of ring_band_hz is measured. At slow and fast only bands 0 and 63 come from the oscillator bench (datasheet), and one band near 800 MHz from the loop bench's tuning runs in doc/bringup.md (band 5 at slow and band 24 at fast, referred from their preset Vi to 0.9 V with Ki). The generator fills the bands in between geometrically, and the include marks them as interpolated. The curvature at slow and fast is the tt value, and the fast set has no closed-loop shift because none was reported there. The pump_dc deck sweeps only 0.4 to 1.4 V, so a compliance limit at either end of that sweep is the sweep's and the real limit is wider. The model bench replaces these values with its own block runs at each corner, using the same keys.

## Running the example

model/tb_model.sv drives the ports by hand. It picks the band nearest 800 MHz at the preset level, releases PD and then PRESET, raises LOOP_EN and DIV_RUN on one REF edge and DC_EN one period later, waits for 64 periods of LD_NEAR, measures the static phase error and the settling after a 2.5 ns phase step, and holds lock for 1 ms with CLKOUT running at /1. It fails on an alarm or when it does not lock.

```
make model-example                          # tt, 1 ms hold
make model-example CORNER=slow HOLD_US=100
```

model/tb_checks.sv checks the model itself: lock at N = 16 and 8, the first DIVCLK edge at both ends of its window, the phase error moved by 1 nA on Vi, forced events and a fine step with DC_FINE raised a cycle ahead, the alarm on DC_FINE raised with a forced event, pump saturation from forced events, Vcp held above the window, which must alarm (at tt at 1.46 V, the peak of a trim pair started at CMP_HI's trip, DR-22, elsewhere 50 mV above the top), and held 50 mV inside the window, which must not, lock loss, missed band, the output divides, the select to REF and back without a short pulse, the escape from a stopped ring, power-down and the ring's start after it. tests/test_model_sim.py runs it at every corner with the example.

## Results

All figures below are from the model with the committed first-cut sets.

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| Band chosen for 800 MHz | 12 | 4 | 25 | `make model-example CORNER=...` |
| Lock claimed after closing the loop (µs) | 1.30 | 2.14 | 1.30 | same |
| Static phase error, DIVCLK lagging positive (ps) | 2.0 | -19.9 | 13.4 | same |
| Settling after a 2.5 ns phase step, to 50 ps (µs) | 1.44 | 1.64 | 1.30 | same |
| Vp while the loop was closed (V) | 0.857 to 1.158 | 0.704 to 1.082 | 0.901 to 1.222 | same |
| Alarms | 0 | 0 | 0 | same |
| Ceff (pF) | 46.34 | 54.57 | 39.00 | model_params.py |
| fc at N = 16 (MHz) | 1.266 | 1.073 | 1.391 | model_params.py |
| fz at N = 16 (MHz) | 0.283 | 0.261 | 0.311 | model_params.py |

The crossover and zero at tt match the loop budget of 1.25 MHz and 0.27 MHz. A continuous second-order loop with the same set settles from 2.5 ns to 50 ps in 1.45, 1.63 and 1.32 µs, so the sampled model agrees with it within 0.02 µs. The transistor loop at tt settled in 1.58 µs from presets with REF 2.5 ns ahead of the first DIVCLK edge (doc/bringup.md), a start that also carries the open-loop preset error. The static phase error of the model comes from the pumps' lock charge and mismatch only. The transistor loop gave -61.0 ps at tt, 13.7 ps at fast and -180.9 ps at slow while still moving, so some other cause still leaves most of the tt figure out of the model.

One millisecond of locked loop time at 800 MHz with CLKOUT running at /1 took 16.9 s of wall time on one core (`make model-example`, tt, on a machine shared with other runs at a load of about 7).

Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the specification and the plan. Each finding below came with a failing case, worked by hand or with a small numerical model. A second reading of the plan later added DR-9, DR-10, DR-12 and DR-13, and the DC-control block bench showed DR-11. DR-14 to DR-23 came from reading the first transistor loop's netlists and recorded runs and from a review of the revised plan for the logic, the model and the corners. DR-24 to DR-37 came from a review of the landed logic, model and corners, with cases run against the logic closed around the model and short block runs. The last column names the test or run that covers each finding, or the pending row that will.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The bandwidth was budgeted as the open-loop crossover, but the rows limit the closed-loop -3 dB bandwidth, 1.4 to 1.74 times higher. At a crossover of 2.7 MHz the bandwidth reaches 4.7 MHz.
     - high
     - Crossover centred at 1.25 MHz (Ip = 37 µA, Ii = 33 µA), giving 1.8 MHz nominal and 1.1 to 2.7 MHz over corners.
     - Rows loop_bw_low, loop_bw_high and phase_margin of the model bench at every corner and N. python/rcc/loopgain.py has a known-answer test on a second-order loop that catches a factor of 2 in each gain and the Tref/2 delay left out.
   * - DR-2
     - In acquisition the pump node moved 0.88 V a cycle while a hold-off cut recentring to one event every two cycles, so the pump saturated for 4 to 44 cycles at a 5% residual.
     - high
     - The REF-latched flops gate Irc and Icomp directly, so events can follow back to back. Lower pump currents and a 2.8% residual keep the duty near 10%.
     - Loop bench dc_events, vcp_headroom_mv and vp_headroom_mv at every corner. Model row model_alarms over cold starts at every N with the largest residual.
   * - DR-3
     - A successive-approximation band search can end one 8% step from the target, and at a 9.6% residual Vp would have to swing past the supply.
     - high
     - A 6-bit bank with steps of at most 4%, and a final count on the chosen band and both neighbours that keeps the nearest (residual at most 2.8%).
     - Oscillator bench step_max_pct and row band_overlap. Logic bench cases edge_8 and edge_16 on every committed set, and model row cold_lock.
   * - DR-4
     - The ratio trim read CMP_HI one settling time after a crossing, so leakage drift at Vcp read as a 19 to 30% ratio error, and at -40 °C the crossing might never come.
     - high
     - Forced events on a fixed schedule, a fine step that walks Vcp to the CMP_HI crossing, pairs in both orders to cancel drift, and a 1 ms time-out.
     - Logic bench cases trim_cold, trim_hot and trim_timeout (model).
   * - DR-5
     - A change of N re-ran the band search on the only ring, so CLKOUT carried trial bands up to 9.6% fast, and bypass with power-down stopped the clock that the select needed to leave.
     - high
     - CLKOUT moves to REF through a glitch-free select first, and PD follows only once the select reports REF. The select has an escape for a stopped clock.
     - Logic bench cases relock and bypass_pd (model). bench/blocks/outbuf_select.sp and outbuf_escape.sp at every corner (transistors).
   * - DR-6
     - With Ip·R = 1.7 V and a 5 to 10% residual, Vp peaked at 1.5 to 1.6 V against about 1.41 V of headroom at 1.71 V.
     - medium
     - Ip·R lowered to 1.26 V and the residual to 2.8%, so Vp stays within ±0.35 V of VPREF.
     - Loop bench vp_min_v, vp_max_v and vp_headroom_mv, and the model's saturation assertion (row model_alarms) at every corner.
   * - DR-7
     - Only the top band had margin for extraction, while wire loads can be wrong either way (extracted ring at 0.45 to 0.8 of bare).
     - medium
     - The schematic with wire loads must reach 1.07 GHz in its top band at the slow corner and 300 MHz in its bottom band at the fast corner.
     - Oscillator bench rows extraction_margin_high (-0.067% at slow) and extraction_margin_low (-3.6% at fast), both pending, and speed_mhz (the fast-to-slow ratio, 1.81), with rows range_low, range_high and band_overlap met at every corner.
   * - DR-8
     - Fifty time points a cycle was a floor. About a dozen switching instants a cycle need about 100, so 5 µs of loop costs 20 to 40 minutes a corner.
     - medium
     - The cost per point is measured on the ring and dividers before the loop bench, Vi is preset from the tuning curve, and the two-run form serves at any corner but tt where the whole loop would take over 30 minutes (slow and fast). The behavioural DIVCLK of the settling run takes the transistor dividers' own edge shape, because the PFD's delay follows the edge's slope and an ideal edge had left the ten transistor cycles at slow drifting 16.7 ps. A current into Vcp stands in for the plates' slow creep, which the behavioural ring does not have. The bank's plates start from committed levels where these hold for the band.
     - bench/cost.py (5.5 ms a point, 61 points a ring cycle at a 25 ps step) and the loop bench's loop_cpu_s (25.5 minutes at tt alone in the first loop), both in doc/bringup.md. The loop bench prints loop_minutes_predicted from the density of time points of its first open-loop run at a fixed 24 ms a point, and takes the two-run form where it passes 30 minutes. The edge's effect is bench/blocks/pfd_edge.sp, and the loop bench prints divclk_rise_ps, twin_creep_na, lock_drift_ps and plates_from_preset (4.0 ps of drift at slow and 0.25 ps at fast in the sign-off rehearsal).
   * - DR-9
     - The band is chosen once, at start-up. If the ring's fixed current follows a constant-gm bias (2.2 times over -40 to 125 °C), a band chosen cold leaves Vi outside its window when the chip warms, while every corner run passes because each searches afresh at one temperature.
     - high
     - The ring's fixed current is referred to VPREF through a high-resistance poly resistor (+0.5e-3/K), not to the constant-gm bias. The ring still speeds up 7 to 9% at fixed Vi from -40 to 125 °C at tt (13% at slow), so a band chosen at either end needs Vi of 0.69 to 1.11 V at tt and 0.64 to 1.19 V at slow (schematic, hold bench run with bench/run_block.sh), inside the 0.5 to 1.3 V window but with little room for the search's residual at slow.
     - Hold bench (bench/blocks/vco_temp.sp), rows band_hold_low and band_hold_high at every corner.
   * - DR-10
     - Lock is defined by UP and DN pulses under 1 ns and over 4 ns, but the logic runs on REF and sees only buffered PFD outputs. Sampled at REF edges, pulses of 0.5 ns and 5 ns both read 0, so the routed logic cannot tell lock from a 5 ns error.
     - high
     - Pulse-width detectors at 1 ns and 4 ns beside the PFD, in transistors, whose latched flags replace UP_MON and DN_MON at the logic.
     - bench/blocks/pfd_flags.sp at every corner and the four crossings (thresholds within ±30%). The logic passes both flags through two REF flops, because a flag can settle late at a threshold.
   * - DR-11
     - The ratio trim of DR-4 cannot see the ratio error. Once the loop has settled Vi is fixed, so Vcp after any sequence of events depends only on the charge that reached Vi. A coarse event then moves Vcp by 0.293 V × (1 + ε) and each fine step by 18 mV × (1 + ε), so the fine walk counts 16 whatever ε is, and an UP and DOWN pair returns Vcp to its start in either order.
     - high
     - The error shows only in the loop's correction after an event, so the trim measures it as a count of fine steps after a pair of forced events in both orders (DR-21, DR-22).
     - The trim counts fine steps. Logic bench trim cases, and the filter bench's trim search on transistors (trim_code).
   * - DR-12
     - The counter free-runs during the band search, so DIVCLK has an arbitrary phase when LOOP_EN rises. If DIVCLK arrives 2 ns after a REF edge that the PFD missed, DN stays on for 18 ns, and Vcp falls about 0.58 V in one cycle against 0.293 V of recentring a cycle. The loop bench run with behavioural blocks from that phase (``bench/loop.py --lead=-18e-9``) took Vcp to 0.11 V and Vp to -0.23 V, far outside the pumps' compliance, and had not locked after 120 cycles. The same run from a 2.5 ns error locked in 1.3 µs.
     - high
     - DIV_RUN holds both dividers and is retimed onto the ring clock (DR-19).
     - bench/blocks/div_start.sp, and model row model_alarms from the worst start phase.
   * - DR-13
     - The oscillator targets sat at the window's edges, while the band search runs at VI = 0.9 V. A ring slowed to 0.76 by extraction would still pass range_high at VI = 1.3 V, but its top band at 0.9 V would sit about 13% below 800 MHz, and the search would fail.
     - medium
     - The oscillator bench also prints the bands' span at VI = 0.9 V and the extraction margins there, and the project's own rows hold that span to 400 to 800 MHz at every corner.
     - Oscillator bench f_mid_min_mhz, f_mid_max_mhz, margin_mid_high_pct and margin_mid_low_pct, rows mid_range_low and mid_range_high.
   * - DR-14
     - The static phase error row passed on a run that never settled. At slow the loop bench gave locked = 0 and -180.9 ps still moving 62.5 ps between windows, and the ±200 ps row passed on it. At tt Vi was still falling 11 mV below its preset at the end.
     - high
     - The settle rule: the mean REF-to-DIVCLK offset of the last 20 cycles within 10 ps of the 20 before, and no DC-control event in those 40 cycles. The loop bench prints phase_error_ps only from a run that meets it.
     - Loop bench rows lock_typical, lock_corners and static_phase_error. The rule is python/rcc/lock.py (judge_lock), with tests of drift either way and of an event inside and outside the window. The whole loop at tt and the settling run of the two-run form halt every five cycles from cycle 100 and stop at the first halt that meets the rule (tests of bench/loop.py's run_until and settled_run). The two-run form's ten transistor cycles are judged by judge_handoff and correction_right, with tests.
   * - DR-15
     - ngspice drops res_xhigh_po's temperature coefficient (tc1 -2.47e-3/K), so the loop R, the PFD's reset delay, the pumps' cascode drops and the comparator tails were simulated about 1.3 times high at slow and 0.86 times at fast.
     - medium
     - Every resistor whose value sets a figure is res_high_po, whose coefficient ngspice applies.
     - bench/blocks/filter_res.sp prints R as ngspice computes it at -40, 27 and 125 °C beside the kit's coefficients (33.0, 34.0 and 36.1 kΩ at tt). The loop R, the pumps' cascode drops, the comparator tails, the PFD's reset and flag resistors and the ring's references are res_high_po. The model bench takes R with its coefficient at each corner.
   * - DR-16
     - VPREF is VDD/2 and set both the ring's fixed current and Vp's rest level, so the ring moved 462 MHz/V of supply at tt. A band chosen at one supply end left Vi outside its window at the other.
     - high
     - The ring's fixed current comes from a Vgs-over-R reference inside rcc_vco, Vp enters through a pair whose other side is VPREF, the starve mirror has a VDD-referenced cascode, and a resistor from VDD takes a share of the fixed current that cancels most of the ring's own rise.
     - Oscillator bench push_mhz_per_v at 800 MHz (17.4 MHz/V at tt, 46.0 at slow, -24.7 at fast, schematic). Hold bench rows band_hold_low and band_hold_high with the band chosen at 1.71 or 1.89 V and -40 or 125 °C and the 2.8% residual (Vi 0.745 to 1.077 V over the corners, schematic).
   * - DR-17
     - The loop bench capped the step at 40 ps, where the ring runs 0.32% slow under trap, and its presets came from runs whose step pattern differed from the closed loop's.
     - medium
     - Figures that rest on the ring's absolute frequency use a converged step. The loop caps its step at 40 ps at tt and 25 ps at slow and fast for its cost (a 40 ps cap took nine Newton iterations a point at fast), takes its presets from open-loop runs of the whole PLL with REF and the PFD running and both pumps at code 0, and prints the error of the cap against a 10 ps step (step_error_pct).
     - The oscillator bench and the hold bench take 100 points a ring period, within 0.03% of 200 (doc/bringup.md). The model bench checks its ring at two steps. The loop bench prints step_error_pct (-0.10% at slow at the 25 ps cap, -0.34% at tt at the earlier 40 ps cap) and pfd_shift_pct, the ring's move between the open-loop runs with the PFD off and on.
   * - DR-18
     - DC_EN rose 1 ns before the first REF edge while the comparator latches float until it, the DC-control step deck had no pump load on Vcp, and the hold bench left out the search residual.
     - medium
     - DC_EN rises half a reference period after the first REF edge in the loop bench (and one cycle after LOOP_EN in the logic), the step deck carries the real loads, and the hold bench adds the residual.
     - Loop bench (DC_EN after the first REF edge). bench/blocks/dcctl_step.sp with the integral pump on Vcp, the proportional pump on Vp and the oscillator's input stage on Vi, and the filter bench with the same loads. Hold bench with the residual.
   * - DR-19
     - DIV_RUN held only the counter while the divide by 2 ran free, so the first DIVCLK edge could land two ring periods late (5 ns at N = 8), enough to saturate the pumps.
     - high
     - DIV_RUN holds both dividers, its rise is retimed onto the ring clock, and the counter's first cycle is shortened so that the remaining window of one ring period is centred on REF.
     - bench/blocks/div_start.sp at every corner (first edge at N = 16 within -299 to +1235 ps). At N = 8 the window misses ±1.25 ns by up to 299 ps at fast, and the pending row counter_start_window stands. Model row model_alarms over the start window (start_fraction 0, 0.5 and 1).
   * - DR-20
     - The closed loop settled 11 mV (tt) and 22 mV (slow) lower in Vi than its open-loop preset, so a model with open-loop tuning curves and the transistor loop differ by 17 to 26% of a 2.5 ns step.
     - high
     - The shift was isolated: the off-state bottom plates of the band bank float and are pumped up by the ring's swing over about a microsecond, which speeds the ring 0.33% after start at band 12 (doc/failures.md). The loop bench runs the ring for 1.5 µs first and starts every whole-PLL run with the plates at their settled levels, so its presets match the closed loop.
     - Loop bench ring_drift_pct, vi_creep_mv and agreement_pct (row model_agreement) at every corner. The model bench's ring runs are short and still read the unsettled ring (pending row model_vi_shift).
   * - DR-21
     - A trim that reads only the sign of CMP_HI after a pair of events is defeated by leakage drift and by the walk's offset.
     - high
     - The trim counts fine steps back to the trip point after each pair, and the difference of the two orders' counts drives the TRIM search.
     - Logic bench cases trim_cold (-40 °C, no leakage) and trim_hot (125 °C, fitted leakage), each within one code of the set's best code (model).
   * - DR-22
     - The UP-first trim pair started at CMP_HI's trip point took Vcp to 1.46 V at tt, outside the pump's compliance, for the whole settle.
     - high
     - The UP-first order starts at CMP_LO's trip point and reads CMP_LO.
     - Logic bench trim cases with the model's saturation assertion (no alarm fired in trim_cold and trim_hot).
   * - DR-23
     - A change of output divide switched the output mux statically and could put a 0 to 625 ps high pulse on CLKOUT.
     - medium
     - A change of output divide goes through SEL_REF like every mode change.
     - Logic bench case output_divide (shortest high and low times 625.0 ps at /4 to /1, model), with the model's assertion on a change of OUTSEL while the ring drives CLKOUT (output_divide_through_ref).
   * - DR-24
     - Locked at N = 16, a write of N = 8 dropped the lock detector's count window without stopping the shared DIVCLK counter, and the search took the drained count as its own, ending on band 36 instead of 41 with band_fail.
     - high
     - The counter has one owner at a time (search or lock detector), is cleared for three REF cycles whenever the owner changes, and each owner takes only the result of a window that it started.
     - Logic bench cases relock_16_8 and relock_10_14 on every committed set (each direction at 8 write timings over the 40-cycle window) and power_cycle (N = 8, power-down and up 1 to 43 REF cycles later at 8 window offsets), model.
   * - DR-25
     - A write of N followed on the next REF edge by a write of the output divide, or the reverse, was accepted and never applied.
     - high
     - A write of N or of the output divide that arrives before the sequencer has taken the one before it (or a relock) is refused with write_error, and relock is a held request.
     - Logic bench case back_to_back (both orders and relock then N, with read-back and CLKOUT), model.
   * - DR-26
     - A loop that never claims lock waited in ACQUIRE for ever, with CLKOUT gated, no status, relock ignored and N refused.
     - high
     - A time-out of 700 REF cycles in acquisition opens the loop, sets acquire_timeout and leaves the part where a relock or a write of N starts again.
     - Logic bench case acquire_timeout (pump table entry of 0, recovery by relock and by a write of N), model. Every other case checks that the time-out never fired.
   * - DR-27
     - Setting the trim override while the trim ran did not stop it, and the code that it walked to was applied once the override was cleared.
     - medium
     - The override cancels a running trim, and a cancelled trim restores the code that it started from.
     - Logic bench case trim_override, model.
   * - DR-28
     - CMP_HI and CMP_LO reached the trim and the event monitor unsynchronised, although the comparator latch changes them just after the REF edge that samples them.
     - medium
     - Two REF flops on each, fine steps four REF cycles apart for the read-back latency, and DC_EN delayed to match in the event monitor.
     - Logic bench trim cases with the latency (model). The flow's timing of the synchronisers is still to be built (pending rows logic_setup_slack and logic_hold_slack).
   * - DR-29
     - DC_FINE changed on the same REF edge as each fine forced event, so the coarse legs dumped charge into Vcp and Vi (-2.43 mV on Vi at tt for a fine up step, -4.36 mV at fast).
     - high
     - DC_FINE rises one cycle before a walk's first fine step, holds through the walk and changes only on edges with no forced event.
     - bench/blocks/dcctl_step.sp with DC_FINE driven as the logic drives a walk, at every corner and crossing (worst fine step on Vi 0.164, 0.139 and 0.250 mV at tt, slow and fast, and at most 0.285 mV at the crossings, schematic). The logic bench checks the DC_FINE timing on every case that forces events, and the model counts DC_FINE changing with a forced event as an alarm (row model_alarms).
   * - DR-30
     - PD reached only rcc_bias, so the ring ran on its own reference in power-down (655.6 MHz and 1.42 mW at tt with Vi at 0 V), which is also the state after reset.
     - high
     - PD stops the oscillator's reference, start-up and starve bias, parks the ring nodes and CKV high and opens the output converter's supply.
     - bench/blocks/vco_pd.sp at every corner and crossing (power-down current, CKV edges in 1 µs and restart time in the datasheet, schematic), and the model's power-down with its restart delay (model/tb_checks.sv).
   * - DR-31
     - The model's saturation alarm fired only outside the 10%-droop points (Vcp 0.19 to 1.53 V at tt), so DR-22's excursion to 1.46 V raised no alarm.
     - high
     - The model bench takes the windows where the pumps' up and down currents part by 2% (over codes 8 to 15), at each corner, from pump runs biased by rcc_bias.
     - model/tb_checks.sv (Vcp at 1.46 V at tt must alarm, 50 mV inside the window must not) and row model_alarms at every corner and crossing.
   * - DR-32
     - The LD_FAR threshold at fast was interpolated across a 1.2 to 3.5 ns gap in the flag sweep.
     - medium
     - The flag sweep runs from 0.2 to 5.0 ns in 0.2 ns steps, and the model bench fails on a bracket wider than 0.2 ns.
     - tests/test_pfd_flags.py (a bracket too wide fails, one within the resolution passes), model bench at every corner.
   * - DR-33
     - The two-run form held its behavioural loop with an ideal current into Vcp (79 nA at slow) in place of the bank plates' creep.
     - medium
     - The behavioural ring copies the transistor ring's own drift, read from the plate run, and Vi is raised at the handoff by the drift it built up. No source is left on a filter node.
     - Loop bench at slow and fast, rows static_phase_error and lock_corners. The creep still sets part of the static phase error (about 48 ps at slow, calculated), as doc/bringup.md says.
   * - DR-34
     - The model bench biased the pumps and the DC control from ideal 10 µA sources, and at the hot crossing a recentring down event would move Vcp by about 0.63 V against a 0.57 V window.
     - high
     - Every block run of the model bench takes its bias from rcc_bias. The recentring current no longer follows the constant-gm current: a switched-capacitor reference in rcc_dcctl (eight units of C1's MIM capacitor switched by REF between VL and VSS) sets it, so the step is (45/16)·(Cs/C1)·VL, a fixed fraction of the window, since VL and the window both follow VDD. An IB_DC taken from VL across a kit resistor was tried first and shrank the step at slow too far (doc/failures.md). The pump currents no longer follow the constant-gm current either: IB_CPP and IB_CPI are VL over a res_high_po of the loop resistor's width, so Ip·R follows only VDD (0.91 to 1.06 times tt at the crossings).
     - Model bench at every corner and in the project's rows at the two crossings (crossing_cold_* and crossing_hot_*), every block biased by rcc_bias. dcctl_trip.sp at the corners and the four crossings gives a step of 46 to 51% of VH − VL (259 to 322 mV, schematic, doc/crossings.md), and the model bench at the hot crossing (`signoff sim` at fast on 65e2924, schematic) 0.288 V down against 0.569 V, where the constant-gm copy gave 0.629 V. With the pump reference, `signoff sim signoff/raisecapclock.toml model` (every corner and its `at` points, schematic) meets every crossing row: 1.66 to 1.81 MHz, 69.6° and 22.8 µs at the cold crossing and 1.60 to 1.64 MHz, 66.5° and 23.3 µs at the hot one, with no alarm (one before, 105 before the switched-capacitor reference), and bias_start.sp with pump_dc.sp and filter_res.sp give Ip·R of 0.91 to 1.06 times tt at the four crossings (doc/crossings.md).
   * - DR-35
     - The bank's off plates float, so the ring carries a frozen offset of up to about ±0.35% after each band change.
     - low
     - The plates stay floating. The model draws the offset at each band change from a seeded generator, and the search's residual budget carries it.
     - Model bench cold starts with the offset drawn, and logic bench relock cases, which accept the neighbouring band where the target lies within 2.8% of both.
   * - DR-36
     - The V-to-I's own reference node rings at about 95 ns after each kick of Vp and modulates the ring's period at the reference rate.
     - medium
     - To be covered by the pump bench, which measures the reference spur with the V-to-I as transistors.
     - Not yet covered: the pump bench is not built (pending rows pump_bench and ref_spur).
   * - DR-37
     - In lock Vcp reaches VL or VH at well under a millivolt a cycle, and the comparators' sampled outputs sat between the rails for several cycles, so an event after a 50 mV supply step moved Vi by -6.1 mV.
     - high
     - Each comparator is followed by a REF-clocked regenerative latch and an SR hold, so it resolves within REF's high phase at sub-millivolt overdrive. Each SR input is gated by the inverse of the other one, so the common rise of both latch outputs before they part holds the last decision and never starts an event.
     - Filter bench: in every run, ten mismatch samples and the run without mismatch at each corner, eight events reached at 1 and 0.1 mV a cycle by a drift current into Vcp, at 1.71 and 1.89 V, towards VL and VH, and the row dc_step takes the worst of these and the pulsed events. In `signoff sim` of the filter bench on 78ea74a (schematic) every approach was placed, no event was partial, and dc_step was 0.638, 1.017 and 1.063 mV at tt, slow and fast. Before the gated SR inputs, fast sample 1 gave two up events that stopped after about a nanosecond (doc/failures.md). bench/blocks/dcctl_slow.sp counts every rise of the gate and both comparators on slow approaches at the corners and crossings (doc/crossings.md). The gate still starts up to 1.3 ns late on a slowly reached event, so its charge is a few percent short (dcctl_late_decision on the pending list).
   * - DR-38
     - DN's skewed drivers make it fall after UP, so a DN pulse outlasts the datasheet's reset pulse.
     - low
     - The block table and datasheet say so.
     - Not covered: the pfd_reset deck reports no DN fall.

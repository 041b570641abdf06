# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures come from schematic simulation of the block decks in bench/blocks/ unless an entry says otherwise.

## Bias (rcc_bias)

- **Mirror in triode, 5.8 µA instead of 10 µA.** The standard pfet_01v8 needs about 1.2 V of source-gate voltage at 10 µA with L = 2 µm, which left the cascode gate next to the mirror gate. Fix: low-threshold PMOS in every mirror, cascode and buffer load.
- **No model for a PMOS of L = 30 µm.** The kit's length bins stop at 20 µm. Fix: L = 20 µm for the weak start-up pull-up.
- **VPREF output impedance of 1.7 to 3.8 kΩ.** The short load devices' output resistance shunted the gain resistor and the output device's gm was low. Fix: L = 0.5 µm loads, a wider output device, a 20 µA tail, a 200 kΩ gain resistor and a 10 pF dominant-pole MIM, giving 663 Ω or less at every corner (bias_vpref.sp).
- **VPREF offset of -8 to +6 mV.** The first stage's diode and output devices fell in different width bins. Fix: build them from one unit and set the ratio by multiplier (+1.4 mV against VIPRE).
- **Reference currents fell 3.3% between 0.4 and 1.2 V of sink voltage.** The mirror devices sat at about 0.2 V and the cascodes were short. Fix: a W/L = 1/4 cascode-bias diode and L = 1 µm cascodes (0.74% at worst).
- **Mismatch spread of 3.3% between the three outputs.** Fix: W/L = 24/4 output devices (2.3% or less over ten mismatch copies, bias_match.sp).
- **Start-up of 890 ns at the slow corner.** The large output gates loaded the core's mirror node and slowed its positive feedback. Fix: a separate output diode fed from the core (502 ns at slow).
- **VPREF noise of 33 nV/√Hz from the ladder.** Fix: a 150 kΩ ladder with 3 pF on VIPRE (28 nV/√Hz at 1 MHz), which also keeps the preset levels' source resistance under 45 kΩ at slow.
- **A supply current that alternated ±2% every time step.** Trapezoidal integration rings on an algebraic current through a 0 V source. Fix: measure the diode's channel current instead.
- **Every mismatch run drew the same values.** Neither setseed with reset nor .option seed in the deck draws again. Fix: ten copies of the block in one deck, each device drawing its own value.

## Dividers and output buffer (rcc_div2, rcc_count, rcc_outbuf)

- **A TSPC counter output dips at the clock edge while it should hold high.** That would glitch DIVOUT into the PFD. Fix: static transmission-gate flops in the counter, whose keepers switch off while their latch is open, and the terminal flag registered one state early so that DIVOUT comes straight from a flop.
- **No operating point at the fast corner ("dynamic gmin stepping failed").** The TSPC dividers' dynamic nodes have no defined DC state at -40 °C. Fix: the decks set the divider outputs with .ic, as the loop bench does through its presets.
- **Output buffer run stopped with "timestep too small"** on a breakpoint of the clock source with a 1 ps maximum step. Fix: a 1 ps output step with a 4 ps internal cap.
- **Input capacitance read 0.38 fF instead of about 4 fF.** The source's energy over V²f misses the charge that the source gets back on the falling edge. Fix: the charge per edge, mean(|i|)/(2Vf).
- **ngspice decks lost their loop variables after each tran,** because every tran opens a new plot, and string comparisons in if never matched. Fix: loop state kept in the const plot and numeric mode codes.

## Dividers and output select (rcc_div2, rcc_count, rcc_outbuf)

- **The first DIVCLK edge misses ±1.25 ns at N = 8 by the window's centring error.** The retiming flop samples DIV_RUN on rising edges of CKV, so the first edge can fall anywhere in a window exactly one ring period wide, and at N = 8 that window only fits inside ±1.25 ns when its centre sits on REF with no error at all. The delay from the REF edge to the sample (0.5 ns taken for the logic, the input delay, the flop and the dividers) moves by about 0.2 ns over the corners, and N = 10 to 16 need the latest edge under 1.25 ns at the slow corner, so the window is centred slightly early. At tt the window runs from -1431 to +1064 ps at N = 8 (div_start.sp, schematic). Not fixed. Starting the dividers on either edge of CKV, with a clock polarity chosen while they are held, would halve the window and leave ±0.6 ns for centring, for about 30 more MOSFETs.
- **An RC delay on DIV_RUN grew too much at the slow corner.** A 12.1 kΩ res_high_po into a 22 fF MIM added 0.35 ns at slow against about 0.23 ns at tt, because both the resistor and the capacitor corner are high there, and the latest edge at N = 16 reached 1.30 ns. Fix: two inverters with long channels, whose delay follows the other gates in the path.
- **A TSPC retiming flop does not regenerate.** A sample taken in its aperture can stay between the rails for one ring period. In the bisection of div_start.sp the first edge still landed at one end of the window or the other, never between, but no metastability figure is claimed.
- **The /1 ring path at CLKOUT was not 50% duty.** From a 50% CKV at 800 MHz the shortest high and low times were 706 and 538 ps at tt, 756 and 486 ps at slow and 681 and 565 ps at fast (outbuf_modes.sp, schematic). The ring was not the cause, and neither was its output converter. Driving the buffer at the band nearest 800 MHz, with the divider as further load, its CKV was high for 613 and low for 609 ps at tt, 590 and 592 ps at slow, and 626 and 611 ps at fast, while CLKOUT was high for 698, 729 and 675 ps (outbuf_ring.sp, schematic). The cause was the buffer's own rise and fall. The 3 µm pull-up of the OUT_EN gate charged the 34 µm output stage in 149 ps against a 66 ps fall at slow, which alone added 83 ps to the high time, and the equal-width pass gates passed rising edges faster than falling ones (internal nodes probed with the stimulus of outbuf_modes.sp, schematic). Fix: the gate's pull-up widened to 8 µm and the multiplexer's ring-half pull-up to 3 µm, pass-gate PMOS twice the NMOS on the full-rate path, a separate inverter from the divider clock into the multiplexer, and the first stage after the multiplexer (1.68/0.64 µm) sized last to centre the result. The /1 high and low times are now 631 and 613 ps at tt, 624 and 617 ps at slow and 648 and 599 ps at fast (outbuf_modes.sp, schematic).
- **Balancing the shared path moved /2 to 46%.** The /2 and /4 clocks had come out near 50% only because the old path's long high time cancelled the TSPC's own skew, whose output rises one gate later than it falls (q2 high for 1165 of 2500 ps at slow, probed with the stimulus of outbuf_modes.sp, schematic). With the path balanced, /2 fell to 46.0% at slow (outbuf_modes.sp, schematic). Fix: each divided clock passes an inverter with a weak pull-up, which delays its falling edge by about that gate, then a balanced buffer for the pass gate. The skewed inverter first drove the pass gate directly through a 0.42 µm pull-down, which overcorrected /2 to 54.0% at slow (outbuf_modes.sp), so it now drives only the buffer.
- **The first balance put /1 at 42% at ss, 1.71 V and -40 °C.** The heavily loaded input inverter and the pass gates all sat on the same edge of the /1 path, and their skew grows as the PMOS weakens in the cold slow corner. The first balance gave 51.2% at slow, but 524 ps high and 721 ps low at that crossing (outbuf_escape.sp, schematic). Fix: the separate inverter into the multiplexer, which moves the input stage to the opposite edge, and wider pass-gate PMOS. That crossing now gives 599 ps high and 645 ps low (48.1%).
- **The escape deck first cut a ring pulse itself.** The bench stopped its clock source at a time that fell inside the wrong phase, which put a 109 ps low pulse on CLKOUT that came from the source, not the select. Fix: the source stops in the middle of its high or low phase.
- **ngspice took the file name after a loop variable as part of the variable** (select_$case.txt read the variable case.txt), and the tran progress line has no newline, which glued the first printed figure to it. Fix: fixed table names and an empty first line from bench/pulses.py.

## Scaled filter and DC control (rcc_filter, rcc_dcctl)

- **The kit's res_xhigh_po has no temperature coefficient in ngspice.** R read 34.0 kΩ at -40, 27 and 125 °C, because the body is written as an expression of its own voltage and ngspice then drops the model's tc1 and tc2 (about -2.5e-3/K). res_high_po does follow its coefficient. Fix: the filter deck also prints R with the coefficient applied by hand (29.9 kΩ at the slow corner, 33.6 kΩ at the fast one), and any budget that rests on xhigh_po must do the same.
- **Vi preset too slow at the slow corner.** Minimum standard switches were weak at mid-rail with 1.71 V at 125 °C and Vi had not settled to 1 mV after 400 ns. Fix: a low-threshold NMOS with W = 0.84 µm in the pair on Vi (89 ns).
- **An all low-threshold switch pair leaked 10 pA onto Vi at 125 °C,** because nothing cancelled the NMOS junction current. Fix: a low-threshold NMOS with a standard PMOS (1.4 pA).
- **pfet_01v8_lvt has no model at L = 0.15 µm.** Its minimum length is 0.35 µm.
- **The VL comparator never tripped.** A standard PMOS pair needs about 1.2 V of gate drive at 1.25 µA, which leaves no tail headroom at 0.55 V. Fix: a low-threshold PMOS pair.
- **Recentring charge depended on where Vcp sat** (266 to 295 fC, about 5% of ratio error), because the node under each full-swing steering switch followed Vcp and shared its charge. Fix: saturated steering switches whose gate swings between a rail and a replica-biased cascode level.
- **Cascode levels from a long diode drifted with temperature** until the switches left saturation at the slow corner. Fix: the level comes from a replica switch on a poly resistor drop.
- **Compensating switches at L = 0.15 µm lost about 9% of their charge per event** through drain-induced barrier lowering. Fix: L = 0.5 µm.
- **The Icomp mirror varied 7% over the Vi window** and up and down events disagreed by 8%. Fix: L = 8 µm in the NMOS mirror.
- **The comparators took 11 to 13 ns on a 10 mV/ns ramp.** Fix: 5 µA a comparator (8 ns).
- **Figures that rest on res_xhigh_po were wrong at both ends of the temperature range** (DR-15). The hand correction in the filter deck covered R alone, while the pump cascode drops (XRN, XRP) and the comparator tails (XRHT, XRLT) kept a flat resistance. Fix: every one of them is now res_high_po, sized for the same resistance at 27 °C (R = 34.0 kΩ, 29.3 kΩ for the cascode drops, 126 kΩ and 189 kΩ for the tails), and the filter deck prints R as ngspice computes it: 33.0, 34.0 and 36.1 kΩ at -40, 27 and 125 °C at tt, a slope of +542 ppm/K against the kit's body tc1 of +514 ppm/K and tc2 of 1.22 ppm/K² (bench/blocks/filter_res.sp, schematic). The pump currents, their up/down match and the comparator trip points and spreads moved by at most 0.12% and 0.06 mV at tt, slow and fast (pump_dc.sp, dcctl_trip.sp).

## Phase detector and pumps (rcc_pfd, rcc_cp_prop, rcc_cp_int)

- **Pump current near zero with the PMOS reference at 1.78 V.** Node names PREF and pref are one node in SPICE, which shorted the reference. Fix: unique internal names.
- **Currents 3 to 7% off and 4.5% up/down mismatch.** The kit's threshold is binned by width, so a 6 µm reference and 5 µm legs differ. Fix: equal finger widths with the ratio set by finger count, then a small trim of the reference.
- **Reset pulse spread of 241 to 342 ps from gate delay, and 2x from slow to fast with a MIM-based RC.** Gates spread 1.7x over corners against a 1.6x window, and a small MIM moves with the capacitor corner in the same sense as the resistor. Fix: a high-resistance poly resistor into MOS gate capacitance, with only three gates in the reset loop (278 to 373 ps).
- **DN fell with a 2.5 ns FB pulse, and UP still won with FB faster than REF.** The output was the clock ANDed with the armed state. Fix: a set/reset output latch that only the reset or LOOP_EN clears.
- **Net charge of -2 to -4 fC a cycle in lock, moving with OUT.** The NMOS steering switches had little overdrive, the steering nodes carried 60 to 120 fF of leg capacitance, the dummy node followed OUT within only ±15 mV, and the PFD's last stages had unequal slopes. Fix: low-threshold NMOS switches, shared cascodes, skewed crossings and matched final slopes (0.3 to 1.2 fC, nearly flat over OUT).
- **The cascode bias did not start** (IBIAS at 21 V in the operating point), because the cascode level came through the cascoded reference that needs it. Fix: the levels come from an uncascoded NMOS copy.
- **The reset pulse leaves its window at the crossings** (441 ps at ss, 1.71 V, -40 °C and 243 ps at ff, 1.89 V, 125 °C), because cold gates are slower at low supply. Not fixed in this cut, and the resistor's missing temperature coefficient in simulation makes the hot pulse shorter and the cold one longer in silicon.

## Closed loop (bench/loop.py)

- **The first whole transistor loop took 99 minutes of CPU at tt** (826 MOSFETs, 25 ps maximum step, sparse solver, 2.6 µs). Every MOSFET is evaluated at every Newton iteration, about five a time point, whether it switches or not. Fix: the KLU solver, a 40 ps maximum step (the truncation-error control alone settles near 37 ps), 120 reference cycles, and fewer MOSFETs in the DC control, PFD, pumps and counter.
- **Vi preset 1.7% off target** (786 MHz instead of 800 MHz), from a straight line through the tuning points at 0.75, 0.9 and 1.05 V. Fix: a quadratic through three points, up to two secant steps, and a last correction from an open-loop run of the whole PLL.
- **The band search stopped four bands short** on the behavioural oscillator, whose frequency is not linear in the period per code, and picked a band with Vi at 0.61 V. Fix: the search keeps the target bracketed between two measured bands and steps by the slope of the period between the two bands nearest the target, with bisection after five steps.
- **The tuning run crashed with a segmentation fault under the sign-off command,** because the bench wrote its own include file under the name of the sign-off netlist in the same folder, which then included itself. Fix: the bench's file is named blocks.spice.
- **The loop at fast missed the settle rule by 0.47 ps after the DC control's gated SR inputs went in.** In the sign-off rehearsal of a65d01f the two-run form's settling run settled (-2.3 ps, no slip), but the ten transistor cycles in lock drifted -10.47 ps between their halves against 10 ps, so the bench printed locked = 0 and no static phase error. The same bench on 65e2924, whose only circuit difference is the SR gating, drifted -5.87 ps and locked at -25.7 ps. One ten-cycle window reads the drift with a few picoseconds of noise from the plates' creep and the handoff (-21.6 ps here). Seen again: the same bench with the plate presets regenerated (they moved by at most 0.8 mV at fast) drifted -2.44 ps and locked at -20.0 ps (`signoff sim signoff/raisecapclock.toml loop --corner fast`, schematic, the revision before the pump reference), and with the pump reference -1.54 ps at -31.0 ps, so the ten-cycle window reads the drift with several picoseconds of scatter that small changes of the start move. lock_corners and static_phase_error leave the pending list because the loop at fast locks on this revision; the scatter itself is not fixed.

## Oscillator (rcc_vco)

- **The ring speeds up 7 to 9% from -40 to 125 °C at fixed Vi** (13% at slow), so a band chosen cold needs Vi down to 0.64 V when hot. The Vgs-referred Vi and Vp inputs rise 15% while the fixed current through res_high_po falls 8%, which leaves the current mirror (+2.9%) and the ring's own speed-up (+4.4%) uncancelled. Not fixed, because Vi stays inside its window at every corner (hold bench). A share of the fixed current set by a Vgs over a resistor would flatten it.
- **A band bank without pass-gate decode was 7.5% slow and lost monotonicity** between bands 15 and 16. In an unselected segment, a fine bit that is on ties its capacitor to the floating return node, whose junction capacitance from the wide segment switches then loads the ring. The bank with the decode was kept (150 MOSFETs).
- **Differential switches between the p and n bottom plates lost the fine steps** (band 23 to 24 not monotonic, 31 to 32 a 9% jump). The plate pair has no DC path but the junctions, so the plates dip to -0.6 V and the off switch conducts in the dips. Single-ended switches to VSS were kept.
- **A 104-MOSFET bank of series switch stacks met every oscillator figure but not the temperature hold** (Vi from 0.54 to 1.23 V at tt against 0.69 to 1.11 V), with the fine capacitors concentrated on one stage. It was not adopted. A large capacitor group on one stage also slowed the ring less than the same capacitance spread over stages, because the loaded node swings only partly.

## DC control, second cut (rcc_dcctl, 80 MOSFETs)

- **An undecided latch broke the ratio of Irc to Icomp.** Within ±0.3 mV of the threshold, the inverted event gate sat between the rails for a whole period and Icomp lost up to 30% against Irc, a Vi error of about 1.5 mV. Fix: a long, weak keeper on each event gate, which makes the gate bistable.
- **A shared DC_EN transistor fired both events** when both latch outputs were high at start-up and DC_FDN was forced, so Irc nearly cancelled. Fix: one DC_EN transistor a gate.
- **False up events at the slow corner.** The low comparator's output cannot rise above its tail, so the latch switched above the comparator's balance point and fired during preset. Fix: the low latch's threshold skewed below that point.
- **Slow comparator recovery of about 15 ns.** The L = 4 µm mirror was starved and the PMOS-input tail had about 0.1 V across its resistor. Fix: L = 1 µm mirrors, 4 µA tails and an NMOS-input comparator at VH.
- **"Dynamic gmin stepping failed" in the first operating point** of the step deck at tt and fast, because the latch outputs float while REF is low. Source stepping then finds the point. Not fixed in the block.

## Phase detector and pumps, second cut (rcc_pfd 45, rcc_cp_prop and rcc_cp_int 39 MOSFETs each)

- **Output pairs crossed on the wrong side** in the first dynamic-flop draft (UP rose 28 ps before UPB fell), because the complement output has one gate more and the reset NAND loaded it. Fix: a 6 kΩ poly resistor in series with the one-stage drivers' gates and a smaller inverter before the complement drivers (skews +27 and -63 ps).
- **Reset pulse of 266 to 431 ps over corners,** because gate delays dominated the reset loop. Fix: a longer poly resistor into a smaller 8 fF gate capacitance, a wider detector PMOS and faster clear devices (258, 324 and 385 ps at fast, tt and slow).
- **"Dynamic gmin stepping failed"** at fast when LOOP_EN is high at the start with both clocks low, because the dynamic flop's operating point is poorly conditioned. Fix: the decks raise LOOP_EN after the start, as the start-up sequence and the loop bench do.
- **Up/down mismatch of +1.0% and -2.2%** once the PMOS source switches were gone. Fix: the PMOS reference widths trimmed at tt (under 0.4%). It still moves to about ±1.5% at slow and fast, and an equal-finger reference is the next step.
- **The preset runs' operating point was fragile.** With Vi, Vp and Vcp held by .ic, gmin and source stepping failed on the ring and the PFD's dynamic nodes at some values of Vi and not at others a fraction of a millivolt away (at slow, 0.9374 V converged and 0.9339 V did not, even with every other node guessed from the plain operating point). ngspice then fell back to a transient operating point of 10 µs in 100 ns steps, which crept along for 15 minutes and does not hold the presets. 1000 iterations a stepping step cured slow but left tt on a bad state ("timestep too small" at IIC2). Fix: the runs start Newton from the plain operating point of the same netlist (.nodeset), cut the fallback to 1 ps, and repeat an open-loop run whose operating point failed at Vi nudged up by 0.3 mV, up to six times (at slow, 0.9345 V converged on the third try). The closed loop then starts from the Vi that converged.
- **The loop at slow had not settled after 120 reference cycles** (offset still moving 62.5 ps between the last two windows of 20 cycles, phase error -181 ps, sign-off run). In the closed loop Vi creeps about 22 mV below the preset that gave 800 MHz in the open-loop run of the same netlist (11 mV at tt), so the integral path needs several DC-control events and a long tail to get there. The ring sees only VI, VP and VPREF, so the difference must reach it through Vp or VPREF while REF, the PFD and the pumps run. Not fixed yet, and the row lock_corners stays pending.
- **`make` stopped after the loop bench** although the loop locked, because `signoff sim` exits non-zero while a row of the bench (model_agreement) has no figure. Fix: the Makefile runs both sims without stopping, and the table step fails on any figure that was not printed.
- **Vi in the closed loop settled 11 mV below its open-loop preset at tt** (0.9116 V against 0.9230 V, a 0.36% faster ring), so the integral path had to walk Vcp through DC-control events before the loop settled. Neither REF nor the PFD was the cause: the open-loop preset run with REF running and the PFD on (both pumps at code 0) took as many time points a nanosecond as the closed loop (27.4) and moved the ring by only 0.065%. A 2 µs run of the bias, ring and dividers alone at fixed Vi showed the ring itself speeding up after start, from 800.0 MHz at 50 ns to 802.6 MHz at 1.9 µs. The bottom plates of the bank capacitors whose switches are off float, the ring's swing pumps them through the off switch's drain junction, and they rise from about 0.33 V to 0.50 V over a microsecond, which unloads the ring. Every tuning run shorter than a few microseconds therefore read the ring about 0.3% slow.
- **A PMOS pull-up on each off plate** (minimum size, gated with its switch) held the plates at VDD and removed the drift, but it ties the off capacitors to an AC ground as firmly as the switch does, so band 12 fell from 800 to 539 MHz. A pull-up that sets the plates' DC without loading the ring would need about ten times the unit capacitor's reactance (1 MΩ for the 2 fF unit), several millimetres of poly. The bench fix below was kept, and the floating plates stay in the design.


## Model (model/rcc_pll_model.sv)

- **1 ms of loop time took about 100 s in Icarus** when every CLKOUT edge was solved on the ring's phase, because vvp spends about 0.3 µs on each real operation and an exact edge costs over 100 of them. Fix: the ring edges are placed on the phase once a REF period, after the PFD reset, and spaced by the mean frequency of the coming period in between, and the pump currents are decoded only when a code changes (16.9 s for 1 ms at tt).
- **CLKOUT periods 1.9 ps short at slow** with the first form of that fix, which spaced the edges by the frequency just after the PFD pulses. The proportional kick of a -20 ps static error decays over R·Cp, so that frequency held for only part of the period. Fix: the mean frequency over the coming REF period (periods within 0.2 ps).
- **Icomp of 48 A at TRIM codes below 8.** The 4-bit code and the integer 8 met in a conditional, which made the difference unsigned. Fix: the code goes through a signed integer first.
- **The saturation alarm fired on every REF period of an excursion** that dipped back inside for a moment. Fix: the alarm is rearmed only after a whole REF period inside compliance.
- **A failing example exited with status 0,** because Icarus takes the argument of $finish as a message level. Fix: the testbenches end a failure with $fatal.
- **A 0.2 ps low pulse on CLKOUT with the fast set** (tb_checks, select to REF and back, model). OUTSEL went from /4 to /1 inside the check's window with the ring selected. The /4 falling edge still due had been spaced by the mean frequency and came a fraction of a picosecond before the ring's phase reached its boundary, and the placement that followed took the first boundary above the phase as the next edge. After the change of division that boundary was a rising edge of /1. The same rule shortened pulses out of lock, where the pumps move the frequency within a REF period, and after a step of the ring's speed. Fix: the next edge is placed at least half a boundary past the last one, any event that moves the ring or changes OUTSEL places the pending edge again at once, and every edge is placed on the phase while the loop is closed and the last REF period was outside the LD_NEAR window. The check now reads 625.0 ps high and low at tt and slow, and 624.9 ps high and 625.0 ps low at fast (tb_checks, model).
- **Static phase error of 2.0 ps at tt against -61.0 ps in the transistor loop.** The model carries only the pumps' mismatch and lock charge from the pump and PFD decks, which explain 2 ps. Not fixed, because the cause in the transistor loop is not isolated (doc/bringup.md).

- **A change of output divide through the ring path left no trace** once the edge placement was mended, because the model no longer drew the transistor buffer's runt, so the logic bench could not tell a sequencer that skips SEL_REF. Fix: an assertion on a change of OUTSEL while the ring drives CLKOUT, counted in select_hazards, which the logic bench's output_divide case checks.

- **The 1 nA leakage check read 37.5 ps at tt** against 20 to 35 ps once the sets were regenerated from the final blocks, because it took one cycle's offset before and after, and DC-control events ripple single readings. Fix: the check takes the mean of 40 REF cycles on each side (33.5, 28.9 and 28.0 ps at tt, slow and fast).

## Control logic (rcc_ctrl)

- **A write of N just after reset was refused.** The sequencer counted the wait for REF_SELD that follows reset as a relock, so a write of N before the select had settled set write_error. Fix: the wait that leads to power-down is no longer a relock, and a write of N during it is stored and applied in power-down.
- **The ratio trim read part of its own walk.** The first fine walk to a trip point moved Vcp by up to 0.46 V, and its Vi error (ε times its charge) was still being corrected by the loop during the settle of the coarse pair, so the count depended on how far that walk had gone. Fix: after the first walk the trim waits one settle time and walks to the trip point again before the coarse event.

- **Relock to a new N read a stale count.** After a write of N, the lock detector's count window was dropped without stopping the shared DIVCLK counter, which drained for up to 255 cycles, longer than the 100-cycle bias wait, and the search took that count as its own, so relock from N = 16 to 8 ended on band 36 instead of 41 with band_fail at 7 of 8 write timings (model with the committed tt set, logic bench). Fix: the counter has an owner (none, search or lock detector), is cleared for three REF cycles whenever its owner changes, and holds a start that arrives during the clear, so each owner takes only a window it started.
- **Writes on consecutive REF edges were accepted and never applied.** busy rose one edge after a write's pulse and the hand-off state ignored a second pulse. Fix: a write of N or of the output divide is refused with write_error while an earlier one or a relock has not been taken, and relock is a held request.
- **Acquisition had no exit.** With a pump table entry of 0 the part sat in ACQUIRE with CLKOUT gated and no status. Fix: a time-out of 700 REF cycles (14 µs, what remains of 30 µs after the bias wait and the search) opens the loop, enters state 11 and sets acquire_timeout. The longest normal acquisition in the logic bench took 114 cycles.
- **The trim override did not stop a running trim,** which went on forcing events and walked its own code to 0, applied once the override was cleared. Fix: the override cancels the trim, and a cancelled trim restores the code it started from.
- **The comparator outputs reached the trim and the event monitor unsynchronised,** while the latch changes them just after the REF edge that samples them. Fix: two REF flops on CMP_HI and CMP_LO, fine steps four cycles apart for the read-back latency, and DC_EN delayed to match in the event monitor.
- **DC_FINE was pulsed with each fine forced event,** so the coarse legs reconnected before the event switch opened and dumped charge into Vcp and Vi (-2.43 mV on Vi at tt for a fine up step). Fix: DC_FINE rises one cycle before a walk's first fine step, holds through the walk and changes only on edges with no forced event. The logic bench checks this timing on every case that forces events.

- **The relock cases failed at slow once the model drew the plates' offset at each band change.** At slow the 400 MHz target lies between bands 30 and 31 (+1.1% and -1.0% at the search's preset), and the cold start and the relocks ended on different ones of the two, while the check accepted only the cold start's band. Fix: the check also accepts the neighbouring band where its residual at the preset is within the search's 2.8%. A wrong band of the kind DR-24 showed (36 instead of 41) still fails.

## Model bench (bench/model.py)

- **Pump sweeps took gmin stepping at every point and sometimes settled on a wrong solution** (the integral pump's up current read 0.06 µA at 0.32 V with a raised iteration limit). The replica loop that holds the dummy node has more than one DC solution near the rails. Fix: a 10 µs output ramp in a transient stands in for the DC sweep, and its capacitive current is under 0.02% of the pump current.
- **The pumps' compliance came out as the ends of the first sweep** (0.30 and 1.50 V at tt), because the current stayed within 10% over the whole 0.3 to 1.5 V range. Fix: the ramp runs from 0.05 V to VDD − 0.05 V, and the bench fails when an edge is not found inside it.
- **The DC-control charge deck stopped with "timestep too small" at a REF edge** while Vcp was ramped from VH to VL inside the run. Fix: one deck for each event direction, with Vcp held at its comparator threshold throughout.
- **Figures went missing at 125 °C** because ngspice's notes on stderr broke printed lines in two. Fix: the bench keeps stdout and stderr in separate files and reads figures from stdout only.
- **The ring drifts for about 100 ns after it starts.** Band 0 at tt read 1088.6 MHz over 10 to 20 ns, 1091.4 MHz from 29 ns and 1094.8 MHz from 139 ns. The bias levels and the oscillator's own bias nodes hold still over the run, and a VPREF held by a source gave the same drift, so it comes from the ring stages or the bank. Not fixed: every point is read over 10 cycles from 12 ns, which at band 0 at tt lies 0.57% under the reading from 139 ns. Ki and Kp come from differences of points read alike.
- **The 1 ms hold lost lock** with the model's first revision. At tt, Vcp ran to 0 V about 70 µs after lock, with 46,543 DC-control events in 1 ms, and the committed first-cut tt set did the same at 90 µs, so the fault lay in the model and not in the measured set. The model's later revision holds at tt, slow and fast with no lock loss and no alarm.
- **A ring run at 125 °C stopped on "out of range for ^" in the oscillator's res_xhigh_po.** The resistor's body expression overflows in some dynamic gmin steps, after which true gmin stepping finds the operating point. Fix: the bench ignores an error inside a dynamic gmin stepping that another stepping then completes, and fails on every other error.

- **The model bench found no LD_NEAR threshold at fast** (`signoff sim ... model --corner fast`): its flag sweep started at 0.6 ns of offset, and with the 253 ps reset pulse that is already a 0.85 ns pulse against a near threshold of 0.87 ns at -40 °C, so every reading was off and the bench stopped. Fix: the sweep starts at 0.2 ns (thresholds then read, and every model row was met at fast).
- **The model's saturation alarm hid DR-22's excursion.** It fired only outside the pumps' 10%-droop points (Vcp 0.19 to 1.53 V at tt), so Vcp at 1.46 V raised nothing. Fix: the model bench takes the windows where up and down part by 2% over codes 8 to 15, from pump runs biased by rcc_bias (Vcp 0.290 to 1.412 V at tt), and model/tb_checks.sv holds Vcp at 1.46 V and expects the alarm.
- **The PFD deck took about 10 minutes once the bias block was in it.** Fix: the flag sweep runs in its own deck at a 25 ps step beside the lock cycles, from 0.2 to 5.0 ns in 0.2 ns steps, and a threshold bracketed wider than 0.2 ns fails the bench.
- **The loop is too fast at ff, passives low, 1.89 V, 125 °C.** With every block biased by rcc_bias, the model bench's rerun of the fast corner at 125 °C (for hold_1ms) gives 3.34 to 3.42 MHz of closed-loop bandwidth against 3.0 MHz (sign-off rehearsal of 287ded6), because the constant-gm current, and with it Ip, rises when hot while the loop resistor is low there. The hot crossing at 1.71 V gives 2.68 to 2.76 MHz. Fixed by the pump reference (section Bias, pump reference, below): the same rerun gives 1.95 to 1.99 MHz (`signoff sim signoff/raisecapclock.toml model`, schematic).

## Phase detector, lock flags (rcc_pfd, 81 MOSFETs)

- **Reset pulse of 232 ps at fast and 417 ps at slow** after res_high_po replaced res_xhigh_po, with a NOR on ry and fy driving the resistor and a sense inverter that tripped near VDD less a PMOS threshold. That trip rises with temperature, and the weak NMOS that set it also drove the RST gate, so the hot slow corner ran long. Fix: the falling RC of the first cut into the RST NAND, now sized to trip near VDD/2 with the rdl NMOS at the bottom of the stack, and XRD cut to 8.2 kΩ (253 to 394 ps over the corners and crossings, pfd_reset.sp).
- **A RST NAND that trips near an NMOS threshold gave no real gain** (1.48 times from fast to the cold crossing against 1.52 near VDD/2), because its weak PMOS then took about 150 ps to raise RST, a gate delay that follows the slow corners. Not adopted.
- **The reset pulse keeps only about 1.5% of margin** at fast (253 ps) and at ss, 1.71 V, -40 °C (394 ps). The gates spread about 1.6 times and the resistor 1.44 times between those two, and no trip point shortens both the hot slow corner and the cold crossing, because the thresholds at ss and 125 °C are close to those at ff and -40 °C. Not fixed.
- **The flag flops slowed the REF path by about 40 ps** (UP rose 85 ps after DN instead of 47 ps, -1.6 fC a cycle in lock at tt), because their clocks load rcb. Fix: the same PMOS and NMOS gate area as a load on fcb, which brings the difference to within 4 ps of the first cut at every corner.
- **The far flag took 1.9 ns to settle after REF fell at slow,** on an edge whose pulse was 30 ps from the threshold, because the first flop stage has little gain near its trip. Not fixed, because the logic reads the flag 8 ns later. The deck checks the hold from 3 ns after each fall.
- **The far flag drifted within the period at ff, 1.71 V, 125 °C** (one read in the flag deck, a pulse about 90 ps under the 4.19 ns threshold). The integrator sat at the first flop stage's trip, so that stage gave a mid level, and once REF fell the weak data NMOS pulled it low and froze the second stage half discharged. Leakage then moved that node and LD_FAR rose to 1.67 V before the next rising edge of REF and fell again after it. Not fixed. A comparator inverter before each flop would narrow the window but not close it, so the logic must take both flags through two flops on REF.
- **The flag deck stored voltages instead of levels,** because `>` in an ngspice `let` line is an output redirection. Fix: `gt`.

- **The proportional pump's up current falls 3.2% below its down current at Vp = 1.25 V at the slow corner** (code 8, worst over 0.55 to 1.25 V, bench/blocks/pump_dc.sp, schematic), against 2% over the window. Most of it is the -1.5% offset of the slow corner at mid-window, and the rest is the PMOS side running out of headroom at 1.71 V. The first cut gave 3.1% in the same deck, so the move to res_high_po did not cause it. Not fixed: an equal-finger PMOS reference is the next step. The integral pump stays within 1.4% over 0.45 to 1.30 V at every corner.

## Scaled filter and DC control, sign-off bench (bench/filter.sp)

- **An up event fired one reference period late in one mismatch sample at tt.** The pump pulse left Vcp 31 mV under VL, and with that sample's offset the low comparator's output hung near mid-swing, so CMP_LO was undecided at the first edge (0.79 V) and the event ran from the next one, past the end of the run. Fix: the bench aims 60 mV past each threshold and waits for two sampling edges before it reads the step. The event gate's keeper held both currents off for the undecided period, as designed.
- **Runaway down events at the slow corner in three of the first six mismatch samples.** One down event became two or three, and Vcp fell 0.46 to 0.66 V instead of about 0.26 V, so those runs printed no figure. The latch passed the comparator output through a single NMOS, which carries the idle level only up to about 0.95 V at 1.71 V and 125 °C. XFH2 then stayed partly on and fought XFH4, CMP_HI stopped near 1.3 V instead of falling, and the bistable event gate read that as a new event. Fix: a PMOS in parallel with each sampling NMOS (XFH6, XFL6), gated by REF, so each latch samples at full swing. The trip points moved by at most 0.3 mV and the overshoot past VH on the acquisition ramp grew from 86 to 95 mV at tt (dcctl_trip.sp, schematic).
- **Part of the step cannot be trimmed.** Without mismatch at tt the down and up steps are -0.24 and -0.27 mV at TRIM = 6, where they cross, so each event, whichever its direction, leaves about -0.25 mV on Vi that does not depend on the ratio (sign-off filter bench at tt, schematic). It comes from switch charge on Vi and does not threaten the 2 mV limit.
- **The effective capacitance read 53.1 pF instead of 56.1 pF in two slow samples.** Their calibrated pump pulses were 15 ns long and started before the fixed window that read Vi ahead of the pulse, so part of the charge was missed. Fix: the windows follow each pulse's start, and a pulse that would start sooner than 4 ns after the preset release voids the run (56.25 and 56.13 pF in the same sample).
- **The idle leakage deck first read 79 nA on Vcp.** With REF held high and no sampling edge, the latch outputs took whatever the operating point picked, both high, so both events ran. Fix: DC_EN low in that deck, which leaves every switch as it is between events.

## Oscillator (rcc_vco), supply path

- **The ring followed VDD at 462 MHz/V at tt** (57%/V at 800 MHz), about 215 MHz/V of it through VPREF, which set both the fixed current and Vp's rest level. Fix: the fixed current comes from a Vgs-over-R reference inside the block, and Vp enters through a degenerated pair whose other side sits on VPREF, so Vp's rest level cancels (834.5 against 834.6 MHz with VPREF at 0.9 and 0.925 V).
- **The ring's own share stayed at 231 MHz/V.** With ideal starve gate levels the ring alone still moved 114 MHz/V (14%/V), and the rest came through the channel-length modulation of the starve mirror. Longer starve devices did not help (NMOS L = 1 µm gave 16%/V, PMOS L = 0.7 µm 13.8%/V), because the PMOS starve device sits at 1.36 V of Vsg and barely starves, so the rising edges behave as in a plain inverter ring. A PMOS starve level of 1.2 V cut the ring's share to 4.9%/V but slowed band 12 by 16%, which the top band at the slow corner cannot afford. Fix: a cascode on the starve mirror, biased from the reference and referred to VDD, and a 181 kΩ res_high_po from VDD that takes 5.5 µA/V from the fixed current.
- **A cascode gated from vbp held the starve chain off from zero.** vbp only moves once vbn does, so vbn stayed at 0.1 V after the supply ramp. A gate on the reference level instead started, but held MSC's drain fixed to VSS, so MSC's own drop followed VDD again (104 MHz/V). Fix: the gate is kb, a long PMOS diode on a copy of the reference, about 1.24 V below VDD.
- **The reference did not start** when its start-up device pulled the mirror diode to VSS, because MR2 then had no drain voltage. Fix: the start-up device feeds the diode's current into XRR.
- **The reference relaxed with a period of about 100 ns** after start. rs carries the gates of every copy (about 1.5 pF), and the fast positive loop through the PMOS mirror overran it. Fix: a 0.9 pF MOS capacitor on rg, which settles the reference to 1% within 0.5 µs of the end of a 100 ns supply ramp at every corner.
- **The ring no longer started within the start-up deck's 100 ns** (vco_start.sp at tt), because kb sits near VDD until the reference runs and holds the starve cascode off. Fix: the start-up device MS4 pulls kb low while st is high, so the ring starts on VI alone (9 to 42 ns after the ramp over the three corners).

## Oscillator, power-down and start-up (rcc_vco)

- **Power-down left the ring running.** PD reached only rcc_bias, and the oscillator's own Vgs-over-R reference kept the ring at 655.6 MHz and 1.42 mW with Vi at 0 V, also after reset. Fix: a PD input that holds rg low, rm and sum high, vbn and st low and each stage's rtop high, so all six ring nodes and CKV park high. With both ring halves high the output converter's two drivers fought, so one series PMOS in its supply opens in power-down. vco_pd.sp gives 4.83 nA for bias, filter and oscillator at tt with no CKV edge in 1 µs (schematic).
- **The start-up never fired on a supply ramp.** The weak pull-up MS1 (0.42/20 µm) pulls st below ground as its channel forms during the ramp, so the reference waited about 200 ns for its own mirror current. Fix: a MIM capacitor from the power-down inverter kicks st up on a ramp and on the fall of PD.
- **The reference came up 150 ns after the ramp at ss/high, 1.71 V, -40 °C.** XMS3 was cut off by body effect once rs reached about 0.6 V, and rg's 0.9 pF then charged at little more than the reference current. A precharge of rg to the rail, or a mirror of MR3's whole current into rg, made the reference relax at tt after a PD fall (a period of 150 to 165 ns), because rs carries about 1.6 pF against 131 kΩ and any overshoot cuts MR2 off and fires the start-up again. Fix: a copy of XMS3 (XMS6) drives a fourfold PMOS mirror into rg and fades out with XMS3, and XMS9 pulls sum down while st is high. At ss/high the first CKV edge now comes 5.7 to 8.8 ns after the ramp (vco_start.sp), and with the bias already up 24.4 ns after PD falls. The ring's frequency at band 13, Vi = 0.9 V, tt moved +0.0036%.
- **The restart after power-down waits for the bias,** whose VPREF floats to VDD in power-down and slews back at about 1.5 V/µs, so every cycle is within 5% of the settled period only 515 ns after PD falls at tt (vco_pd.sp). Not changed: the logic's 100-cycle bias wait covers it.
- **The macro draws 25.2 µA with PD high at tt** (vco_pd_macro.sp, schematic, before the DC control's latches), 20.4 µA of it a crowbar in rcc_outbuf's divider stages with the clock stopped and 4.8 µA in rcc_dcctl's low comparator. With the latched comparators the deck gives 35.7 µA with REF running and 124.9 µA at its operating point, where the latches rest between the rails. Not fixed yet: the divider stages need a defined level with the clock stopped, and the latches a power-down state.
- **The power-down switch in the output converter skews CKV's duty.** The series PMOS that opens in power-down (MCS, in MCPB's source) weakens one of the two pull-ups into the converter's shared node. In bench/blocks/outbuf_ring.sp at tt, band 12 (about 820 MHz), the shortest CKV high and low times went from 613.0 and 609.2 ps on the revision before power-down to 620.9 and 601.1 ps (50.8% duty), and CLKOUT's from 612.1 and 605.9 to 620.6 and 597.2 ps. A matching PMOS in MCPC's source made it worse (627.6 and 594.2 ps), and an NMOS under MCNC in its place skewed it the other way (606.4 and 615.5 ps, 49.6%). Neither is in this revision, because the ring would then differ from the one the sign-off rehearsal ran. Not fixed: a wider series device, or a power-down state that parks the two ring halves apart, should restore the balance.

## Closed loop, second cut (bench/loop.py)

- **The whole-transistor loop at fast did not finish in 90 minutes** on a shared machine (`signoff sim` beside the other corners), while tt and slow took 50 and 46 minutes of CPU. At -40 °C the faster edges raise the density of time points from about 27 to 33 a nanosecond, and with 160 more MOSFETs than the first loop (the lock flags, the divider run control and the output select) each point costs more. The bench then refused a closed loop over 90,000 predicted points. Fix: slow and fast now take the specification's two-run form (doc/bringup.md), and the whole loop runs at tt only.
- **A 40 ps cap made fast slow.** The two-run form's transistor run at fast (92 reference cycles, bench/loop.py run directly with `--form two-run`) took 2844 s of CPU for 76,900 points, because at fast the 40 ps cap needs about nine Newton iterations a point against five at tt. Fix: a 25 ps cap at slow and fast, which took 5.2 iterations a point and 38% less time on the first 0.3 µs of the same run. At tt the 40 ps cap stays, because there a whole run at 25 ps takes more points than it saves in iterations.
- **The whole loop at tt ran on for 20 cycles after it had settled.** It was sized at 140 cycles for slow, which settled at 1.9 µs. Fix: the run halts every five cycles from cycle 100 and stops at the first halt that meets the settle rule.

- **The settling run at slow did not settle in a fixed 160 cycles** (`signoff sim` at slow, 25 ps cap): the mean offset still moved 11.3 ps between the last two windows, because at 125 °C the offset creeps about 0.7 ps a cycle after the 2.5 ns step. Fix: the settling run halts every five cycles from cycle 100 up to 300 and stops at its first settled check; on this revision it stopped at 140 cycles with 6.6 ps.
- **The ten transistor cycles at fast drifted 8.76 ps between their halves,** close to the 10 ps limit, in a rehearsal where the settling run had stopped at a check with 9.4 ps of drift. Fix: the settling run now stops only where its drift is under 5 ps, half the rule's limit. This fix was not run on the loop before the stop.
- **The model bench timed out in CI at slow and at tt, 125 °C** (15 minutes, the submission before this revision). Each loop bench also started the model's block runs in the background, two more ngspice processes at each corner, so the eight cores carried about 20 processes while the model runs ran, and in the rehearsal before that they had taken 13 to 14 minutes against 8 alone. Fix: the loop bench runs its model step on the committed parameter set of the corner and starts no block runs, the filter bench's trim search runs 6 or 7 codes instead of 16, and the oscillator, model and hold benches get 25 minutes. In the rehearsal of this revision the model runs took 17 minutes each beside the loops.
- **The ten transistor cycles at slow drifted 19.3 ps between their halves** in the sign-off run of the revision before the model's committed set was used (`signoff sim signoff/raisecapclock.toml loop --corner slow`, schematic, 25 ps cap), so the loop bench printed locked = 0 and no phase error at slow. The settling run had settled at -25.4 ps with Vcp at 0.537 V, and the transistor ring at the settled state ran 0.0073% fast of 800 MHz in the open loop. Started there, the offset walked from -32.6 to -67.4 ps over the ten cycles, slowing as it went, while Vp fell 1.3 mV as the loop pulled the ring back. The band bank's floating plates were suspected first, because the first plate run, 1.5 µs at the band search's Vi of 0.874 V, still sped the ring up by about 0.09 MHz each 100 ns at its end, and the loop ran 30 mV lower. The plates are now settled again at the estimated Vi of lock before the behavioural ring is fitted (a first attempt that settled them after the settling run left the ring 0.22% fast of 800 MHz, 801.8 MHz, because the plates' levels follow Vi and the ring had been fitted on plates settled 30 mV higher). With that, the sign-off rehearsal of the next revision (`.ci/run` on a clean clone) started the transistor run with the ring 0.0034% from 800 MHz, and the ten cycles still walked from -35.9 to -66.7 ps, a drift of 16.7 ps. So the plates are not the cause: the transistor loop at slow settles about 50 ps more negative than the behavioural ring's loop (-24.9 ps), close to the -73.6 ps at which the whole transistor loop of an earlier revision locked, and the ten cycles show the walk towards it. The cause was the behavioural DIVCLK. Its tanh edge rose in 82 ps from 10 to 90%, where the transistor dividers' edge rises in 160 ps at slow, and the PFD's input inverters switch later on a slower edge (22.9 ps for a 160 ps ramp against an 82 ps one at slow in bench/blocks/pfd_edge.sp, 32.5 ps in a copy of that deck fed with the dividers' own edge). Fix: the behavioural DIVCLK takes the mean edge shape of the transistor dividers from the open-loop run with the PFD running, as a pwl() table. With it, and the plates still set to their own mean (an earlier step of this revision), `signoff sim signoff/raisecapclock.toml loop --corner slow` (schematic, two-run form) settled the behavioural loop at -62.1 ps, and the ten transistor cycles held lock at -79.3 ps with -5.66 ps of drift between their halves. The whole transistor loop at slow, run the same way with up to 200 cycles (not kept in sign-off, because it takes about an hour), converged its operating point by true gmin stepping with the hold device in rcc_div2 below and met the settle rule at 3.048 µs, at -31.7 ps with -9.55 ps of drift. Once the plates were set against their ring nodes (entry below), the ten cycles drifted -9.50 ps (`signoff sim` at slow, -82.2 ps against the behavioural loop's -61.5 ps), because the plates' creep moves the transistor loop's balance point and the behavioural ring has no plates. The behavioural loop now takes a current into Vcp in place of that creep (Ceff times the creep rate of the plate run's end times the frequency, over Ki, 79 nA at slow), and in the sign-off rehearsal of this revision it settled at -93.6 ps and the ten transistor cycles held lock at -102.5 ps with 4.04 ps of drift.
- **The balanced output buffer stalled the loop bench at slow.** With the /1 path of rcc_outbuf balanced, the plain operating point of the whole PLL at slow (op.sp of bench/loop.py, schematic) failed dynamic gmin, true gmin and source stepping within 24 s, and ngspice fell back to a 10 µs transient operating point in which the ring runs free. In a rehearsal of `.ci/run` it was still running after 30 minutes. The buffer was not the cause. Dynamic gmin stepping stopped at 9.640e-10 S with either buffer, and the old buffer failed too in three of four copies of op.sp with the supply written as 1.7100 V or raised by 0.3 to 0.9 mV. It had passed only because one step jumped across that point. CKV is low in the operating point, so run_n and q, the outputs of the two TSPC stages in rcc_div2, have no DC path and leakage sets RUN_CK and CK2. Near 1e-9 S of gmin they cross mid-rail and the counter flips between states (a walk of a shunt on every node down from 1 GΩ, each step started from the last). Fix: a PMOS holds q high while RUN_CK is low, so CK2 stays low and the counter rests in its start state. Its drain on q makes the first DIVCLK edge 1 to 3 ps later (div_start.sp). Dynamic gmin stepping still stops near 8.5e-10 S, where run_n crosses, but true gmin stepping now finishes. Copies of op.sp at five supplies up to 0.9 mV above nominal took 8 to 17 s at slow with either buffer, and 6 to 17 s at tt and 16 to 20 s at fast with the balanced one, where both buffers had needed 12 to 18 s of true gmin stepping before. The loop bench's presets at slow (`bench/loop.py --corner slow --presets-only`) then took 9.4 minutes, 11 s of it the operating point. A bleeder on run_n made dynamic gmin stepping pass too, but it lifted a running run_n in every low phase of CKV and moved the first DIVCLK edge at N = 16 by 7 ps at slow (div_start.sp), so it was not kept.
- **The bank plates started about 0.15 V high in every run of the whole PLL.** The loop bench set each plate by .ic to its mean over the plate run's last 100 ns. At the operating point the ring stands still and its nodes sit below their mean in oscillation, so once the ring swung, each off plate rose with its node and settled about 0.15 V above the level it had held (a 400 ns check run from those levels at tt, schematic). The ring then ran about 0.16% fast at the start of each run and slowed as the plates leaked back, and the loop's balance point followed that drift. Fix: each plate is set to its ring node's level at the operating point plus the capacitor's mean voltage at the end of the plate run. From plates set that way, a 400 ns run at tt moved the ring 0.013% and the plates by at most 8 mV. Note that the plates still creep after 1.5 µs (0.011% of the ring's frequency over the last 100 ns at tt), and with the large effective capacitance of the filter a steady drift of that rate moves the loop's balance point by about 85 ps (Ceff Tref df/dt / (Ki Ii), with Ceff = 48 pF, Ii = 33 µA and Ki = 288 MHz/V), so the static phase errors of the loop bench include part of that creep, which a settled chip would not show.
- **The behavioural DIVCLK edge is coarser in the settling run than its fit.** The fitted edge rises in 160 ps from 10 to 90% at slow, but the settling run steps up to 200 ps and took about ten points across each edge, and read from those points the edge rose in 179 to 211 ps (settle.txt of the loop bench at slow in the sign-off rehearsal, schematic). The PFD therefore sees an edge somewhat slower than the dividers'. The ten transistor cycles still drifted only 4.0 ps at slow, so the step cap was left as it is; a cap of about 20 ps over the edges would follow the fit, at the cost of more points in the settling run. Not fixed.
- **The plate presets stopped fitting once the oscillator gained its start-up capacitor.** The loop bench took every MIM capacitor in rcc_vco as a bank plate, so the new capacitor from the power-down inverter to st counted as a 51st plate, the committed presets (50 plates) were refused, and every corner settled its plates from the operating point for 1.5 µs or more. Fix: only capacitors on the six ring nodes are bank plates, and the parser's test case holds such a capacitor.
- **The behavioural ring's drift is read from one 100 ns window,** which reads it only to about ±0.002%, comparable with the drift itself (0.029%/µs at slow in the sign-off rehearsal of 287ded6, 0.048%/µs in an earlier `signoff sim`). The ten transistor cycles at slow then drifted 8.05 ps, inside the settle rule's 10 ps but with little margin. Fixed: the tail is the trend of a least-squares quadratic through every ring edge of the plate run's last 200 ns (python/rcc/plates.py, with a test on a known ramp). In `signoff sim signoff/raisecapclock.toml loop` at tt with the regenerated presets it read 0.0038% (0.0022% with the pump reference), where the sign-off rehearsal of a65d01f had read 0.0066% from two windows and run the plates on for 1.5 µs, so the 400 ns check from the preset now passes at tt; at slow it read 0.0051% and the plates still run on. The two readings were not taken on the same run, so this compares the bench's decision, not the two estimators.
- **The two-run form held its behavioural loop with an ideal current into Vcp** (79 nA at slow, 24 nA at fast) in place of the bank plates' creep, where only the oscillator and dividers may be behavioural. Fix: the behavioural ring copies the transistor ring's own drift, read over the last 100 ns of the plate run (f0(1 + r t)), and Vi is raised at the handoff by the drift that it built up. In `signoff sim` at slow and fast (schematic, two-run form, split bench) the ten transistor cycles held lock at -102.7 ps with -3.32 ps of drift and at -38.5 ps with -1.42 ps. The creep still sets about 48 ps of the slow figure (calculated), because the plates settle too slowly for an affordable run: a 3 µs ring-only run at slow cut the drift only from 0.0047% to 0.0019% a 100 ns window.

## DC control, third cut (rcc_dcctl with latched comparators)

- **Events reached slowly moved Vi by three times the specification's 2 mV.** Neither comparator nor its sampling inverter regenerated, so at sub-millivolt overdrive the sampled outputs sat between the rails for several REF cycles, and the event's charge depended on how the threshold was reached (-6.1 mV on Vi after a 50 mV supply step in lock at tt). Fix: each preamplifier feeds a regenerative latch, precharged while REF is low and deciding on its rising edge, and an SR latch holds the decision for the period. A ramp of 0.2 mV a cycle at tt gives rail outputs every cycle.
- **The first latch of the high comparator lost its gate drive at the cold crossing.** Its NMOS input pair had none at ss, 1.71 V, -40 °C, so in dcctl_trip.sp the comparator never fired and Vcp ran to 1.76 V. Fix: a PMOS input pair (Vcp within 0.437 to 1.180 V there).
- **A recentring step that follows the constant-gm spread.** With IB_DC at 18.7 to 19.7 µA at the hot crossings and C1 low, a down event moves Vcp by about 0.63 V against the 0.569 V window (the model bench with the bias block measured 0.629 V at ff, passives low, 1.71 V, 125 °C), so a down event from VH lands below VL. First attempt: IB_DC as VL over a res_high_po resistor, set by an amplifier and a cascoded mirror (9.96 µA at tt, 8.84 to 10.81 µA at the crossings), which kept the step at 211 to 374 mV at the crossings (dcctl_trip.sp, schematic) and cut the hot crossing's model alarms from 63 to one. It also shrank the step at slow to 0.19 V, because R and C1 are both high there, and the slow loop then drifted to VL about every 95 cycles: its settling run found no state settled for 40 cycles and clear of VL for 78 more, and ended unlocked (`signoff sim` at slow, schematic). That revision therefore took IB_DC from the constant-gm bias again, and the hot crossing stayed on the pending list (crossing_hot_alarms). The second attempt, a switched-capacitor reference inside rcc_dcctl, is described in the next section.
- **The first amplifier of that IB_DC reference could not lift its output device's gate** with a low-threshold PMOS pair at ff/low, where the sense node sat at 0.415 V against VL of 0.522 V. Fix: a standard-threshold pair and a wide low-threshold NMOS output; the sense node follows VL within about 6 mV.
- **The trip deck's delay read the latch's start-up.** The SR latch sits metastable at the operating point, so the first CMP_HI rise came 15 to 20 ns late. Fix: the delay is read from 120 ns.
- **The filter bench voided every run at slow,** because its fixed 0.2 to 0.4 V check on the recentring step was narrower than the spread of the VL-over-R reference's step (0.19 V at slow). Fix: 0.15 to 0.45 V.
- **Slow approaches placed too close tripped at once,** because Vcp settles by a few millivolts in the two cycles after the placing pulse. Fix: the placement is read at 109 ns and DC_EN rises eight cycles after it. The 0.1 mV a cycle approach is still hard to place, because the pump pair's charge is strongly non-linear in pulse width near the thresholds; in a `signoff sim` run at tt before the branches were merged, the approach towards VL at 1.89 V reached 0.35, -0.11 and 0.50 mV a cycle in three attempts and was printed as missed, and in the sign-off rehearsal of 287ded6 every approach at tt was placed and one at fast was missed.
- **The pulse pairs could not place the 0.1 mV a cycle approach in a mismatch sample,** so the slow approaches ran only in the run without mismatch and the row dc_step did not take them. Fix: a constant current into Vcp stands for the drift of lock (C × rate / T_REF, about 5.2 nA for 0.1 mV a cycle), started as a hold on Vcp lets go, and each run finds its trip points first with a run at 5 mV a cycle. In `signoff sim signoff/raisecapclock.toml filter` at tt, slow and fast on 6349c28 (schematic, ten samples and the run without mismatch each), every one of the 264 approaches was placed, at 0.963 to 0.990 mV a cycle and 0.0965 to 0.1001 mV a cycle, with the event 2 to 27 cycles after the release.
- **A hold on Vcp during the preset moved VL and VH.** The preset ties Vcp to VCPPRE, a tap of the level ladder, so a hold at another level drove current into the ladder. At 1.71 V the operating point read VL at 0.570 V instead of 0.523 V (a copy of the deck on tt sample 1, schematic), and the ladder then recovers only as the 3 pF on VIPRE recharges, about 100 ns (calculated). Fix: the preset stays off in the slow approaches, and the hold sets Vcp at the start and Vi at VIPRE from the operating point.
- **The comparators' first decisions after the operating point differ from the later ones.** With Vcp held from the operating point, the high comparator of tt sample 6 at 1.71 V tripped on the first REF edge at 1.1090 V but from the third edge on only above 1.1100 V, and the low comparator of slow sample 1 did not trip on the first two edges at 0.4975 V but did from the third (copies of the deck with DC_EN low, schematic). Approaches that started between the two levels ended at once. Fix: DC_EN rises after the third REF edge.
- **The slower approach trips before the faster one.** In slow sample 1 at 1.71 V the 0.1 mV a cycle approach tripped 2.6 mV before the last sample of the 1 mV a cycle approach that did not trip (a copy of the deck that prints each run's last sample, schematic), likely because the preamplifier's output settles from each latch decision over more than a REF cycle. Fix in the bench: the slower approach retreats 1.5 mV after each early trip and at 1.89 V starts short by the difference found at 1.71 V.
- **A slowly reached event can stop after a nanosecond.** In fast sample 1 the up event of the approach at 1 mV a cycle at 1.71 V moved Vcp by 13.2 mV and that of the approach at 0.1 mV a cycle at 1.89 V by 5.4 mV, against 358 to 376 mV for the other events of the same run (`signoff sim` at fast on 6349c28, schematic). After the REF edge both outputs of the low comparator's regenerative latch rose together to about 0.8 V for about a nanosecond, the SR latch took the set side, CMP_LO and the up gate went high, and then the latch resolved the other way and reset the SR latch. The step on Vi stayed small (-0.07 and +0.04 mV), because Icomp is gated with Irc, but the recentring did not happen. Events that moved Vcp by only 0.82 to 0.9 of the pulse event's step at the same code occur at every corner too (tt sample 3, slow sample 7, fast sample 1), likely from the same late decision. The filter bench prints no step_mv for a run with such an event, so the row dc_step fails at fast. Fix: each SR latch input is gated by the inverse of the other one (set and not reset, reset and not set), so the common rise of both latch outputs holds the last decision. Each inverse comes from an inverter with a weak PMOS, whose threshold sits near the NMOS threshold, so it has fallen before the series NMOS of the other input conducts. bench/blocks/dcctl_slow.sp approaches VL and VH at 1 and 0.1 mV a cycle with a drift current into Vcp, without mismatch, and counts every rise of the event gate and of both comparators. With the gated SR latches every approach at slow and fast gave exactly one event, with one rise of the gate and of its comparator and none of the other comparator (table below, `bench/run_block.sh bench/blocks/dcctl_slow.sp CORNER`, schematic). The deck was not run at tt with this change. On the netlist before it, the same deck at tt also gave four whole events (296.0 to 303.1 mV), because the fault needs the offset of a mismatch sample. In `signoff sim signoff/raisecapclock.toml filter --corner fast` on this change (schematic), sample 1 placed all eight slow approaches and moved Vcp by 269.9 to 298.9 mV on the up events and -275.4 to -314.2 mV on the down events, and printed step_mv = 0.578. The late decisions are not fixed by this change. After a slow approach the gate still rises up to 0.9 ns later than it falls at the end of the event, so the event's charge is about 4% smaller at slow.

| Corner | Approach | Rate (mV a cycle) | Cycles | Vcp step (mV) | Gate on (ns) |
|---|---|---|---|---|---|
| slow | to VL | 0.863 | 8 | 273.4 | 19.73 |
| slow | to VL | 0.086 | 41 | 267.6 | 19.12 |
| slow | to VH | 0.852 | 7 | -276.2 | 19.48 |
| slow | to VH | 0.085 | 32 | -272.2 | 19.28 |
| fast | to VL | 1.207 | 7 | 311.9 | 20.07 |
| fast | to VL | 0.121 | 36 | 309.3 | 19.74 |
| fast | to VH | 1.179 | 9 | -318.5 | 19.94 |
| fast | to VH | 0.117 | 59 | -315.2 | 19.69 |

- **The slow-approach deck's late check never ran.** `let late = first_rise > (...)` in dcctl_slow.sp printed "RHS invalid" at every corner, because ngspice's control language takes `>` in a `let` as a redirection, so run_block.sh reported the deck as failed. Fix: the comparison is written with `gt`. Rerun at tt (`bench/run_block.sh bench/blocks/dcctl_slow.sp tt`, schematic): no error, four whole events.
- **At ss, 1.71 V, -40 °C every slowly reached event is about 6% short.** The gate rises about 1.2 ns after the REF edge and falls sooner at the event's end, so it is on for only 18.70 to 18.93 ns and Vcp moves 253 to 256 mV against 269 mV for a pulsed event (dcctl_slow.sp at that crossing, schematic). Not fixed: the step on Vi does not grow, because Icomp is gated with Irc, and the step on Vcp stays inside the window. A gate that starts on the REF edge after the decision would make every event a whole period (dcctl_late_decision on the pending list).

- **The trim's decision cycles between two codes at slow.** In the filter bench's emulation of rcc_trim at slow, one fine step (7.6 mV up, 11.2 mV down on Vcp) is worth more than one TRIM code, so the search alternates between codes 5 and 6 and stops on its step limit. Up and down fine steps also differ by 20 to 35%, which enters the counts. Not fixed; the trimmed step at slow is 0.618 mV, inside 2 mV.

## DC control, switched-capacitor reference (rcc_dcctl, 163 MOSFETs)

- **Second attempt at the recentring step: a reference set by a capacitor ratio.** The recentring current no longer copies IB_DC. A capacitor Cs of eight units of C1's MIM unit is charged from a sense node in REF's high phase and emptied to VSS in its low phase, two non-overlapping phases apart. An amplifier holds the sense node at VL through a low-threshold NMOS follower, and the follower's drain current, Cs · VL · f_REF on average, is the PMOS reference of the up legs (XMPB, 16 units) and is copied into the NMOS reference of the down, compensating, fine and trim legs (XMPN into XMRN, 32 units each). Every leg count is unchanged, so each ratio stays: Irc/Icomp of down events is 44.83, 44.61 and 45.08 at tt, slow and fast (44.83, 44.60 and 45.06 with the constant-gm copy), the fine division 15.76 to 15.94, and the trim range -24.6 to +21.5% at every corner, as before (dcctl_current.sp, schematic). A coarse event lasts one REF period, so it moves Vcp by (45/16) · (Cs/C1) · VL, 22.5/44 of VL in the ideal. That is a capacitor ratio times VL, and VL follows VDD as the window does. The step comes out at 0.535 of VL at tt (the follower charges Cs slightly above VL, and the switch junctions add to Cs), and it is 45.9 to 51.2% of the window at the corners and the four crossings, so every event lands at least 300 mV clear of the other threshold (table below, first event of each direction in dcctl_trip.sp with the pump ramp removed, `bench/run_block.sh` on the schematic; the last column is the same deck on the constant-gm copy, from doc/crossings.md of the previous revision and a run of 5ccffaa at the corners). IBIAS still biases the amplifier, the VI follower, the idle path below and a power-down clamp, so the port list is unchanged. The new parts add 51 MOSFETs (two of them MOS capacitors) to the 112 of the constant-gm copy and about 25 MIM units (Cs of 8 units, 0.18 pF on the sense node and 0.2 pF on the amplifier's output), against 89 units in C1, C2 and Cb.

| Corner or crossing | Down step (mV) | Up step (mV) | Window VH − VL (mV) | Larger step over window | IB_DC (µA) | Down step of the constant-gm copy (mV) |
|---|---|---|---|---|---|---|
| tt | -294.1 | 291.4 | 599.4 | 49.1% | 10.02 | -280.8 |
| slow | -279.0 | 278.5 | 569.4 | 49.0% | 10.45 | -255.3 |
| fast | -300.3 | 294.7 | 629.3 | 47.7% | 10.08 | -327.0 |
| ss/high, 1.71 V, -40 °C | -269.0 | 271.7 | 569.4 | 47.7% | 6.27 | -158.0 |
| ff/low, 1.71 V, 125 °C | -269.9 | 263.5 | 569.3 | 47.4% | 18.71 | -597.0 |
| ss/low, 1.71 V, 125 °C | -261.0 | 258.7 | 569.2 | 45.9% | 19.66 | -617.3 |
| ff/high, 1.89 V, -40 °C | -322.2 | 319.3 | 629.5 | 51.2% | 6.16 | -160.1 |

- **The follower kept lifting the sense node after Cs had left it.** In the first version the follower conducted in both phases, so the sense node swung 143 mV peak to peak and rose about 45 mV above VL in the low phase. The operating point holds the follower's gate at its DC level, so after REF's first edge the sense node overshot, the first period took about 36% more charge than the settled ones through XMPB, and Irc overshot by 13% before it settled over about ten periods (Cs of four units then, a scratch deck that holds a forced down event from the operating point, tt, schematic). Fix: the follower connects to the sense node only in REF's high phase, or while REF is stopped. The sense node's mean then settles within two periods.
- **The reference takes about eight REF periods to settle after REF starts.** At the operating point REF stands still and Cs draws nothing, so a copy of IBIAS (15 units) stands in on the sense node until a pump capacitor charged by the phases shows that REF runs. Each period's charge leaves a sawtooth of a few tens of millivolts on the PMOS reference, the first period starts it from the DC level, and the NMOS reference and the Icomp mirror follow with their own lag. Eight periods after REF's first edge, Irc is within 0.05% and Irc/Icomp of down events within 0.2% of their settled values at tt, slow and fast, with the idle copy at 15 units (a scratch deck that holds a forced down event from the operating point and averages each period, schematic). The idle copy sets Irc with REF stopped: 14.11 µA at tt, 11% under the running value, 14.65 µA at slow (-15%) and 14.30 µA at fast (+1%) (dcctl_current.sp, schematic). In the filter bench's trim runs the events came 40 ns after REF's first edge, so the trim chose its code on an unsettled ratio, and the nominal run at tt printed 0.749 mV for the slow approaches (events after 200 ns) against 0.303 mV for the pulse events (`signoff sim` at tt, samples 0, schematic). Fix: the filter bench holds its preset for 160 ns more in the fine-step and trim runs (the nominal run then trims to code 6, with 0.260 mV for the pulse events and 0.194 mV for the slow approaches), dcctl_current.sp reads every current as the mean of five REF periods (from 1.11 µs, for the entry below), dcctl_trip.sp prints the reference current before DC_EN rises at 110 ns, and the model bench reads Irc from an event held for five periods from 1.01 µs and the charge of one event at 1.17 µs, keeping its operating points for the ratios by code. dcctl_step.sp already waited (first event at 205 ns). The loop bench was not changed and not run: its DC_EN rises 10 ns after REF's first edge, so an event in its first few periods runs on a reference that may still be off by several percent, and the Vi step of such an event carries the lag of the Icomp mirror.
- **The NMOS Icomp mirror of up events settles far more slowly than the reference.** Its diode (XMCM) carries about 0.33 µA into 32 long units of gate, a time constant of about five REF periods, which the constant-gm copy never showed because IBIAS stands still at the operating point. From the operating point's IBIAS copy, Icomp of a held up event is 2.0% under its settled value ten periods after REF's first edge at tt and 3.3% over it at fast, and at ff/low, 1.71 V, 125 °C, where the copy is twice the running current, it is 20% over after 20 periods and within 0.5% only after about 50 (the scratch deck above with an up event, tt, fast and ff/low, schematic). Settled, Irc/Icomp of up events is 42.87, 43.19 and 42.42 at tt, slow and fast, against 43.08, 43.50 and 42.75 for the constant-gm copy, and 42.44 at ff/low in the scratch deck (dcctl_current.sp, schematic). The first cut of the transient dcctl_current.sp averaged from 210 ns and read 43.51 at tt, 41.41 at fast and 30.8 to 52.8 at the crossings, so it now averages from 1.11 µs, and the model bench's held and single events now start after 1 µs. Not fixed in the filter bench, whose trim events at 190 ns see the up event's Icomp about 2% low at tt (about 0.1 mV on Vi), nor in dcctl_step.sp, whose up events at 405 ns carry part of it at the hot crossings. A lead of about 1 µs in those benches, or a faster NMOS Icomp mirror, would mend it.
- **The filter bench's sample set moved with the netlist's device order.** Each mismatch sample draws its numbers device by device in netlist order, so the devices added ahead of the Icomp mirrors changed which draw each mirror takes. With the phases not yet gated by power-down, ten samples at tt gave 0.114 to 0.574 mV after trim and 0.289 to 0.880 mV at TRIM = 8; with this revision they give 0.100 to 0.836 mV after trim and 0.100 to 2.025 mV at TRIM = 8, where sample 1 carries 8.83 fC of Icomp on an up event against 7.02 fC without mismatch (both `signoff sim signoff/raisecapclock.toml filter --corner tt --samples 10`, schematic). The constant-gm copy gave 0.471 and 0.965 mV in the sign-off rehearsal of 287ded6. The run without mismatch gives 0.260 mV after trim (TRIM = 6), 0.549 mV at TRIM = 8, a capacitance ratio of 23.63 and one of eight slow approaches missed. The slow and fast corners were not run with this revision. The large up-event Icomp of sample 1 comes from the Icomp sink path, which this revision did not change but which now settles slowly (entry above), and is not explained yet.
- **The leakage deck's supply current rose from 59 to 170 µA at tt.** Its operating point now leaves both SR latches at mid-rail (0.90 V on high_q and high_qb), where the constant-gm revision's operating point had found them at the rails (dcctl_leak.sp, schematic). This is the latches' metastable DC solution that REF's first edge resolves, as in the macro's power-down deck, and not a current of the reference. The leakage onto Vi is unchanged (0.014, 0.228 and 0.020 pA at 0.5 V at tt, slow and fast).
- **Power-down left the amplifier's output floating.** IBIAS stops in power-down, so nothing drives the follower's gate while REF keeps switching Cs. Fix: a weak pull-up lifts a node (bias_gone) that IBIAS legs hold low while IBIAS flows, and that node clamps the follower's gate and stops both phases.
- **The first power-down detector held the reference off at ff, 1.89 V, -40 °C.** One 0.42/20 µm PMOS pull-up carried 0.79 µA there against four IBIAS units at 6.2 µA of IBIAS, so bias_gone sat at 1.0 V with PD low (an operating point of rcc_bias and rcc_dcctl, schematic). Fix: eight units and two 0.42/20 µm PMOS in series (20 µm is the longest pfet_01v8 the kit models), 0.39 µA. bias_gone is now 5 to 12 mV with PD low at tt, fast and three crossings, and within 7 mV of VDD in power-down. The whole macro draws 35.88 µA in power-down with REF running at tt against 35.7 µA with the constant-gm copy, and 39.03 µA before the phases were stopped (vco_pd_macro.sp, schematic).

## Block decks at the crossings (make crossings)

Figures in this section come from the runs of `make crossings` on the schematic (doc/crossings.md), unless an entry names a copy of a deck. The blocks are held as they are for the loop runs, so none of these is fixed yet.

- **Reference currents of 6.2 to 19.6 µA at the crossings** against 10.0 to 10.4 µA at tt, slow and fast (bias_start.sp). The constant-gm core sets its current by XR1 (res_high_po) and the NMOS mobility, roughly as 1/(µ·R²), so the current rises with temperature and falls as the resistor corner rises. At the corners the two cancel, because slow pairs heat with high resistors and fast pairs cold with low ones, while the crossings pair them the other way. The pumps copy IB_CPP and IB_CPI, so Ip·R moves to 1.71 and 1.76 times its tt value at the two hot crossings, outside the ±35% that the loop budget gives Kp·Ip·R, and to 0.66 and 0.69 times at the cold ones. The recentring current was mirrored from IB_DC in the same way, so a DC-control event at the hot crossings should move Vcp by about 0.55 to 0.57 V, an estimate from IB with C1 at its tt value, against 0.57 V between VL and VH at 1.71 V. The switched-capacitor reference above no longer follows IB_DC. Fixed for the pumps by the pump reference (section Bias, pump reference, below); IB_DC stays a copy of the constant-gm current.
- **Bias start of 537 ns at ss, 1.71 V, -40 °C** against the 0.5 µs planned for the block (502 ns at slow in the same deck). It stays inside the 2 µs that the cold-start budget gives the bias. Not fixed.
- **Pump up and down currents differ by more than 2% at three crossings** (pump_dc.sp, ideal 10 µA bias). At ss, 1.71 V, -40 °C the up current sits 5.1% (proportional) and 3.3% (integral) under the down current across the whole window, so the cause is the ratio of the references rather than headroom. Both references are width-trimmed copies of their legs (XMPR at 5.488 µm against 5 µm legs, XMNR at 2.162 µm against 2 µm), and that ratio holds only near the tt point where it was trimmed, which the earlier entries on the pump's mismatch already point to. At the hot crossings the proportional up current at code 15 falls 2.6 to 4.1% between 0.9 and 1.25 V, where the PMOS legs and cascode run short of headroom at 1.71 V, and the integral pump at code 15 is 3.0 to 4.6% off at 0.45 V. The slow corner already misses at code 15 in the same deck (5.07% proportional over 0.55 to 1.25 V, 2.26% integral). Not fixed. An equal-finger reference on both sides is the next step.
- **pump_dc.sp reads the proportional worst over 0.45 to 1.30 V** instead of 0.55 to 1.25 V, because `if $pump = prop` compares strings, which never match in an ngspice `if` (see the divider entries above). Its mismatch_worst_pct_prop figures therefore come from Vp = 1.30 V where they peak: 3.15% at slow is 2.39% over the proportional window, and 8.28% at ss, 1.71 V, 125 °C is 5.23% (copies of the deck that scan 0.55 to 1.25 V). Not fixed in the deck. A numeric code for the pump would mend it.
- **vco_start.sp fails at ss, 1.71 V, -40 °C with resistors and capacitors high** ("no duty cycle at band 63"), so the deck prints no figures there. The ring starts 59.5 ns after the ramp, but its Vgs-over-R reference is not yet up. The start-up device XMS3 (0.42/1 µm) and the mirror charge the 0.9 pF on rg (XMCR) slowly with cold ss devices at 1.71 V, and until st falls the ring runs on VI alone. In a 1.5 µs copy of the band 63 run, rs rose from 0.45 to 0.74 V between 50 and 200 ns after the ramp, the ring ran at 43 to 56 MHz over that time, and it settled within 1% of 169 MHz only 470 ns after the ramp. The deck reads the duty 70 to 100 ns after the ramp and finds one CKV edge. The cold start is not at risk, because the bias alone takes 2 µs, but the deck's own check fails. Fix, in the power-down revision below: a copy of the start-up current charges rg.
- **The latest first DIVCLK edge at N = 16 reaches +1268.7 ps at ss, 1.71 V, -40 °C**, 18.7 ps past +1.25 ns (+1262.7 ps at N = 8), while the early side at N = 8 misses at the other three crossings as it does at the corners (div_start.sp). The delay from REF to the sample of DIV_RUN, through the long-channel inverters and the retiming flop in rcc_div2, is longest with cold ss devices at 1.71 V. It moves the window about 30 ps later than at the slow corner, for which the window was centred. Not fixed. Starting the dividers on either edge of CKV, as the entry above proposes, would leave room for it.
- **One flag read did not hold within the period at ff, 1.71 V, 125 °C** (unlatched_reads = 1 in pfd_flags.sp). This is the far-flag drift at that crossing in the lock-flag entries above, and the logic takes both flags through two REF flops for it. Not fixed.

## Bias, pump reference (rcc_bias)

- **Pump currents that followed the constant-gm core.** The pumps copied IB_CPP and IB_CPI from the constant-gm current, which falls to 0.61 of its tt value at ss, passives high, -40 °C and rises to 1.96 times at the hot crossings, so Ip·R spread outside the loop budget's ±35% (1.71 and 1.76 times tt at the hot crossings), the model bench at the hot crossing (ff, passives low, 1.71 V, 125 °C) fired one pump saturation alarm, and the rerun of the fast corner at 125 °C gave 3.34 to 3.42 MHz of bandwidth against 3.0. Fix: IB_CPP and IB_CPI come from a reference in rcc_bias, an amplifier (standard-threshold PMOS pair on a 2.5 µA tail from the constant-gm mirror, 0.2 pF on its output) that holds VL across a res_high_po of the loop resistor's width (w = 1.41 µm, 55 kΩ) through a wide low-threshold NMOS, whose drain current a cascoded PMOS diode of the output unit mirrors to both outputs. This is the circuit of the first attempt at IB_DC (section DC control, third cut), which held 8.84 to 10.81 µA at the crossings; here the resistor has the loop resistor's width, so that the two move together. The resistor's ratio to R and the ladder tap VL, a fixed fraction of VDD, leave Ip·R following VDD alone: 0.91, 0.96, 0.95 and 1.06 times tt at the four crossings and 0.94 and 1.05 at slow and fast (bias_start.sp, pump_dc.sp and filter_res.sp, doc/crossings.md, schematic). With it the model bench (`signoff sim signoff/raisecapclock.toml model`, every corner and its `at` points, schematic) gives 1.60 to 2.25 MHz of bandwidth and 66.5° or more of margin everywhere, no alarm at either crossing, and 1.95 to 1.99 MHz at ff, passives low, 1.89 V, 125 °C. The pump currents now settle with VL, which the ladder's 3 pF filter on VIPRE slows to about 110 ns, so IB_CPP reaches 1% of its value 872 ns after the supply ramp starts at slow against 502 ns before; VPREF settles at 832 ns in both, and the logic waits 2 µs. The model self-check of 1 nA on Vi had its expected shift written as 27 ps, the tt figure; the check now computes it from each corner's set, 1 nA (C1 + Cb)/Cb T / Ii, because Ii at slow fell from 34.8 to 26.3 µA (35.8 ps measured against 35.3 expected).
- **VL carries the DC control's kicks, and the pump currents now follow VL.** rcc_dcctl's preamplifiers and its VL follower take VL at their gates, and their switching kicks VL at each REF edge: 28.1, 21.0 and 36.5 mV peak to peak at tt, slow and fast, settling within a few nanoseconds of each edge, with VL back at its level at the rising edge where the comparators decide (bench/blocks/bias_ripple.sp, schematic, 14fbd3f; the kicks come from rcc_dcctl and were there before the pump reference). Through the pump reference's 0.2 pF pole they move IB_CPP by 13.7, 8.4 and 22.3 nA peak to peak, 0.14, 0.11 and 0.18% of its mean. Not fixed: the pumps conduct only for the reset pulse in lock, so this modulation is small next to the pumps' mismatch, but it is a path from REF into the pump currents that the pump bench's reference spur must include, beside DR-36.


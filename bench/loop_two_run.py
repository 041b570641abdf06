"""Two-run form of the loop bench."""
import os
import time
from dataclasses import dataclass

import numpy

from rcc.lock import (agreement, correction_right, extremes, judge_handoff, judge_lock, pair_offsets,
                      settling_time, stepped_edges)
from rcc.loop_checks import (cycles_clear, finished_run, loop_edges, quiet_level, report_pump_nodes, run_cost,
                             settled_run)
from rcc.loop_deck import (FINISH_COMMANDS, LEAD, LOOP_SIGNALS, NHALF, REF_PERIOD, TARGET_HZ, drop_nodes, loop_body,
                           loop_commands, wrdata_command)
from rcc.loop_model import model_step
from rcc.loop_open import DIVCLK_FROM, open_loop
from rcc.loop_ring import ring_gains
from rcc.loop_sim import PLL_TOP, BenchError, say
from rcc.plates import PLATE_WINDOW, plates_at_lock
from rcc.waveform import WaveformError, edge_shape, window_mean

# The behavioural ring leaves CKV low, so nothing switches at the ring's rate and the step can be longer
TWIN_CYCLES = 300
TWIN_MAX_STEP = 200e-12
TWIN_FIRST_DIVCLK = 37e-9
TWIN_INSTANCES = ("xvco", "xdiv2", "xcount")
FIRST_CHECK = 100
CHECK_EVERY = 5
# The settling run stops at half the settle rule's drift, so that the transistor run starts from a quieter state
TWIN_STOP_DRIFT = 5e-12
# Vcp can walk towards a DC-control limit in lock (0.8 mV a cycle at slow in an earlier settling run), so the
# settling run also stops only where Vcp's trend over its last cycles keeps it clear of VL and VH for half as long
# again as the transistor run lasts.
EVENT_MARGIN = 1.5

LOCK_CYCLES = 10
STEP_CYCLES = 40
CORRECTION_SPAN = 10
REF_MIDPOINT = 50e-12


@dataclass
class Settled:
    """Where the settling run left the loop."""
    phase_error_ps: float
    vi: float
    vcp: float
    stop: float
    dc_events: int
    ranges: dict


def rise_time(offsets, levels, vdd):
    """10 to 90% time of a rising edge's shape."""
    return float(numpy.interp(0.9 * vdd, levels, offsets) - numpy.interp(0.1 * vdd, levels, offsets))


def edge_table(offsets, levels, period):
    """pwl() pairs of an edge's shape, flat out to a quarter period either side of its crossing."""
    pairs = [(-period / 4, levels[0])] + list(zip(offsets, levels)) + [(period / 4, levels[-1])]
    return ", ".join(f"{offset:.4e},{level:.5f}" for offset, level in pairs)


def twin_top(folder, f0, vi0, ki, kp, rise, fall, drift=0.0):
    """rcc_pll with the ring and dividers replaced by the fitted behavioural ring, written into the run folder.

    rise and fall are DIVCLK's edge shapes, (offsets, levels), taken from the transistor dividers at the corner, and
    drift is the transistor ring's own speed-up as the plates creep, a fraction of f0 a second, which the
    behavioural ring copies from the start of the run."""
    lines, removed, dropping = [], [], False
    for line in open(PLL_TOP).read().splitlines():
        words = line.split()
        if dropping and line.startswith("+"):
            continue
        dropping = bool(words) and words[0].lower() in TWIN_INSTANCES
        if dropping:
            removed.append(words[0].lower())
            if words[0].lower() == "xvco":
                lines.append("xtwin VI VP VPREF CKV CK2 RUN_CK DIVCLK VSS rcc_ring_twin")
            continue
        lines.append(line)
    if sorted(removed) != sorted(TWIN_INSTANCES):
        raise BenchError(f"{PLL_TOP} holds {', '.join(removed) or 'none'} of {', '.join(TWIN_INSTANCES)}")
    scale = 1e-9 / (2 * NHALF)
    lines += ["",
              "* Ring and dividers of the two-run form: the phase in REF cycles is integrated on cphase, DIVCLK",
              "* rises as it passes each whole cycle and falls half a cycle later, each edge with the shape that the",
              "* transistor dividers give it at the corner (the PFD's delay follows the edge's slope), and CKV stays low",
              ".subckt rcc_ring_twin VI VP VPREF CKV CK2 RUN_CK DIVCLK VSS",
              "rckv CKV VSS 1k",
              "rck2 CK2 VSS 1k",
              "rrunck RUN_CK VSS 1k",
              f"bcycles VSS phase I = ({f0:.7e} + {ki:.6e}*(v(VI)-{vi0:.5f}) + {kp:.6e}*(v(VP)-v(VPREF))"
              f" + {f0 * drift:.6e}*time)*{scale:.6e}",
              "cphase phase VSS 1e-9",
              "bdivclk DIVCLK VSS V = (v(phase) - floor(v(phase) + 0.25) < 0.25)",
              f"+ ? pwl((v(phase) - floor(v(phase) + 0.25))*{REF_PERIOD:.4e}, {edge_table(*rise, REF_PERIOD)})",
              f"+ : pwl((v(phase) - floor(v(phase) + 0.25) - 0.5)*{REF_PERIOD:.4e}, {edge_table(*fall, REF_PERIOD)})",
              ".ends", ""]
    path = os.path.join(folder, "rcc_pll_twin.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return path


def drift_in_vi(frequency, drift, elapsed, ki):
    """The Vi that holds a ring's frequency against a drift of the fraction drift a second over elapsed."""
    return frequency * drift * elapsed / ki


def fitted_ring(bench, band, vi, preset_hz, drift):
    """The behavioural ring fitted at vi, with DIVCLK's edges of the transistor dividers and the ring's drift."""
    vdd = bench.vdd
    ki, kp = ring_gains(bench, band, vi)
    say(f"two-run form: ring at {preset_hz / 1e6:.3f} MHz at VI = {vi:.4f} V, Ki {ki / 1e6:.1f} MHz/V, "
        f"Kp {kp / 1e6:.1f} MHz/V (ring runs at the loop's step)")
    print(f"twin_ki_mhz_per_v = {ki / 1e6:.1f}")
    print(f"twin_kp_mhz_per_v = {kp / 1e6:.1f}")

    # Take DIVCLK's edges as the transistor dividers drive the PFD in the open loop with the PFD on. The PFD
    # switches later on a slower edge (23 ps later on a 160 ps ramp than on an 82 ps one at slow,
    # bench/blocks/pfd_edge.sp), which moves the loop's balance point by as much.
    opened = bench.table("phase1", ["v(divclk)"])
    try:
        rise = edge_shape(opened["time"], opened["v(divclk)"], 0.0, vdd, rising=True, start=DIVCLK_FROM)
        fall = edge_shape(opened["time"], opened["v(divclk)"], 0.0, vdd, rising=False, start=DIVCLK_FROM)
    except WaveformError as error:
        raise BenchError(f"DIVCLK's edges in the open loop: {error}") from None
    print(f"divclk_rise_ps = {rise_time(*rise, vdd) * 1e12:.1f}")

    # The transistor ring still speeds up at the rate of the plate run's end, and the loop follows it with a net
    # integral pump current that moves its balance point by tens of picoseconds. The behavioural ring copies
    # that drift, so the settling run balances where the transistor run will.
    print(f"twin_drift_pct_per_us = {drift * 1e-6 * 100:.4f}")
    return ki, twin_top(bench.folder, preset_hz, vi, ki, kp, rise, fall, drift)


def settling_run(bench, presets, vi, preset_hz, ki, top):
    """The settling run from the same phase step as the whole loop, stopped at its first settled check where
    Vcp also stays clear of VL and VH. Returns None where it did not settle."""
    vdd, levels = bench.vdd, presets.levels

    # Start where the fitted ring runs at the target, as the whole loop starts from its preset
    vi_fit, vi = vi, round(vi + (TARGET_HZ - preset_hz) / ki, 5)
    say(f"settling run from VI = {vi:.5f} V, {(vi - vi_fit) * 1e3:+.2f} mV from the fit point")
    print(f"vi_loop_preset_v = {vi:.4f}")

    ref_start = TWIN_FIRST_DIVCLK - LEAD
    stop = ref_start + TWIN_CYCLES * REF_PERIOD + 2e-9
    phase0 = -TWIN_FIRST_DIVCLK * preset_hz / (2 * NHALF)
    needed = EVENT_MARGIN * (LOCK_CYCLES + STEP_CYCLES + 2)
    nodeset = drop_nodes(presets.nodeset, [f"xpll.{name}." for name in TWIN_INSTANCES])
    checks = [ref_start + cycle * REF_PERIOD + REF_PERIOD / 2 + 0.5e-9
              for cycle in range(FIRST_CHECK, TWIN_CYCLES, CHECK_EVERY)] + [stop]
    started = time.time()
    log, stop = bench.run_until("settle", loop_body(vdd, presets.band, vi, levels, ref_start, ref_start - 1e-9, stop,
                                                    closed=True, output="settle", nodeset=nodeset,
                                                    extra_ic=f".ic v(xpll.xtwin.phase)={phase0:.6f}",
                                                    control=False),
                                loop_commands("settle", stop, TWIN_MAX_STEP), checks,
                                FINISH_COMMANDS + [wrdata_command("settle")],
                                lambda name: (settled_run(bench, name, TWIN_STOP_DRIFT)
                                              and cycles_clear(bench, name, levels) > needed),
                                top=top)
    say(f"settling run took {time.time() - started:.0f} s and ran to {stop * 1e6:.3f} us")

    # Judge it by the settle rule itself
    settle = finished_run(bench, "settle", log, stop, "the settling run")
    times = settle["time"]
    ref_edges, div_edges, events = loop_edges(settle, vdd)
    result = judge_lock(ref_edges, div_edges, REF_PERIOD, events=events)
    print(f"settling_locked = {result.locked}")
    print(f"settling_drift_ps = {result.drift_ps:.2f}")
    print(f"phase_start_ps = {result.offsets_ps[0]:.0f}")
    print(f"cycle_slips = {result.slips}")
    print(f"divclk_error_pct = {result.frequency_error_pct:.4f}")
    if not result.locked:
        print("locked = 0")
        say("the settling run did not settle: no phase error and no transistor run")
        return None
    print(f"settling_phase_error_ps = {result.phase_error_ps:.1f}")
    print(f"settle_ns = {(settling_time(ref_edges, result.offsets_ps, result.phase_error_ps) - ref_start) * 1e9:.0f}")
    print(f"vcp_clear_cycles = {min(cycles_clear(bench, 'settle', levels), 1e6):.0f}")
    vi_end = quiet_level(times, settle["v(xpll.vi)"], ref_edges[-1])
    vcp_end = quiet_level(times, settle["v(xpll.vcp)"], ref_edges[-1])
    print(f"vi_creep_mv = {(vi_end - vi) * 1e3:.2f}")
    ranges = {"vcp": extremes(settle["v(xpll.vcp)"][times > ref_start]),
              "vp": extremes(settle["v(xpll.vp)"][times > ref_start])}
    return Settled(result.phase_error_ps, vi_end, vcp_end, stop, int(numpy.sum(events)), ranges)


def transistor_run(bench, presets, settled, vi, divclk_start, density, model_folder):
    """Every block as transistors, started in lock at the settled state: ten cycles in lock, then REF LEAD earlier
    for STEP_CYCLES."""
    vdd, band, levels = bench.vdd, presets.band, presets.levels

    # Time the ring in the open loop at the settled state
    frequency, divclk_first, vi = open_loop(bench, band, round(vi, 5), levels, "handoff", presets.nodeset,
                                            divclk_at=divclk_start, plates=presets.plates, vcp=settled.vcp)
    say(f"open loop at the settled state (VI = {vi:.5f} V, VCP = {settled.vcp:.4f} V): {frequency / 1e6:.3f} MHz")
    print(f"handoff_error_pct = {(frequency / TARGET_HZ - 1) * 100:.4f}")

    # Run ten cycles in lock, then REF LEAD earlier
    edges = stepped_edges(divclk_first - settled.phase_error_ps * 1e-12 - REF_MIDPOINT, REF_PERIOD,
                          LOCK_CYCLES + STEP_CYCLES + 2, LOCK_CYCLES, -LEAD)
    stop = edges[-1] + REF_PERIOD / 2 + 1e-9
    print(f"lock_points_predicted = {density * stop:.0f}")
    enable_at = min(edges[0], divclk_first) - 1e-9
    started = time.time()
    log = bench.run("lock", loop_body(vdd, band, vi, levels, edges[0], enable_at, stop, closed=True,
                                      output="lock", nodeset=presets.nodeset, plates=presets.plates,
                                      vcp=settled.vcp, ref_edges=edges, max_step=bench.max_step))
    say(f"transistor run took {time.time() - started:.0f} s")
    table = finished_run(bench, "lock", log, stop, f"the transistor run at VI = {vi:.5f} V",
                         LOOP_SIGNALS + ["i(vdd)"])
    times = table["time"]
    ref_edges, div_edges, events = loop_edges(table, vdd)
    if len(ref_edges) != len(edges):
        raise BenchError(f"the transistor run shows {len(ref_edges)} REF edges, {len(edges)} driven")
    offsets, _ = pair_offsets(ref_edges, div_edges, REF_PERIOD)
    offsets = offsets * 1e12

    # Judge the ten cycles and the step's correction
    handoff = judge_handoff(offsets, settled.phase_error_ps, LOCK_CYCLES)
    quiet = int(not numpy.any(events[:LOCK_CYCLES + 1]))
    right = handoff.count_ok and correction_right(offsets, LOCK_CYCLES, handoff.phase_error_ps, CORRECTION_SPAN)
    locked = int(handoff.count_ok and handoff.steady and quiet and right)
    print(f"lock_count_ok = {handoff.count_ok}")
    print(f"lock_drift_ps = {handoff.drift_ps:.2f}")
    print(f"handoff_ps = {handoff.handoff_ps:.1f}")
    print(f"correction_ok = {int(right)}")
    print(f"events_in_window = {1 - quiet}")
    print(f"locked = {locked}")
    if locked:
        print(f"phase_error_ps = {handoff.phase_error_ps:.1f}")
    else:
        say("the transistor run did not hold lock: no phase error is printed")

    # Same step in the model, from the state at the step
    step_edge = ref_edges[LOCK_CYCLES]
    if model_folder:
        measured = offsets[LOCK_CYCLES:]
        vcp_step = quiet_level(times, table["v(xpll.vcp)"], step_edge)
        vp_step = quiet_level(times, table["v(xpll.vp)"], step_edge)
        modelled = model_step(model_folder, bench.corner, band, vcp_step, vp_step, measured[0] * 1e-12,
                              STEP_CYCLES + 2)
        print(f"model_phase_start_ps = {modelled[0]:.0f}")
        step = measured[0] - handoff.phase_error_ps if handoff.count_ok else measured[0]
        print(f"agreement_pct = {agreement(measured, modelled, step, STEP_CYCLES):.1f}")

    # Power over the cycles in lock
    power = -window_mean(times, table["i(vdd)"] * vdd, step_edge - LOCK_CYCLES * REF_PERIOD + 2e-9, step_edge - 1e-9)
    print(f"power_mw = {power * 1e3:.3f}")

    # DC-control events and the pump nodes over both runs
    print(f"dc_events = {settled.dc_events + int(numpy.sum(events))}")
    ranges = {}
    for node, key in (("vcp", "v(xpll.vcp)"), ("vp", "v(xpll.vp)")):
        low, high = extremes(table[key][times > edges[0]])
        ranges[node] = (min(low, settled.ranges[node][0]), max(high, settled.ranges[node][1]))
    report_pump_nodes(ranges)

    # Cost of both runs
    points, seconds = run_cost(log)
    settle_points, _ = run_cost(open(os.path.join(bench.folder, "settle.log")).read())
    print(f"settle_points = {settle_points}")
    print(f"loop_points = {points}")
    print(f"loop_cpu_s = {bench.cpu:.0f}")
    print(f"cost_ms_per_point = {seconds / points * 1e3:.3f}")


def two_run_form(bench, presets, quiet, divclk_at, tail, density, model_folder, presets_only=False):
    """The settling run on the behavioural ring, then the transistor run in lock and through a REF step.

    quiet and divclk_at are the ring's frequency and the first DIVCLK edge of the open loop with the PFD off, and
    tail the ring's move over the plate run's last PLATE_WINDOW."""
    band = presets.band

    # Settle the plates again near the Vi of lock where needed. The behavioural ring, the open-loop timing and
    # the transistor run all take these plates.
    shifted = round(presets.vi + (TARGET_HZ - quiet) / presets.ki, 4)
    plates, tail, again = plates_at_lock(bench, band, shifted, presets.bank, presets.plates, presets.plates_vi, tail)
    vi = shifted if again else presets.vi
    presets.plates = plates

    # Fit the behavioural ring with the PFD running, where its pull on the ring is the closed loop's. The
    # transistor run starts from the settled Vi, so no corrected preset is needed.
    running, _, vi = open_loop(bench, band, vi, presets.levels, "phase1", presets.nodeset, divclk_at=divclk_at,
                               plates=plates)
    say(f"open loop, PFD on, at VI = {vi:.4f} V: {running / 1e6:.2f} MHz")
    if not again:
        print(f"pfd_shift_pct = {(running / quiet - 1) * 100:.3f}")
    print(f"preset_error_pct = {(running / TARGET_HZ - 1) * 100:.3f}")
    if presets_only:
        return
    drift = tail / PLATE_WINDOW
    ki, top = fitted_ring(bench, band, vi, running, drift)
    settled = settling_run(bench, presets, vi, running, ki, top)
    if settled is None:
        return

    # The transistor ring's plates are those of the plate run's end, where the behavioural ring started, so Vi
    # takes back the drift that the behavioural ring ran up since
    vi_drift = drift_in_vi(running, drift, settled.stop, ki)
    print(f"vi_drift_mv = {vi_drift * 1e3:.2f}")
    transistor_run(bench, presets, settled, settled.vi + vi_drift, divclk_at, density, model_folder)

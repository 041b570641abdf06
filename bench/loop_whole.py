"""Whole transistor loop of the loop bench."""
import time

import numpy

from rcc.lock import agreement, extremes, judge_lock, settling_time
from rcc.loop_checks import finished_run, loop_edges, report_pump_nodes, run_cost, settled_run
from rcc.loop_deck import (FINISH_COMMANDS, LOOP_SIGNALS, REF_PERIOD, TARGET_HZ, VCP_BELOW_VH, loop_body,
                           loop_commands, wrdata_command)
from rcc.loop_model import model_step
from rcc.loop_open import preset_in_loop
from rcc.loop_sim import say
from rcc.waveform import window_mean

FIRST_CHECK = 100
CHECK_EVERY = 5
AGREEMENT_CYCLES = 80
POWER_WINDOW = 200e-9


def whole_loop(bench, presets, quiet, divclk_at, cycles, lead, model_folder, presets_only=False):
    """Every block as transistors from the presets with REF lead ahead of DIVCLK, until the settle rule holds.

    quiet and divclk_at are the ring's frequency and the first DIVCLK edge of the open loop with the PFD off."""
    vdd, band, levels = bench.vdd, presets.band, presets.levels

    # Vi preset corrected with the PFD running
    vi, preset_hz, divclk_start, shift = preset_in_loop(bench, band, presets.vi, presets.ki, levels,
                                                        presets.nodeset, presets.plates, quiet, divclk_at)
    print(f"vi_loop_preset_v = {vi:.4f}")
    print(f"pfd_shift_pct = {shift * 100:.3f}")
    print(f"preset_error_pct = {(preset_hz / TARGET_HZ - 1) * 100:.3f}")
    if presets_only:
        return
    ref_start = divclk_start - lead
    stop = ref_start + cycles * REF_PERIOD + 2e-9
    enable_at = min(ref_start, divclk_start) - 1e-9
    say(f"REF starts at {ref_start * 1e9:.2f} ns, run to {stop * 1e6:.2f} us")

    # Closed loop, halted every few cycles once it may have settled, and stopped at the first settled check
    checks = [ref_start + cycle * REF_PERIOD + REF_PERIOD / 2 + 0.5e-9
              for cycle in range(min(FIRST_CHECK, cycles), cycles, CHECK_EVERY)] + [stop]
    started = time.time()
    log, stop = bench.run_until("loop", loop_body(vdd, band, vi, levels, ref_start, enable_at, stop, closed=True,
                                                  nodeset=presets.nodeset, plates=presets.plates, control=False),
                                loop_commands("loop", stop, bench.max_step), checks,
                                FINISH_COMMANDS + [wrdata_command("loop")],
                                lambda name: settled_run(bench, name))
    say(f"closed loop took {time.time() - started:.0f} s and ran to {stop * 1e6:.3f} us")
    table = finished_run(bench, "loop", log, stop, f"the closed loop at VI = {vi:.4f} V", LOOP_SIGNALS + ["i(vdd)"])
    times = table["time"]

    # Edges, DC-control events and lock by the settle rule
    ref_edges, div_edges, events = loop_edges(table, vdd)
    result = judge_lock(ref_edges, div_edges, REF_PERIOD, events=events)
    print(f"locked = {result.locked}")
    if result.locked:
        print(f"phase_error_ps = {result.phase_error_ps:.1f}")
    else:
        say("not settled: no phase error is printed")
    print(f"phase_drift_ps = {result.drift_ps:.2f}")
    print(f"events_in_window = {0 if result.quiet else 1}")
    print(f"divclk_error_pct = {result.frequency_error_pct:.4f}")
    print(f"cycle_slips = {result.slips}")
    print(f"phase_start_ps = {result.offsets_ps[0]:.0f}")
    if result.locked:
        settle = settling_time(ref_edges, result.offsets_ps, result.phase_error_ps)
        print(f"settle_ns = {(settle - ref_start) * 1e9:.0f}")

    # Vi at the end against its open-loop preset
    last = times > ref_edges[-21]
    print(f"vi_creep_mv = {(float(numpy.mean(table['v(xpll.vi)'][last])) - vi) * 1e3:.2f}")

    # Same step in the model, from the same presets
    if model_folder:
        modelled = model_step(model_folder, bench.corner, band, levels["vh"] - VCP_BELOW_VH, levels["vpref"],
                              lead, cycles)
        measured = result.offsets_ps
        print(f"model_phase_start_ps = {modelled[0]:.0f}")
        print(f"agreement_pct = {agreement(measured, modelled, measured[0], AGREEMENT_CYCLES):.1f}")

    # Power over the last 200 ns
    power = -window_mean(times, table["i(vdd)"] * vdd, times[-1] - POWER_WINDOW, times[-1])
    print(f"power_mw = {power * 1e3:.3f}")

    # DC-control events and the pump nodes
    print(f"dc_events = {int(numpy.sum(events))}")
    report_pump_nodes({node: extremes(table[key][times > ref_start])
                       for node, key in (("vcp", "v(xpll.vcp)"), ("vp", "v(xpll.vp)"))})

    # Cost of the run
    points, seconds = run_cost(log)
    print(f"loop_points = {points}")
    print(f"loop_cpu_s = {bench.cpu:.0f}")
    print(f"cost_ms_per_point = {seconds / points * 1e3:.3f}")

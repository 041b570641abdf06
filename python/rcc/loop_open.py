"""Open-loop runs of the whole PLL from the loop bench's presets."""
import os

from .loop_deck import REF_PERIOD, TARGET_HZ, loop_body
from .loop_ring import OSC_SETTLE
from .loop_sim import BenchError, op_failed, say
from .waveform import crossings

PHASE_STOP = 75e-9
OPEN_REF_START = 5e-9
PFD_CYCLES = 3
# DIVCLK's edges in the open-loop runs count from here, after the dividers' start
DIVCLK_FROM = 30e-9

# With Vi, Vp and Vcp held by .ic, gmin and source stepping can fail on the dynamic nodes of the PFD and the
# DC control, and then either stop on a bad state or creep along in a transient operating point. The preset
# runs therefore start their Newton iterations from the plain operating point of the same netlist.
PRESET_NODES = {"xpll.vi", "xpll.vp", "xpll.vcp"}
OP_ATTEMPTS = 6
OP_NUDGE = 3e-4


def operating_point(bench, band, levels):
    """Plain operating point of the whole PLL with the loop open, as .nodeset lines for the preset runs."""
    bench.run("op", loop_body(bench.vdd, band, 0, levels, 0, 0, None, closed=False, output="op"))
    path = os.path.join(bench.folder, "op.txt")
    if not os.path.isfile(path):
        raise BenchError("the operating point printed no node voltages")
    guesses = []
    for line in open(path):
        name, _, value = line.partition(" = ")
        name = name.strip()
        if not value or "#" in name or name in PRESET_NODES:
            continue
        try:
            guesses.append(f"v({name})={float(value):.6g}")
        except ValueError as error:
            raise BenchError(f"unreadable operating point line: {line.strip()}") from error
    if not any(guess.startswith("v(xpll.") for guess in guesses):
        raise BenchError("the operating point printed no node of the PLL")
    lines = [" ".join(guesses[index:index + 8]) for index in range(0, len(guesses), 8)]
    return ".nodeset " + "\n+ ".join(lines)


def open_loop(bench, band, vi, levels, name, nodeset, divclk_at=None, plates=None, vcp=None):
    """Whole PLL from the presets with the loop open: the ring's frequency, the first DIVCLK edge and the Vi used.

    REF runs from OPEN_REF_START with LOOP_EN low, or, given divclk_at (the first DIVCLK edge of an earlier run),
    it is lined up with DIVCLK and the PFD runs with both pumps at code 0, so the ring is timed as in lock.
    Under the .ic presets the operating point of the ring and the PFD's dynamic nodes sometimes defeats gmin and
    source stepping at one Vi and not at another a fraction of a millivolt away. The run is then repeated at a
    nudged Vi, because ngspice's transient operating point would not hold the presets."""
    if divclk_at is None:
        ref_start, enable_at, stop, closed, measure_from = OPEN_REF_START, 0, PHASE_STOP, False, OSC_SETTLE
    else:
        ref_start = divclk_at
        enable_at = divclk_at - 1e-9
        stop = divclk_at + PFD_CYCLES * REF_PERIOD
        closed, measure_from = True, divclk_at
    for attempt in range(OP_ATTEMPTS):
        trial = round(vi + attempt * OP_NUDGE, 4)
        log = bench.run(name, loop_body(bench.vdd, band, trial, levels, ref_start, enable_at, stop, closed=closed,
                                        output=name, nodeset=nodeset, ref_running=True, pumps=False,
                                        plates=plates, vcp=vcp, max_step=bench.max_step))
        if not op_failed(log):
            break
        say(f"no operating point at VI = {trial:.4f} V in {name}, nudging VI")
    else:
        raise BenchError(f"no operating point in {name} after {OP_ATTEMPTS} values of VI from {vi:.4f} V")
    table = bench.table(name, ["v(divclk)", "v(xpll.ckv)"])
    hysteresis = 0.1 * bench.vdd
    ring = crossings(table["time"], table["v(xpll.ckv)"], bench.vdd / 2, hysteresis=hysteresis)
    ring = ring[ring > measure_from]
    edges = crossings(table["time"], table["v(divclk)"], bench.vdd / 2, hysteresis=hysteresis)
    edges = edges[edges > DIVCLK_FROM]
    if len(ring) < 5 or len(edges) < 2:
        raise BenchError(f"the open loop gave {len(ring)} ring and {len(edges)} DIVCLK edges")
    return (len(ring) - 1) / (ring[-1] - ring[0]), edges[0], trial


def preset_in_loop(bench, band, vi, ki, levels, nodeset, plates, quiet, divclk_at):
    """Correct the Vi preset on the whole PLL with the PFD running and the pumps off.

    quiet and divclk_at are the ring's frequency and the first DIVCLK edge of the open loop with the PFD off."""
    frequency, _, vi = open_loop(bench, band, vi, levels, "phase1", nodeset, divclk_at=divclk_at, plates=plates)
    corrected = round(vi + (TARGET_HZ - frequency) / ki, 4)
    say(f"open loop, PFD on, at VI = {vi:.4f} V: {frequency / 1e6:.2f} MHz, preset moved to {corrected:.4f} V")
    shift = frequency / quiet - 1
    frequency, divclk_start, corrected = open_loop(bench, band, corrected, levels, "phase", nodeset,
                                                   divclk_at=divclk_at, plates=plates)
    say(f"open loop, PFD on, at VI = {corrected:.4f} V: {frequency / 1e6:.2f} MHz")
    return corrected, frequency, divclk_start, shift

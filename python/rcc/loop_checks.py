"""Judging the loop bench's closed-loop runs."""
import numpy

from .lock import cycles_to_limit, event_flags, headroom, judge_lock
from .loop_deck import LOOP_SIGNALS, REF_PERIOD
from .loop_sim import BenchError, op_failed, parse_rusage, say
from .waveform import WaveformError, crossings

# Pump compliance, the OUT range where the up and down currents differ by at most 2% (pump block decks, schematic)
COMPLIANCE = {
    "vcp": (0.45, 1.30),
    "vp": (0.55, 1.25),
}

# Vcp's trend is fitted over this many of the run's last REF cycles
TREND_CYCLES = 20


def loop_edges(table, vdd):
    """REF and DIVCLK rising edges, and the DC-control event flag of each REF edge."""
    times = table["time"]
    ref_edges = crossings(times, table["v(ref)"], vdd / 2, hysteresis=0.1 * vdd)
    div_edges = crossings(times, table["v(divclk)"], vdd / 2, hysteresis=0.1 * vdd)
    events = event_flags(ref_edges, times, [table["v(cmp_hi)"], table["v(cmp_lo)"]], vdd / 2, REF_PERIOD / 2)
    return ref_edges, div_edges, events


def settled_run(bench, name, drift_limit=10e-12):
    """True when the run so far has settled by the settle rule; too few cycles yet is not settled."""
    table = bench.table(name, ["v(ref)", "v(divclk)", "v(cmp_hi)", "v(cmp_lo)"])
    ref_edges, div_edges, events = loop_edges(table, bench.vdd)
    try:
        result = judge_lock(ref_edges, div_edges, REF_PERIOD, events=events, drift_limit=drift_limit)
    except WaveformError:
        return False
    say(f"check at {table['time'][-1] * 1e6:.3f} us: drift {result.drift_ps:.1f} ps, "
        f"{'settled' if result.locked else 'not settled'}")
    return bool(result.locked)


def quiet_level(times, values, before):
    """A node's level 1 ns before a REF edge, where the pumps are idle."""
    return float(numpy.interp(before - 1e-9, times, values))


def cycles_clear(bench, name, levels):
    """REF cycles until Vcp's trend over the run's last cycles reaches VL or VH."""
    table = bench.table(name, ["v(ref)", "v(xpll.vcp)"])
    times = table["time"]
    ref_edges = crossings(times, table["v(ref)"], bench.vdd / 2, hysteresis=0.1 * bench.vdd)
    samples = [quiet_level(times, table["v(xpll.vcp)"], edge) for edge in ref_edges[-TREND_CYCLES:]]
    left = cycles_to_limit(samples, levels["vl"], levels["vh"])
    say(f"VCP at {samples[-1]:.4f} V, {left:.0f} cycles from VL or VH on its trend")
    return left


def finished_run(bench, name, log, stop, what, signals=LOOP_SIGNALS):
    """The table of a closed-loop run that found its operating point and reached stop."""
    if op_failed(log):
        raise BenchError(f"no operating point for {what}")
    table = bench.table(name, signals)
    if table["time"][-1] < stop * 0.999:
        raise BenchError(f"{what} ended at {table['time'][-1]:.3e} s, before {stop:.3e} s")
    return table


def report_pump_nodes(ranges):
    """Print each pump node's extremes and its headroom to the pump's compliance; ranges maps vcp and vp to
    (low, high)."""
    for node in ("vcp", "vp"):
        low, high = ranges[node]
        floor, ceiling = COMPLIANCE[node]
        print(f"{node}_min_v = {low:.4f}")
        print(f"{node}_max_v = {high:.4f}")
        print(f"{node}_headroom_mv = {headroom(low, high, floor, ceiling) * 1e3:.1f}")


def run_cost(log):
    """Time points and analysis time of a run's log; a log without them fails."""
    points, seconds = parse_rusage(log)
    if points is None or seconds is None:
        raise BenchError("ngspice printed no transient time points or time")
    return points, seconds

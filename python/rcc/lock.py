"""Lock, phase error and activity of the closed loop, from its edges."""
from dataclasses import dataclass

import numpy as np

from .waveform import WaveformError


@dataclass
class LockResult:
    locked: int
    phase_error_ps: float
    drift_ps: float
    frequency_error_pct: float
    slips: int
    quiet: int
    offsets_ps: np.ndarray
    ref_times: np.ndarray


def pair_offsets(ref_edges, div_edges, period):
    """DIVCLK-minus-REF offset for each REF edge, and the number of cycle slips.

    Each REF edge owns the window of half a period either side. A window without
    exactly one DIVCLK edge is a slip, and its offset is NaN.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    offsets = np.full(len(ref_edges), np.nan)
    slips = 0
    for index, ref in enumerate(ref_edges):
        near = div_edges[(div_edges >= ref - period / 2) & (div_edges < ref + period / 2)]
        if len(near) == 1:
            offsets[index] = near[0] - ref
        else:
            slips += 1
    return offsets, slips


def judge_lock(ref_edges, div_edges, period, events=None, cycles=40, half=20, frequency_tolerance=1e-3,
               drift_limit=10e-12):
    """Lock over the last cycles REF periods, by the settle rule.

    Locked means: DIVCLK's mean frequency over that window is within frequency_tolerance
    of 1/period, no REF period in it slips, the mean offset of the last half cycles
    differs from that of the half before by under drift_limit, and no DC-control event
    fell in the window. events holds one flag for each REF edge (True where an event
    followed that edge); None means that the run has no DC control. The phase error
    is the mean offset of the last half cycles, positive when DIVCLK lags REF.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if cycles < 2 * half:
        raise ValueError("the window must hold two halves")
    if len(ref_edges) < cycles + 1:
        raise WaveformError(f"only {len(ref_edges)} REF edges, {cycles + 1} needed to judge lock")
    if events is None:
        events = np.zeros(len(ref_edges), dtype=bool)
    events = np.asarray(events, dtype=bool)
    if events.shape != ref_edges.shape:
        raise ValueError(f"{events.size} event flags for {ref_edges.size} REF edges")
    window = ref_edges[-(cycles + 1):]
    start, stop = window[0] - period / 2, window[-1] + period / 2
    inside = div_edges[(div_edges >= start) & (div_edges < stop)]
    if len(inside) < 2:
        raise WaveformError("DIVCLK has under two edges in the lock window")
    frequency = (len(inside) - 1) / (inside[-1] - inside[0])
    frequency_error = frequency * period - 1.0
    offsets, slips = pair_offsets(window[1:], div_edges, period)
    last = offsets[-half:]
    before = offsets[-2 * half:-half]
    if slips:
        phase_error = float(np.nanmean(last)) if np.any(np.isfinite(last)) else float("nan")
        drift = float("nan")
    else:
        phase_error = float(np.mean(last))
        drift = float(np.mean(last) - np.mean(before))
    quiet = int(not np.any(events[-(cycles + 1):]))
    locked = int(slips == 0 and abs(frequency_error) < frequency_tolerance and abs(drift) < drift_limit
                 and quiet)
    all_offsets, _ = pair_offsets(ref_edges, div_edges, period)
    return LockResult(locked, phase_error * 1e12, drift * 1e12, frequency_error * 100, slips, quiet,
                      all_offsets * 1e12, ref_edges)


def settling_time(ref_edges, offsets_ps, final_ps, band_ps=50.0):
    """Time of the first REF edge after which every offset stays within band_ps of final_ps."""
    offsets_ps = np.asarray(offsets_ps, dtype=float)
    outside = ~(np.abs(offsets_ps - final_ps) <= band_ps)
    if not np.any(outside):
        return float(ref_edges[0])
    last = int(np.nonzero(outside)[0][-1])
    if last + 1 >= len(ref_edges):
        raise WaveformError("the offset never settles inside the band")
    return float(ref_edges[last + 1])


def event_flags(ref_edges, time, flags, level, delay):
    """For each REF edge, whether any flag is high delay after it (False past the end of the run)."""
    time = np.asarray(time, dtype=float)
    marks = np.zeros(len(ref_edges), dtype=bool)
    for index, ref in enumerate(ref_edges):
        sample = ref + delay
        if sample > time[-1]:
            break
        marks[index] = any(np.interp(sample, time, flag) > level for flag in flags)
    return marks


def count_events(ref_edges, time, flags, level, delay):
    """Reference periods in which any flag is high, sampled delay after each REF edge."""
    return int(np.sum(event_flags(ref_edges, time, flags, level, delay)))


def extremes(values):
    """Lowest and highest value of a signal."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise WaveformError("no finite samples to take extremes of")
    return float(values.min()), float(values.max())


def headroom(low, high, floor, ceiling):
    """Smaller of the two margins of a signal's range inside [floor, ceiling]; negative outside."""
    if not floor < ceiling:
        raise ValueError("the compliance range is empty")
    return min(low - floor, ceiling - high)


def agreement(measured_ps, modelled_ps, step_ps, cycles=80):
    """Largest cycle-by-cycle difference of two offset records after a phase step, in percent of the step.

    Both records start at the step's first REF edge and hold one offset a REF cycle. The first cycles
    records are compared, so each must hold at least that many.
    """
    measured = np.asarray(measured_ps, dtype=float)
    modelled = np.asarray(modelled_ps, dtype=float)
    if not step_ps or not np.isfinite(step_ps):
        raise ValueError("the step must be a finite, non-zero offset")
    for name, record in (("transistor", measured), ("model", modelled)):
        if len(record) < cycles:
            raise WaveformError(f"the {name} record holds {len(record)} cycles, {cycles} needed")
        if not np.all(np.isfinite(record[:cycles])):
            raise WaveformError(f"the {name} record has a missing offset (a slip) in its first {cycles} cycles")
    difference = np.abs(measured[:cycles] - modelled[:cycles])
    return float(difference.max() / abs(step_ps) * 100)


@dataclass
class HandoffResult:
    count_ok: int
    steady: int
    drift_ps: float
    phase_error_ps: float
    handoff_ps: float


def judge_handoff(offsets_ps, settled_ps, cycles=10, drift_limit_ps=10.0):
    """The first cycles offsets of a transistor run started in lock from a settling run.

    The count is right when every one of those REF periods holds exactly one DIVCLK edge (no NaN offset).
    The drift is the mean of the second half less that of the first; the run is steady when it stays
    under the settle rule's limit. handoff_ps is how far the run's mean offset lies from the settling
    run's phase error.
    """
    offsets = np.asarray(offsets_ps, dtype=float)
    if cycles < 2 or cycles % 2:
        raise ValueError("the cycles in lock must be an even number, two or more")
    if len(offsets) < cycles:
        raise WaveformError(f"the transistor run holds {len(offsets)} REF cycles, {cycles} needed in lock")
    if not np.isfinite(settled_ps):
        raise ValueError("the settling run's phase error must be finite")
    first = offsets[:cycles]
    if not np.all(np.isfinite(first)):
        return HandoffResult(0, 0, float("nan"), float("nan"), float("nan"))
    half = cycles // 2
    drift = float(np.mean(first[half:]) - np.mean(first[:half]))
    mean = float(np.mean(first))
    return HandoffResult(1, int(abs(drift) < drift_limit_ps), drift, mean, mean - settled_ps)


def correction_right(offsets_ps, step_index, settled_ps, span=10):
    """True when a phase step is corrected with the right sign.

    The offset at step_index must have moved away from settled_ps, and span cycles later it must lie
    closer to settled_ps, on the same side, than it did at the step.
    """
    offsets = np.asarray(offsets_ps, dtype=float)
    if step_index + span >= len(offsets):
        raise WaveformError(f"the run ends {len(offsets) - step_index} cycles after the step, {span + 1} needed")
    at_step = offsets[step_index] - settled_ps
    later = offsets[step_index + span] - settled_ps
    if not (np.isfinite(at_step) and np.isfinite(later)):
        return False
    return bool(abs(later) < abs(at_step) and later * at_step >= 0)


def stepped_edges(first, period, cycles, step_at, step):
    """Rising REF edges: cycles of them from first, every one from index step_at on moved by step."""
    if not 0 <= step_at <= cycles:
        raise ValueError("the step must fall inside the run")
    edges = first + period * np.arange(cycles)
    edges[step_at:] += step
    return edges


def cycles_to_limit(levels, low, high):
    """REF cycles until a node sampled once a cycle reaches low or high, on a straight line fitted to the samples.

    Infinite when the line moves less than a nanovolt a cycle; zero when the last sample already lies outside
    [low, high].
    """
    levels = np.asarray(levels, dtype=float)
    if not low < high:
        raise ValueError("the range is empty")
    if len(levels) < 2 or not np.all(np.isfinite(levels)):
        raise WaveformError("at least two finite samples are needed for a trend")
    slope, intercept = np.polyfit(np.arange(len(levels)), levels, 1)
    now = intercept + slope * (len(levels) - 1)
    if now <= low or now >= high:
        return 0.0
    if abs(slope) < 1e-9:
        return float("inf")
    if slope < 0:
        return float((now - low) / -slope)
    return float((high - now) / slope)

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


def judge_lock(ref_edges, div_edges, period, cycles=40, half=20, frequency_tolerance=1e-3,
               drift_limit=50e-12):
    """Lock over the last cycles REF periods.

    Locked means: DIVCLK's mean frequency over that window is within frequency_tolerance
    of 1/period, no REF period in it slips, and the mean offset of the last half cycles
    differs from that of the half before by under drift_limit. The phase error is the
    mean offset of the last half cycles, positive when DIVCLK lags REF.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if cycles < 2 * half:
        raise ValueError("the window must hold two halves")
    if len(ref_edges) < cycles + 1:
        raise WaveformError(f"only {len(ref_edges)} REF edges, {cycles + 1} needed to judge lock")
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
    locked = int(slips == 0 and abs(frequency_error) < frequency_tolerance and abs(drift) < drift_limit)
    all_offsets, _ = pair_offsets(ref_edges, div_edges, period)
    return LockResult(locked, phase_error * 1e12, drift * 1e12, frequency_error * 100, slips,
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


def count_events(ref_edges, time, flags, level, delay):
    """Reference periods in which any flag is high, sampled delay after each REF edge."""
    count = 0
    time = np.asarray(time, dtype=float)
    for ref in ref_edges:
        sample = ref + delay
        if sample > time[-1]:
            break
        if any(np.interp(sample, time, flag) > level for flag in flags):
            count += 1
    return count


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

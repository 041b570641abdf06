"""Waveform tables written by ngspice and the edges in them."""
import math

import numpy as np


class WaveformError(Exception):
    """A table or a signal that can't be measured."""


def read_table(path, names):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by the requested names (lower case), plus "time".
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = handle.read()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if not header:
        raise WaveformError(f"{path} is empty")
    columns = [name.lower() for name in header]
    wanted = ["time"] + [name.lower() for name in names]
    missing = [name for name in wanted if name not in columns]
    if missing:
        raise WaveformError(f"{path} lacks {', '.join(missing)} (has {', '.join(columns)})")
    try:
        data = np.array(rows.split(), dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path} holds a value that is not a number: {error}") from error
    if data.size == 0 or data.size % len(columns):
        raise WaveformError(f"{path} has {data.size} values, not a whole number of {len(columns)}-column rows")
    data = data.reshape(-1, len(columns))
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path} holds a value that is not finite")
    time = data[:, columns.index("time")]
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time is not increasing")
    return {name: data[:, columns.index(name)] for name in wanted}


def crossings(time, value, level, rising=True, hysteresis=0.0):
    """Times at which value crosses level, interpolated between samples.

    A new crossing counts only after the signal has been back beyond level by hysteresis,
    so ringing on a slow edge gives one edge.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value differ in length or have under two samples")
    sign = 1.0 if rising else -1.0
    signal = sign * (value - level)
    armed = signal[0] < -hysteresis
    edges = []
    for index in range(1, len(signal)):
        if not armed:
            if signal[index] < -hysteresis:
                armed = True
            continue
        if signal[index - 1] < 0 <= signal[index]:
            step = signal[index] - signal[index - 1]
            fraction = -signal[index - 1] / step if step else 0.0
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            armed = False
    return np.array(edges)


def window_mean(time, value, start, stop):
    """Time average of value over [start, stop], by the trapezoidal rule."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not stop > start or start < time[0] or stop > time[-1]:
        raise WaveformError(f"window {start:g} to {stop:g} s is not inside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    mean = np.trapezoid(samples, grid) / (stop - start)
    if not math.isfinite(mean):
        raise WaveformError("window mean is not finite")
    return float(mean)


def edge_shape(time, value, low, high, rising=True, start=0.0, before=300e-12, after=300e-12, step=5e-12):
    """The mean shape of a signal's edges from low to high rail (or back), about their mid-rail crossings.

    Returns (offsets, levels): offsets in seconds from the crossing on a grid of step, and the signal's mean level
    there over every edge after start. The levels are made monotonic, and the window must hold the whole edge: its
    ends lie within 5% of the swing of the rails, or WaveformError is raised.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    swing = high - low
    if not swing > 0:
        raise WaveformError(f"the rails {low:g} and {high:g} V give no swing")
    edges = crossings(time, value, (low + high) / 2, rising=rising, hysteresis=0.1 * swing)
    edges = edges[(edges - before >= max(start, time[0])) & (edges + after <= time[-1])]
    if len(edges) < 2:
        raise WaveformError(f"{len(edges)} whole {'rising' if rising else 'falling'} edges after {start:g} s, "
                            "not at least two")
    offsets = np.arange(-before, after + step / 2, step)
    levels = np.mean([np.interp(edge + offsets, time, value) for edge in edges], axis=0)
    levels = np.maximum.accumulate(levels) if rising else np.minimum.accumulate(levels)
    first, last = (low, high) if rising else (high, low)
    if abs(levels[0] - first) > 0.05 * swing or abs(levels[-1] - last) > 0.05 * swing:
        raise WaveformError(f"the edge runs from {levels[0]:.3f} to {levels[-1]:.3f} V in the window, "
                            f"not from rail to rail ({first:g} to {last:g} V)")
    return offsets, levels

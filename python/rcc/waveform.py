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

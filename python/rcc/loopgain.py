"""Loop gain, bandwidth and phase margin of the dual-path loop."""
import math
from dataclasses import dataclass, fields

import control
import numpy as np
from scipy.optimize import brentq

GRID_START_HZ = 1e3
GRID_STOP_HZ = 1e10
GRID_POINTS = 6001


class LoopGainError(Exception):
    """A loop that can't be evaluated."""


@dataclass
class Loop:
    """One loop state, with the oscillator gains in Hz/V and everything else in SI units."""
    kp_hz_per_v: float
    ki_hz_per_v: float
    ip_a: float
    ii_a: float
    r_ohm: float
    cp_f: float
    c1_f: float
    cb_f: float
    c2_f: float
    n: int
    ref_period_s: float


@dataclass
class Figures:
    crossover_hz: float
    zero_hz: float
    bandwidth_hz: float
    margin_deg: float


def effective_capacitance(c1, cb, c2):
    return c1 * c2 / cb + c1 + c2


def check(loop):
    """Reject a loop with a missing, non-finite or out-of-range value."""
    if not isinstance(loop, Loop):
        raise LoopGainError(f"not a Loop: {loop!r}")
    for field in fields(Loop):
        value = getattr(loop, field.name)
        if value is None:
            raise LoopGainError(f"{field.name} is missing")
        try:
            value = float(value)
        except (TypeError, ValueError) as error:
            raise LoopGainError(f"{field.name} is not a number: {value!r}") from error
        if not math.isfinite(value):
            raise LoopGainError(f"{field.name} is not finite: {value}")
        floor_ok = value >= 0 if field.name in ("cp_f", "ref_period_s") else value > 0
        if not floor_ok:
            raise LoopGainError(f"{field.name} is out of range: {value}")


def rational_part(loop):
    """Open-loop gain without the sampling delay, as a python-control transfer function.

    L(s) = [Kp Ip R / (1 + s R Cp) + Ki Ii / (s Ceff)] / (s N), with K in Hz/V. The PFD's 1/(2 pi)
    cancels the 2 pi that turns the oscillator's Hz into rad/s.
    """
    check(loop)
    ceff = effective_capacitance(loop.c1_f, loop.cb_f, loop.c2_f)
    proportional = loop.kp_hz_per_v * loop.ip_a * loop.r_ohm / loop.n
    integral = loop.ki_hz_per_v * loop.ii_a / (ceff * loop.n)
    tau = loop.r_ohm * loop.cp_f
    numerator = [proportional + integral * tau, integral]
    denominator = [tau, 1.0, 0.0, 0.0] if tau > 0 else [1.0, 0.0, 0.0]
    return control.tf(numerator, denominator)


def open_loop(loop, frequencies_hz, delay="exact", pade_order=4):
    """Open-loop gain on a frequency grid, with the Tref/2 sampling delay exact, as a Pade fit, or left out."""
    frequencies_hz = np.asarray(frequencies_hz, dtype=float)
    if frequencies_hz.size == 0 or not np.all(np.isfinite(frequencies_hz)) or np.any(frequencies_hz <= 0):
        raise LoopGainError("the frequency grid must hold positive finite values")
    system = rational_part(loop)
    half_period = loop.ref_period_s / 2
    if delay == "pade" and half_period > 0:
        system = system * control.tf(*control.pade(half_period, pade_order))
    omega = 2 * np.pi * frequencies_hz
    gain = np.atleast_1d(np.asarray(system(1j * omega), dtype=complex))
    if delay == "exact":
        gain = gain * np.exp(-1j * omega * half_period)
    elif delay not in ("pade", "none"):
        raise LoopGainError(f"unknown delay form {delay!r}")
    return gain


def _downward_crossing(frequencies, magnitude, level, evaluate):
    """First frequency at which magnitude falls through level, refined between grid points."""
    above = magnitude >= level
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if falls.size == 0:
        raise LoopGainError(f"the gain never falls through {level:.3f} between "
                            f"{frequencies[0]:.3g} and {frequencies[-1]:.3g} Hz")
    index = falls[0]
    low, high = math.log(frequencies[index]), math.log(frequencies[index + 1])
    return math.exp(brentq(lambda x: evaluate(math.exp(x)) - level, low, high, xtol=1e-12))


def measure(loop, delay="exact"):
    """Crossover, zero, closed-loop -3 dB bandwidth and phase margin of one loop."""
    check(loop)
    frequencies = np.logspace(math.log10(GRID_START_HZ), math.log10(GRID_STOP_HZ), GRID_POINTS)
    gain = open_loop(loop, frequencies, delay)
    if not np.all(np.isfinite(gain)):
        raise LoopGainError("the open-loop gain is not finite on the grid")

    # Open-loop crossover and the phase there
    magnitude = np.abs(gain)
    if magnitude[0] < 1:
        raise LoopGainError("the open-loop gain is under 1 at the bottom of the grid")
    crossover = _downward_crossing(frequencies, magnitude, 1.0,
                                   lambda f: abs(open_loop(loop, [f], delay)[0]))
    phase = np.unwrap(np.angle(gain))
    if phase[0] > 0:
        phase -= 2 * np.pi
    at_crossover = np.angle(open_loop(loop, [crossover], delay)[0])
    nearest = np.interp(math.log(crossover), np.log(frequencies), phase)
    at_crossover += 2 * np.pi * round((nearest - at_crossover) / (2 * np.pi))
    margin = 180 + math.degrees(at_crossover)

    # Closed-loop bandwidth, the first fall through -3 dB
    closed = np.abs(gain / (1 + gain))

    def closed_at(f):
        value = open_loop(loop, [f], delay)[0]
        return abs(value / (1 + value))

    bandwidth = _downward_crossing(frequencies, closed, 1 / math.sqrt(2), closed_at)

    ceff = effective_capacitance(loop.c1_f, loop.cb_f, loop.c2_f)
    zero = loop.ki_hz_per_v * loop.ii_a / (2 * np.pi * ceff * loop.kp_hz_per_v * loop.ip_a * loop.r_ohm)
    return Figures(crossover_hz=crossover, zero_hz=float(zero), bandwidth_hz=bandwidth, margin_deg=margin)


def worst(figures):
    """Least and greatest bandwidth and least margin over a dict of Figures, each with its key."""
    if not figures:
        raise LoopGainError("no loop to judge")
    for key, value in figures.items():
        if not isinstance(value, Figures):
            raise LoopGainError(f"{key}: not a Figures: {value!r}")
        for number in (value.bandwidth_hz, value.margin_deg):
            if not math.isfinite(number):
                raise LoopGainError(f"{key}: a figure is not finite")
    low = min(figures, key=lambda key: figures[key].bandwidth_hz)
    high = max(figures, key=lambda key: figures[key].bandwidth_hz)
    margin = min(figures, key=lambda key: figures[key].margin_deg)
    return {
        "bw_min": (figures[low].bandwidth_hz, low),
        "bw_max": (figures[high].bandwidth_hz, high),
        "pm_min": (figures[margin].margin_deg, margin),
    }

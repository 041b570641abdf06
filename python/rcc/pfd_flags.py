"""PFD lock flag thresholds."""
from dataclasses import dataclass

import numpy as np

from .waveform import WaveformError, crossings, read_table

SIGNALS = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(ldnear)", "v(ldfar)", "v(vpfd)"]
FLAGS = {"near": "v(ldnear)", "far": "v(ldfar)"}

REF_START = 5e-9
REF_PERIOD = 20e-9
REF_HIGH = 10e-9
FIRST_EDGE = 3
DISABLED_AT = 25e-9
FIRST_READ_AT = 65e-9

# Flags are read at the next rising edge of REF and must hold from 3 ns after
# the fall of REF until 0.3 ns before the next one. The hold starts late
# because a flag at its threshold can take about 2 ns to settle.
HOLD_SAMPLES = (13e-9, 19e-9, 21e-9, 29.7e-9)

# The stimulus sets the offset of walk edge k to start - (k + 3) * step. A
# measured offset further than half the smallest step from that means the
# table is another walk's or an edge was paired with the wrong REF period.
OFFSET_TOLERANCE = 20e-12

# UP must rise within this time of REF, and DN of DIVCLK.
START_DELAY = 1e-9


@dataclass(frozen=True)
class Walk:
    start: float
    step: float
    count: int

    def planned_offset(self, index):
        return self.start - (FIRST_EDGE + index) * self.step

    def stop(self):
        return 65e-9 + REF_PERIOD * (self.count + 1) + 1e-9


# walks of bench/blocks/pfd_flags.sp: near thresholds, far with REF leading, far with DIVCLK leading
WALKS = (Walk(1.3e-9, 40e-12, 66), Walk(5.2e-9, 60e-12, 41), Walk(-2.4e-9, 60e-12, 48))


@dataclass
class Edge:
    offset: float
    width: float
    near: bool
    far: bool
    unlatched: int
    delay: float


@dataclass
class WalkResult:
    edges: list
    near_disabled: bool
    far_disabled: bool
    near_first: bool
    far_first: bool


class Signal:
    """One column of a walk table with its crossings found once."""

    def __init__(self, name, time, value, level):
        self.name = name
        self.time = time
        self.value = value
        self.rises = crossings(time, value, level, rising=True)
        self.falls = crossings(time, value, level, rising=False)
        self.both = np.sort(np.concatenate((self.rises, self.falls)))

    def first(self, after, edges, what):
        later = edges[edges > after]
        if not later.size:
            raise WaveformError(f"{self.name} has no {what} after {after * 1e9:.3f} ns")
        return float(later[0])

    def rise_after(self, after):
        return self.first(after, self.rises, "rising edge")

    def fall_after(self, after):
        return self.first(after, self.falls, "falling edge")

    def cross_after(self, after):
        return self.first(after, self.both, "crossing")

    def at(self, moment):
        if not self.time[0] <= moment <= self.time[-1]:
            raise WaveformError(f"{self.name} has no sample at {moment * 1e9:.3f} ns")
        return float(np.interp(moment, self.time, self.value))


def supply_half(table):
    """Mid-supply level from the supply column."""
    supply = float(np.mean(table["v(vpfd)"]))
    if not 1.0 < supply < 2.5:
        raise WaveformError(f"the supply reads {supply:.3f} V")
    return supply / 2


def measure_walk(table, walk):
    """Offset, pulse width and flag readings of every edge of one walk."""
    time = table["time"]
    needed = REF_START + REF_PERIOD * (FIRST_EDGE + walk.count - 1) + HOLD_SAMPLES[-1]
    if time[-1] < needed:
        raise WaveformError(f"the run ends at {time[-1] * 1e9:.3f} ns, the walk needs {needed * 1e9:.3f} ns")
    half = supply_half(table)
    signal = {name: Signal(name, time, table[name], half) for name in SIGNALS if name != "v(vpfd)"}
    ref, fb, up, dn = (signal[name] for name in ("v(ref)", "v(fb)", "v(up)", "v(dn)"))
    near, far = signal[FLAGS["near"]], signal[FLAGS["far"]]

    edges = []
    for index in range(walk.count):
        tref = REF_START + REF_PERIOD * (FIRST_EDGE + index)

        # measure the pulses at mid-supply
        ref_rise = ref.rise_after(tref - 8e-9)
        fb_rise = fb.rise_after(tref - 8e-9)
        up_rise = up.rise_after(ref_rise - 1e-9)
        dn_rise = dn.rise_after(fb_rise - 1e-9)
        for pulse, clock, rise, start in ((up, "REF", up_rise, ref_rise), (dn, "DIVCLK", dn_rise, fb_rise)):
            if not 0 <= rise - start < START_DELAY:
                raise WaveformError(f"{pulse.name} rises {(rise - start) * 1e9:.3f} ns after {clock} "
                                    f"at edge {index}")
        width = max(up.fall_after(up_rise) - up_rise, dn.fall_after(dn_rise) - dn_rise)
        offset = fb_rise - ref_rise
        planned = walk.planned_offset(index)
        if abs(offset - planned) > OFFSET_TOLERANCE:
            raise WaveformError(f"edge {index} has an offset of {offset * 1e9:.3f} ns, "
                                f"the walk sets {planned * 1e9:.3f} ns")

        # read the flags at the next rising edge of REF
        read = tref + REF_PERIOD
        near_high = near.at(read) > half
        far_high = far.at(read) > half

        # check that both flags hold over the period
        unlatched = 0
        for flag in (near, far):
            levels = [flag.at(tref + moment) > half for moment in HOLD_SAMPLES]
            unlatched += int(any(levels) and not all(levels))

        # time a flag that changes from the fall of REF
        delays = []
        if edges:
            fall = tref + REF_HIGH
            ref_fall = ref.fall_after(fall)
            for flag, now, before in ((near, near_high, edges[-1].near), (far, far_high, edges[-1].far)):
                if now != before:
                    delays.append(flag.cross_after(fall) - ref_fall)
        delay = max(delays) if delays else float("nan")

        edges.append(Edge(offset, width, near_high, far_high, unlatched, delay))

    return WalkResult(edges, near.at(DISABLED_AT) > half, far.at(DISABLED_AT) > half,
                      near.at(FIRST_READ_AT) > half, far.at(FIRST_READ_AT) > half)


def read_walk(path, walk):
    return measure_walk(read_table(path, SIGNALS), walk)


def changes(results, flag):
    """Changes of one flag inside each walk, as (offset, threshold, high on the narrower side)."""
    found = []
    for result in results:
        for before, after in zip(result.edges, result.edges[1:]):
            if getattr(before, flag) != getattr(after, flag):
                narrower = before if before.width < after.width else after
                found.append((after.offset, (before.width + after.width) / 2, getattr(narrower, flag)))
    return found


def thresholds(results, flag):
    """Threshold of one flag with REF leading and with DIVCLK leading.

    A threshold is the mean width of the two edges around the change. Each
    side must change exactly once, and in the flag's own sense: LD_NEAR is high
    on the narrower side and LD_FAR on the wider one.
    """
    found = changes(results, flag)
    problems = []
    sides = {}
    for side, lead in (("up", "REF"), ("dn", "DIVCLK")):
        own = [change for change in found if (change[0] > 0) == (side == "up")]
        if len(own) != 1:
            problems.append(f"LD_{flag.upper()} changes {len(own)} times with {lead} leading, once expected")
            sides[side] = None
            continue
        _, threshold, narrow_high = own[0]
        if narrow_high != (flag == "near"):
            problems.append(f"LD_{flag.upper()} is high on the {'wider' if flag == 'near' else 'narrower'} side "
                            f"of its change with {lead} leading")
        sides[side] = threshold
    return sides["up"], sides["dn"], len(found), problems


def figures(results):
    """Figures of the flag deck, and the reasons that make the run fail."""
    if len(results) != len(WALKS):
        raise ValueError(f"{len(results)} walks measured, {len(WALKS)} expected")
    values = {}
    problems = []
    counts = {}
    for flag in FLAGS:
        up, down, count, found = thresholds(results, flag)
        values[f"{flag}_threshold_up_ns"] = None if up is None else up * 1e9
        values[f"{flag}_threshold_dn_ns"] = None if down is None else down * 1e9
        counts[f"{flag}_changes"] = count
        problems += found
    values.update(counts)
    edges = [edge for result in results for edge in result.edges]
    values["unlatched_reads"] = sum(edge.unlatched for edge in edges)
    delays = [edge.delay for edge in edges if np.isfinite(edge.delay)]
    values["flag_delay_ps"] = max(delays) * 1e12 if delays else 0.0
    values["near_while_disabled"] = sum(result.near_disabled for result in results)
    values["far_while_disabled"] = sum(result.far_disabled for result in results)
    values["near_first_edge_after_enable"] = sum(result.near_first for result in results)
    values["far_first_edge_after_enable"] = sum(result.far_first for result in results)
    return values, problems

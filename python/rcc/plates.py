"""Floating bottom plates of the band bank."""
import json
import os
import re

import numpy

from .loop_deck import BUFFER_INPUT_F, VCO_AT_VPREF, ring_sources
from .loop_ring import OSC_SETTLE
from .loop_sim import BenchError, say
from .waveform import crossings, window_mean

PLATE_STOP = 1.5e-6
PLATE_WINDOW = 100e-9
# The ring's move over the plate run's last PLATE_WINDOW (its tail) is read from the trend of every edge over the
# last TAIL_SPAN
TAIL_SPAN = 200e-9
TAIL_EDGES = 20
# The plates start from the committed levels of an earlier run of this bench at the corner where these exist for the
# band chosen, and a short run checks that the ring no longer moves. A run that still moves goes on for PLATE_STOP.
PLATE_CHECK_STOP = 400e-9
PLATE_PRESET_DRIFT = 2e-4
# The two-run form settles the plates again where the Vi of lock lies more than PLATE_VI_SHIFT from the first plate
# run's, or where the ring still moved by more than PLATE_TAIL over that run's last 100 ns (0.014% at slow and
# 0.001% at fast in the sign-off rehearsal)
PLATE_VI_SHIFT = 0.01
PLATE_TAIL = 5e-5

# the six ring nodes; other MIM capacitors of the oscillator (its start-up kick) are not bank plates
RING_NODE = re.compile(r"ring[1-3][pn]")


def bank_plates(path):
    """Bottom plates of the band bank, the second node of every MIM capacitor on a ring node of rcc_vco."""
    try:
        text = open(path).read()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    plates, inside = {}, False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "rcc_vco"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and len(words) > 3 and words[0][0] in "xX" and "cap_mim" in words[3] \
                and RING_NODE.fullmatch(words[1].lower()):
            plates[words[2].lower()] = words[1].lower()
    if not plates:
        raise BenchError(f"no bank capacitor of rcc_vco in {path}")
    return plates


def settle_plates(bench, band, vi, plates, start=None, name="plates", stop=PLATE_STOP):
    """Run the ring until the bank's floating plates settle, and return their levels and the ring's drift.

    The plates of the capacitors that are switched off float, and the ring's swing pumps them through the off
    switches' junctions for a microsecond and more after start, which speeds the ring up by a few tenths of a
    percent. Every whole-PLL run then starts with the plates at these levels. plates maps each plate to its ring
    node, and start holds the plates' levels from an earlier run, to go on from.

    A level is the one to set at the operating point, where the ring stands still: the ring node's level there plus
    the capacitor's mean voltage at the end of the run. The plate's own mean would leave it about 0.15 V high once
    the ring swings, because the node's mean in oscillation lies above its operating point."""
    vdd = bench.vdd
    nodes = sorted(set(plates.values()))
    probes = " ".join(f"v(xvco.{node})" for node in list(plates) + nodes)
    ic = ".ic " + " ".join(f"v(xvco.{plate})={start[plate]:.5f}" for plate in plates) if start else ""
    body = f"""
{ring_sources(vdd, band, vi)}
{VCO_AT_VPREF}
cbuffer CKV 0 {BUFFER_INPUT_F + 13e-15:.3e}
{ic}
.options method=trap klu
.control
save v(ckv) {probes}
tran {bench.max_step:.3e} {stop:.3e} 0 {bench.max_step:.3e}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(ckv) {probes}
.endc
"""
    bench.run(name, body)
    table = bench.table(name, ["v(ckv)"] + [f"v(xvco.{node})" for node in list(plates) + nodes])
    time = table["time"]
    edges = crossings(time, table["v(ckv)"], vdd / 2, hysteresis=0.1 * vdd)

    def frequency(start, stop):
        inside = edges[(edges >= start) & (edges < stop)]
        if len(inside) < 5:
            raise BenchError(f"the plate run gave {len(inside)} ring edges between {start:.2e} and {stop:.2e} s")
        return (len(inside) - 1) / (inside[-1] - inside[0])

    early = frequency(OSC_SETTLE, OSC_SETTLE + PLATE_WINDOW)
    late = frequency(time[-1] - PLATE_WINDOW, time[-1])
    tail = frequency_slope(edges, time[-1] - TAIL_SPAN, time[-1]) * PLATE_WINDOW
    levels = {}
    for plate, node in plates.items():
        across = table[f"v(xvco.{plate})"] - table[f"v(xvco.{node})"]
        levels[plate] = table[f"v(xvco.{node})"][0] + window_mean(time, across, time[-1] - PLATE_WINDOW, time[-1])
    return levels, late / early - 1, tail


def frequency_slope(edges, start, stop):
    """The ring's relative change of frequency a second over [start, stop), from a least-squares fit of a
    quadratic to its edge times against their count.

    With t = a + b k + c k^2 the period at edge k is b + 2 c k, so the frequency moves by -2 c / p^2 of itself a
    second, p taken at the middle edge. Every edge counts, where the difference of two windows' frequencies reads
    only their end edges (about +-0.002% over 100 ns at the corners)."""
    inside = numpy.asarray(edges, dtype=float)
    inside = inside[(inside >= start) & (inside < stop)]
    if len(inside) < TAIL_EDGES:
        raise BenchError(f"the plate run gave {len(inside)} ring edges between {start:.2e} and {stop:.2e} s, "
                         f"{TAIL_EDGES} needed for its trend")
    count = numpy.arange(len(inside)) - (len(inside) - 1) / 2
    c, b, _ = numpy.polyfit(count, inside, 2)
    if b <= 0:
        raise BenchError("the plate run's ring edges do not advance")
    return float(-2 * c / b ** 2)


def plate_preset(folder, corner, band, plates):
    """The committed plate levels for the corner, or None where none exist or they were taken in another band or
    bank. A preset that can't be read stops the bench."""
    path = os.path.join(folder, f"plates_{corner}.json")
    if not os.path.exists(path):
        return None
    try:
        preset = json.load(open(path))
        levels = {str(plate): float(level) for plate, level in preset["levels"].items()}
        preset_band, vi = int(preset["band"]), float(preset["vi"])
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise BenchError(f"{path} can't be read: {error}") from None
    if preset_band != band or sorted(levels) != sorted(plates):
        say(f"the plate preset of {corner} is for band {preset_band} and {len(levels)} plates, not band {band} "
            f"and {len(plates)}: the plates settle from the operating point")
        return None
    return {"vi": vi, "levels": levels}


def preset_band(folder, corner):
    """The band of the committed plate preset for the corner, the band search's first try, or None where there is
    no preset. A preset that can't be read stops the bench."""
    path = os.path.join(folder, f"plates_{corner}.json")
    if not os.path.exists(path):
        return None
    try:
        return int(json.load(open(path))["band"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path} can't be read: {error}") from None


def write_plates(folder, corner, band, vi, levels):
    """The plates' levels as this run left them, in the form of a committed preset."""
    with open(os.path.join(folder, "plates.json"), "w") as handle:
        json.dump({"corner": corner, "band": band, "vi": round(vi, 5),
                   "levels": {plate: round(level, 5) for plate, level in sorted(levels.items())}}, handle, indent=1)


def first_plates(bench, band, vi, nodes, presets):
    """The plates' levels from their committed preset where one holds for the band, else from the operating point.

    Returns the levels, the Vi they were settled at and the ring's move over the plate run's last PLATE_WINDOW."""
    preset = plate_preset(presets, bench.corner, band, nodes) if presets else None
    print(f"plates_from_preset = {int(preset is not None)}")
    if preset:
        vi = preset["vi"]
        plates, drift, tail = settle_plates(bench, band, vi, nodes, start=preset["levels"], stop=PLATE_CHECK_STOP)
        say(f"from their preset at VI = {vi:.4f} V the ring moved {drift * 100:.4f}% over "
            f"{PLATE_CHECK_STOP * 1e9:.0f} ns, {tail * 100:.4f}% in the last {PLATE_WINDOW * 1e9:.0f} ns")
        print(f"preset_drift_pct = {drift * 100:.4f}")
        if abs(drift) > PLATE_PRESET_DRIFT or abs(tail) > PLATE_TAIL:
            say("the preset plates still move: they settle for the whole plate run")
            plates, drift, tail = settle_plates(bench, band, vi, nodes, start=plates, name="plates_more")
    else:
        plates, drift, tail = settle_plates(bench, band, vi, nodes)
        say(f"the ring sped up {drift * 100:.3f}% while {len(plates)} bank plates settled, "
            f"{tail * 100:.4f}% in the last {PLATE_WINDOW * 1e9:.0f} ns")
        print(f"ring_drift_pct = {drift * 100:.3f}")
    print(f"ring_tail_pct = {tail * 100:.4f}")
    write_plates(bench.folder, bench.corner, band, vi, plates)
    return plates, vi, tail


def plates_at_lock(bench, band, vi, nodes, plates, plates_vi, tail):
    """Settle the plates again near the Vi of lock, from where the first plate run left them, where that Vi lies
    more than PLATE_VI_SHIFT from the first run's or that run still moved the ring by more than PLATE_TAIL.

    The plates' levels follow Vi: at slow, plates settled 30 mV above the Vi of lock left the ring there 0.22%
    slower than plates settled at it. Returns the plates, their tail, and whether they settled again."""
    if abs(vi - plates_vi) <= PLATE_VI_SHIFT and abs(tail) <= PLATE_TAIL:
        return plates, tail, False
    plates, drift, tail = settle_plates(bench, band, vi, nodes, start=plates, name="plates_settled")
    say(f"plates settled again at VI = {vi:.4f} V: the ring sped up {drift * 100:.3f}%, "
        f"{tail * 100:.4f}% in the last {PLATE_WINDOW * 1e9:.0f} ns")
    print(f"ring_drift_settled_pct = {drift * 100:.3f}")
    print(f"ring_tail_settled_pct = {tail * 100:.4f}")
    write_plates(bench.folder, bench.corner, band, vi, plates)
    return plates, tail, True

"""Model bench ring runs"""
import math

import numpy as np

from rcc.model_deck import (N_VALUES, REF_PERIOD, SEARCH_VI, BenchError, bias_lines, bits, say)
from rcc.waveform import crossings

VI_POINTS = [0.7, 1.1]
VP_STEP = 0.1
GRID_BANDS = [0, 8, 16, 24, 32, 40, 48, 56, 63]

# Ring runs: the step is a fraction of the period, and the frequency is read over whole cycles after a
# settling time. The ring's own bias drifts for about 100 ns after start (0.4% at band 0, tt), so every
# point is read at the same delay after start and the gains come from differences.
POINTS_PER_PERIOD = 100
RING_SETTLE = 12e-9
RING_CYCLES = 10

# A run lasts the read cycles and one more at the longest period the point may have, with 10% to spare.
RING_SPARE = 1.1

# A ring that starts late is waited for as long as the logic waits for the bias, 100 REF periods.
LATE_WAITS = [250e-9, 500e-9, 1000e-9, 100 * REF_PERIOD]

# Outbuf input (outbuf_modes deck at tt) and the wire on CKV, in place of the buffer itself
BUFFER_INPUT_F = 2.478e-15
CKV_WIRE_F = 4e-15


def ring_deck(bench, levels, points, tag, points_per_period, cycles, wait=0.0):
    """Deck that runs the ring at each (band, vi, vp, period, longest period) and writes CKV per point.

    A wait lengthens every run by that much for a ring that starts late."""
    vdd = bench.vdd
    lines = [f"vdd VDD 0 {vdd}", bias_lines(bench), "vvi VI 0 0.9", f"vvp VP 0 {levels['vpref']:.4f}"]
    for index in range(6):
        lines.append(f"vb{index} s_b{index} 0 0")
        lines.append(f"rb{index} s_b{index} B{index} 1k")
    lines.append(bench.instance("vco", "rcc_vco"))
    lines.append(bench.instance("div2", "rcc_div2", {"DIV_RUN": "VDD"}))
    if bench.has_port("rcc_div2", "RUN_CK"):
        lines.append("crunck RUN_CK 0 2f")
    lines.append("cck2 CK2 0 3f")
    lines.append(f"cbuffer CKV 0 {BUFFER_INPUT_F + CKV_WIRE_F:.3e}")
    lines.append(".options method=trap klu")
    lines.append(".control")
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    for index, (band, vi, vp, period, longest) in enumerate(points):
        for bit_index, bit in zip(reversed(range(6)), bits(band, 6)):
            lines.append(f"alter vb{bit_index} dc = {vdd * bit:.4f}")
        lines.append(f"alter vvi dc = {vi:.4f}")
        lines.append(f"alter vvp dc = {vp:.4f}")
        step = period / points_per_period
        stop = RING_SETTLE + wait + (cycles + 1) * longest * RING_SPARE
        lines.append(f"tran {step:.4e} {stop:.4e} 0 {step:.4e}")
        lines.append(f"wrdata ring_{tag}_{index}.txt v(ckv)")
        lines.append("destroy all")
    lines.append(".endc")
    return "\n".join(lines)


class LateRing(BenchError):
    """A ring run that gave too few edges in its read window."""


def ring_frequency(bench, name, period_guess, cycles=RING_CYCLES, late=False):
    """Frequency over cycles from RING_SETTLE, or from RING_SETTLE after the first edge of a late ring."""
    table = bench.table(name, ["v(ckv)"])
    edges = crossings(table["time"], table["v(ckv)"], bench.vdd / 2, hysteresis=0.1 * bench.vdd)
    start = RING_SETTLE + (edges[0] if late and len(edges) else 0.0)
    edges = edges[edges > start]
    if len(edges) < cycles + 1:
        raise LateRing(f"{name}: {len(edges)} ring edges after {start * 1e9:.0f} ns, period guess "
                       f"{period_guess * 1e12:.0f} ps")
    edges = edges[:cycles + 1]
    return cycles / (edges[-1] - edges[0])


def run_ring(bench, levels, points, tag, points_per_period=POINTS_PER_PERIOD, cycles=RING_CYCLES):
    """Frequencies of the ring at the points, split over two decks.

    A point that gives too few edges runs again with a wait that doubles up to the logic's bias wait, and is
    read from its first edge on, so the bench never gives up on a ring sooner than the logic would."""
    halves = [points[0::2], points[1::2]]
    decks = [(f"ring_{tag}{half}", ring_deck(bench, levels, part, f"{tag}{half}", points_per_period, cycles))
             for half, part in enumerate(halves) if part]
    bench.run_all(decks)
    results, short = [], {}
    for index in range(len(points)):
        half, position = index % 2, index // 2
        try:
            results.append(ring_frequency(bench, f"ring_{tag}{half}_{position}.txt", points[index][3], cycles))
        except LateRing as error:
            results.append(None)
            short[index] = error

    # Wait longer for rings that start late
    for wait in LATE_WAITS:
        if not short:
            break
        say(f"ring: {len(short)} of the {tag} points gave too few edges, run again {wait * 1e9:.0f} ns longer")
        indices = sorted(short)
        late_tag = f"{tag}_late{wait * 1e9:.0f}ns"
        bench.run_all([(f"ring_{late_tag}", ring_deck(bench, levels, [points[index] for index in indices],
                                                      late_tag, points_per_period, cycles, wait))])
        for position, index in enumerate(indices):
            try:
                results[index] = ring_frequency(bench, f"ring_{late_tag}_{position}.txt", points[index][3],
                                                cycles, late=True)
                del short[index]
            except LateRing as error:
                short[index] = error
    if short:
        raise BenchError(f"no ring within the logic's bias wait of {LATE_WAITS[-1] * 1e6:.1f} us: "
                         + "; ".join(str(error) for error in short.values()))
    return results


def ring_gains(f_search, readings, target):
    """Vi in lock, Ki, Kp and curvature of a band from f_search at Vi = 0.9 V and its gain points.

    readings holds the frequencies at VI_POINTS[0] and VI_POINTS[1], then at Vp less and more VP_STEP."""
    if not (len(readings) == 4 and all(math.isfinite(value) and value > 0 for value in [f_search] + readings)):
        raise BenchError(f"the gain points read {readings} against {f_search} Hz at 0.9 V")
    low, high, vp_low, vp_high = readings
    fit = np.polyfit([VI_POINTS[0], SEARCH_VI, VI_POINTS[1]], [low, f_search, high], 2)
    roots = [root.real for root in np.roots(fit - np.array([0, 0, target]))
             if abs(root.imag) < 1e-9 and 0.3 < root.real < 1.5]
    if not roots:
        raise BenchError(f"no VI between 0.3 and 1.5 V gives {target / 1e6:.0f} MHz")
    vi_lock = min(roots, key=lambda root: abs(root - SEARCH_VI))
    return {
        "f_search_hz": f_search,
        "vi_lock_v": vi_lock,
        "ki_hz_per_v": float(np.polyval(np.polyder(fit), vi_lock)),
        "kp_hz_per_v": (vp_high - vp_low) / (2 * VP_STEP),
        "curvature_per_v2": float(fit[0] / f_search),
        "f_vi_hz": [low, f_search, high],
    }


def guess_period(table, band):
    """Period of a band from the measured ones, linear in the code between neighbours."""
    known = sorted(table)
    if band in table:
        return 1 / table[band]
    low = max([k for k in known if k < band], default=known[0])
    high = min([k for k in known if k > band], default=known[-1])
    if low == high:
        return 1 / table[low]
    share = (band - low) / (high - low)
    return (1 - share) / table[low] + share / table[high]


def measure_ring(bench, levels, step_check=False):
    vpref = levels["vpref"]

    # Bank at the search level
    say("ring: band grid at VI = 0.9 V")
    # Guess the ends long, then read each again at its own step where the guess was far off. Band 0 must pass
    # 800 MHz, so its first read need not last longer than a 400 MHz ring needs. Band 63 runs at 177 MHz at
    # slow, so its read allows for 40% more than the guessed period.
    first = [(0, SEARCH_VI, vpref, 1 / 240e6, 1 / 400e6), (63, SEARCH_VI, vpref, 1 / 240e6, 1.4 / 240e6)]
    table = dict(zip((0, 63), run_ring(bench, levels, first, "ends")))
    again = [(band, SEARCH_VI, vpref, 1 / table[band], 1 / table[band]) for band in (0, 63)
             if table[band] > 240e6 * 1.25]
    if again:
        table.update(zip([point[0] for point in again], run_ring(bench, levels, again, "ends_again")))
    if not table[63] < 400e6 < 800e6 < table[0]:
        raise BenchError(f"the bank spans {table[63] / 1e6:.0f} to {table[0] / 1e6:.0f} MHz at VI = 0.9 V, "
                         f"not 400 to 800 MHz")
    grid = [band for band in GRID_BANDS if band not in table]
    points = [(band, SEARCH_VI, vpref, guess_period(table, band), guess_period(table, band)) for band in grid]
    table.update(zip(grid, run_ring(bench, levels, points, "grid")))

    # Bands nearest each target, with both neighbours
    chosen = {}
    for attempt in range(3):
        wanted = set()
        for n in N_VALUES:
            target = n / REF_PERIOD
            nearest = min(range(64), key=lambda band: abs(1 / guess_period(table, band) - target))
            wanted.update(band for band in (nearest - 1, nearest, nearest + 1) if 0 <= band < 64)
        wanted -= set(table)
        if not wanted:
            break
        points = [(band, SEARCH_VI, vpref, guess_period(table, band), guess_period(table, band))
                  for band in sorted(wanted)]
        table.update(zip(sorted(wanted), run_ring(bench, levels, points, f"near{attempt}")))
    else:
        raise BenchError("the bands nearest the targets kept moving after three rounds")
    for n in N_VALUES:
        target = n / REF_PERIOD
        chosen[n] = min(table, key=lambda band: abs(table[band] - target))
        say(f"ring: N = {n}, band {chosen[n]} at {table[chosen[n]] / 1e6:.1f} MHz")

    # Vi and Vp gains at each chosen band
    points = []
    for n in N_VALUES:
        band = chosen[n]
        period = 1 / table[band]
        for vi in VI_POINTS:
            guess = period * (1.3 if vi < SEARCH_VI else 1.0)
            points.append((band, vi, vpref, guess, guess))
        points += [(band, SEARCH_VI, vpref + sign * VP_STEP, period * 1.1, period * 1.1) for sign in (-1, 1)]
    values = run_ring(bench, levels, points, "gain")
    curves = {}
    for index, n in enumerate(N_VALUES):
        band = chosen[n]
        try:
            curves[n] = ring_gains(table[band], values[4 * index:4 * index + 4], n / REF_PERIOD)
        except BenchError as error:
            raise BenchError(f"band {band}: {error}") from error
        curves[n]["band"] = band
        say(f"ring: N = {n}, Ki {curves[n]['ki_hz_per_v'] / 1e6:.0f} MHz/V, "
            f"Kp {curves[n]['kp_hz_per_v'] / 1e6:.0f} MHz/V, VI {curves[n]['vi_lock_v']:.3f} V in lock")

    # Time-step check at the top target
    step = None
    if step_check:
        band = chosen[max(N_VALUES)]
        period = 1 / table[band]
        fine = run_ring(bench, levels, [(band, SEARCH_VI, vpref, period, period)], "stepfine",
                        2 * POINTS_PER_PERIOD)[0]
        step = (table[band] / fine - 1) * 100
        say(f"ring: band {band} at {POINTS_PER_PERIOD} points a period is {step:+.3f}% against "
            f"{2 * POINTS_PER_PERIOD}")
    return table, chosen, curves, step


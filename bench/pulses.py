#!/usr/bin/env python3
"""Pulse widths and handshake latency from an ngspice wrdata file."""
import argparse
import sys

import numpy as np


def load(path, names):
    """Read a wrdata table whose columns are time and value pairs, one pair per name."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names) or data.shape[0] < 3:
        raise ValueError(f"{path}: expected {2 * len(names)} columns, got {data.shape[1]}")
    return data[:, 0], {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def crossings(time, value, level):
    """Interpolated times of rising and falling crossings of level."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    at = time[index] + fraction * (time[index + 1] - time[index])
    rising = above[index + 1]
    return at[rising], at[~rising]


def shortest_pulses(time, value, level, start, stop):
    """Shortest complete high and low times between start and stop."""
    rises, falls = crossings(time, value, level)
    edges = sorted([(t, 1) for t in rises if start <= t <= stop] + [(t, 0) for t in falls if start <= t <= stop])
    if len(edges) < 3:
        raise ValueError("fewer than three edges in the window")
    high = [b[0] - a[0] for a, b in zip(edges, edges[1:]) if a[1] == 1 and b[1] == 0]
    low = [b[0] - a[0] for a, b in zip(edges, edges[1:]) if a[1] == 0 and b[1] == 1]
    if not high or not low:
        raise ValueError("no complete high or low time in the window")
    return min(high), min(low)


def first_edge(time, value, level, after, rising=True):
    """First rising (or falling) crossing after a time."""
    rises, falls = crossings(time, value, level)
    edges = [t for t in (rises if rising else falls) if t > after]
    if not edges:
        raise ValueError(f"no {'rising' if rising else 'falling'} edge after {after:.4g} s")
    return edges[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata file with v(clkout), v(ref_seld), v(ref) and v(vdd)")
    parser.add_argument("--prefix", required=True, help="name put before each printed figure")
    parser.add_argument("--start", type=float, required=True, help="start of the pulse window, s")
    parser.add_argument("--steady", type=float, nargs=2, metavar=("START", "STOP"),
                        help="also report the shortest pulses of a window without a select change")
    parser.add_argument("--request", type=float, nargs="*", default=[],
                        help="REF edges that launched a SEL_REF change, s, rising request first")
    args = parser.parse_args(argv)
    # start on a fresh line, because ngspice leaves its progress line open
    print()
    try:
        time, wave = load(args.table, ["clkout", "ref_seld", "ref", "vdd"])
        half = float(np.mean(wave["vdd"])) / 2
        high, low = shortest_pulses(time, wave["clkout"], half, args.start, time[-1])
        print(f"{args.prefix}_high_min_ps = {high * 1e12:.1f}")
        print(f"{args.prefix}_low_min_ps = {low * 1e12:.1f}")
        if args.steady:
            high, low = shortest_pulses(time, wave["clkout"], half, *args.steady)
            print(f"{args.prefix}_steady_high_min_ps = {high * 1e12:.1f}")
            print(f"{args.prefix}_steady_low_min_ps = {low * 1e12:.1f}")
        for k, launch in enumerate(args.request):
            rising = k % 2 == 0
            acknowledge = first_edge(time, wave["ref_seld"], half, launch, rising)
            name = "ref_seld_rise_ns" if rising else "ref_seld_fall_ns"
            print(f"{args.prefix}_{name} = {(acknowledge - launch) * 1e9:.2f}")
    except (OSError, ValueError) as error:
        print(f"pulses: error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Plots for the datasheet, from the runs of `make` or of a sign-off run (tuning curves and the lock transient)."""
import argparse
import csv
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from rcc.waveform import crossings, read_table  # noqa: E402

OUT = os.path.join(ROOT, "doc", "plots")


def newest(pattern):
    paths = sorted(glob.glob(os.path.join(ROOT, pattern)), key=os.path.getmtime)
    if not paths:
        sys.exit(f"plots: nothing matches {pattern}; run make first")
    return paths[-1]


def tuning_curves(spec_dir, label):
    path = newest(os.path.join(spec_dir or "build/signoff/raisecapclock.sim.osc/spec", "osc/tt/osc_curves.csv"))
    curves = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            curves.setdefault(int(row["band"]), []).append((float(row["vi_v"]), float(row["freq_mhz"])))
    figure, axes = plt.subplots(figsize=(6, 4))
    for band, points in sorted(curves.items()):
        points.sort()
        axes.plot([p[0] for p in points], [p[1] for p in points], color="tab:blue", linewidth=0.7)
    axes.axhspan(400, 800, color="tab:green", alpha=0.1)
    axes.set_xlabel("VI (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"Tuning curves of the 64 bands, tt, schematic\n(osc bench{label})", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "tuning_tt.png"), dpi=90)
    print("plots: wrote doc/plots/tuning_tt.png")


def lock_transient(spec_dir, label):
    path = newest(os.path.join(spec_dir or "build/signoff/raisecapclock.sim.loop/spec", "loop/tt/loop.txt"))
    table = read_table(path, ["v(ref)", "v(divclk)", "v(xpll.vi)", "v(xpll.vcp)", "v(xpll.vp)"])
    time = table["time"]
    ref = crossings(time, table["v(ref)"], 0.9, hysteresis=0.18)
    div = crossings(time, table["v(divclk)"], 0.9, hysteresis=0.18)
    offsets = [(r, d - r) for r in ref for d in div if abs(d - r) < 10e-9]
    figure, axes = plt.subplots(3, 1, figsize=(6, 6), sharex=True)
    axes[0].plot([o[0] * 1e6 for o in offsets], [o[1] * 1e12 for o in offsets], ".", markersize=2)
    axes[0].set_ylabel("DIVCLK - REF (ps)")
    axes[0].set_yscale("symlog", linthresh=100)
    axes[1].plot(time * 1e6, table["v(xpll.vcp)"], label="Vcp", linewidth=0.7)
    axes[1].plot(time * 1e6, table["v(xpll.vp)"], label="Vp", linewidth=0.5)
    axes[1].set_ylabel("V")
    axes[1].legend(loc="upper right", fontsize=8)
    axes[2].plot(time * 1e6, table["v(xpll.vi)"] * 1e3, linewidth=0.7)
    axes[2].set_ylabel("Vi (mV)")
    axes[2].set_xlabel("time (us)")
    axes[0].set_title(f"Lock at 800 MHz, tt, schematic\n(loop bench{label})", fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "lock_tt.png"), dpi=90)
    print("plots: wrote doc/plots/lock_tt.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec-dir", help="the spec folder of a sign-off run, in place of the runs of make")
    parser.add_argument("--run", default="", help="name of the run, for the titles")
    options = parser.parse_args()
    label = f", {options.run}" if options.run else ""
    os.makedirs(OUT, exist_ok=True)
    tuning_curves(options.spec_dir, label)
    lock_transient(options.spec_dir, label)


if __name__ == "__main__":
    main()

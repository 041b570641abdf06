#!/usr/bin/env python3
"""Closed-loop transistor bench of raisecapclock."""
import argparse
import os
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
sys.path.insert(0, os.path.join(ROOT, "bench"))

from loop_two_run import two_run_form  # noqa: E402
from loop_whole import whole_loop  # noqa: E402
from rcc.loop_deck import LEAD, REF_PERIOD, Presets  # noqa: E402
from rcc.loop_open import open_loop, operating_point  # noqa: E402
from rcc.loop_ring import find_operating_point, step_error  # noqa: E402
from rcc.loop_sim import Bench, BenchError, say  # noqa: E402
from rcc.plates import bank_plates, first_plates, preset_band  # noqa: E402
from rcc.waveform import WaveformError  # noqa: E402

BLOCKS = ["rcc_bias", "rcc_pfd", "rcc_cp_prop", "rcc_cp_int", "rcc_filter", "rcc_dcctl",
          "rcc_vco", "rcc_div2", "rcc_count", "rcc_outbuf"]
CYCLES = 140
PLATE_PRESETS = os.path.join(ROOT, "bench", "presets")

# The whole closed loop runs at tt, where lock_typical judges it, and wherever the open-loop run predicts no more
# than 30 minutes for it. The prediction is its density of time points times the run's length, at a fixed cost of
# a point (about 24 ms for the whole PLL at tt, doc/bringup.md), so the choice does not follow the machine's
# load. Elsewhere the specification's two-run form serves.
WHOLE_CORNERS = ("tt",)
WHOLE_MINUTES = 30
COST_PER_POINT = 24e-3
DENSITY_WINDOW = 40e-9


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--behavioural", default="", help="blocks to replace by bench/behavioural stand-ins")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--presets-only", action="store_true", help="stop after the presets, for diagnosis")
    parser.add_argument("--presets", default=PLATE_PRESETS, help="folder of the plates' committed levels")
    parser.add_argument("--no-presets", dest="presets", action="store_const", const=None,
                        help="settle the plates from the operating point")
    parser.add_argument("--no-agreement", dest="agreement", action="store_false",
                        help="leave out the model's phase step")
    parser.add_argument("--form", choices=("auto", "whole", "two-run"), default="auto",
                        help="whole transistor loop, the two-run form, or the two-run form when over the budget")
    parser.add_argument("--lead", type=float, default=LEAD,
                        help="REF ahead of the first DIVCLK edge in seconds; negative puts DIVCLK first")
    return parser.parse_args()


def make_bench(args):
    """The run folder with the corner's models and the cells, any behavioural stand-ins among them."""
    folder = args.folder or os.path.join(ROOT, "build", "loop", args.corner + (
        "-beh-" + args.behavioural.replace(",", "-") if args.behavioural else ""))
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    if "SIGNOFF_HEADER" in os.environ:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        from header import CORNERS, header as make_header
        process, rescap, vdd, temp = CORNERS[args.corner]
        header = os.path.join(folder, "header.spice")
        with open(header, "w") as handle:
            handle.write(make_header(process, rescap, vdd, temp))
        netlist = None
    for path in (header, netlist):
        if path and not os.path.isfile(path):
            raise BenchError(f"missing {path}")

    # Assemble the cells, with any behavioural stand-ins
    swapped = [name if name.startswith("rcc_") else "rcc_" + name for name in args.behavioural.split(",") if name]
    for name in swapped:
        if name not in BLOCKS:
            raise BenchError(f"no block {name}")
    cells = os.path.join(folder, "blocks.spice")
    with open(cells, "w") as handle:
        for name in BLOCKS:
            if name in swapped:
                handle.write(f".include {os.path.join(ROOT, 'bench', 'behavioural', name + '.spice')}\n")
            elif netlist is None:
                handle.write(f".include {os.path.join(ROOT, 'ip', name + '.spice')}\n")
        if netlist is not None:
            if swapped:
                raise BenchError("behavioural stand-ins are for bring-up runs, not sign-off")
            handle.write(f".include {netlist}\n")
    say(f"corner {args.corner}, {vdd} V, in {folder}" + (f", behavioural: {', '.join(swapped)}" if swapped else ""))
    return Bench(folder, header, cells, vdd, args.corner), netlist, swapped


def main():
    args = arguments()
    bench, netlist, swapped = make_bench(args)

    # Tuning curve and operating point
    hint = preset_band(args.presets, args.corner) if args.presets else None
    band, vi, ki, levels, coarse = find_operating_point(bench, hint)
    error = step_error(bench, band, vi, coarse)
    print(f"band = {band}")
    print(f"vi_preset_v = {vi:.4f}")
    print(f"ki_mhz_per_v = {ki / 1e6:.1f}")

    # Phase of DIVCLK from the presets, then the closed loop
    # Behavioural stand-ins have no plain operating point of their own (the oscillator integrates its phase).
    nodeset = "" if swapped else operating_point(bench, band, levels)
    print(f"step_error_pct = {error * 100:.3f}")

    # Bank plates, from their preset where one holds, else from the operating point
    bank = bank_plates(netlist or os.path.join(ROOT, "ip", "rcc_vco.spice"))
    plates, vi, tail = first_plates(bench, band, vi, bank, args.presets)
    presets = Presets(band, vi, ki, levels, nodeset, bank, plates, vi)

    # The open loop with REF running: DIVCLK's phase, and the density of time points that predicts the whole loop
    quiet, divclk_at, presets.vi = open_loop(bench, band, vi, levels, "phase0", nodeset, plates=plates)
    say(f"open loop, PFD off, at VI = {presets.vi:.4f} V: {quiet / 1e6:.2f} MHz")
    opened = bench.table("phase0", ["v(divclk)"])["time"]
    density = numpy.count_nonzero(opened > opened[-1] - DENSITY_WINDOW) / DENSITY_WINDOW
    predicted = density * (divclk_at - args.lead + args.cycles * REF_PERIOD + 2e-9)
    minutes = predicted * COST_PER_POINT / 60
    print(f"loop_points_predicted = {predicted:.0f}")
    print(f"loop_minutes_predicted = {minutes:.0f}")

    # Whole loop or the two-run form
    model_folder = os.path.join(bench.folder, "model") if args.agreement else None
    two_run = args.form == "two-run" or (args.form == "auto" and args.corner not in WHOLE_CORNERS
                                         and minutes > WHOLE_MINUTES)
    print(f"two_run = {int(two_run)}")
    if two_run:
        if not args.presets_only:
            say(f"the whole loop would take about {minutes:.0f} minutes ({predicted:.0f} time points): the two-run "
                "form serves" if args.form == "auto" else "two-run form asked for")
        two_run_form(bench, presets, quiet, divclk_at, tail, density, model_folder, args.presets_only)
    else:
        whole_loop(bench, presets, quiet, divclk_at, args.cycles, args.lead, model_folder, args.presets_only)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveformError) as error:
        print(f"loop: FAILED: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Plate presets of the loop bench."""
import argparse
import json
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def preset(run_folder):
    """The plates.json that a loop bench run left, checked for every key a preset needs."""
    path = os.path.join(run_folder, "plates.json")
    try:
        plates = json.load(open(path))
        entry = {"corner": str(plates["corner"]), "band": int(plates["band"]), "vi": float(plates["vi"]),
                 "levels": {str(plate): float(level) for plate, level in plates["levels"].items()}}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise SystemExit(f"plate_presets: {path} can't be read: {error}")
    if not entry["levels"]:
        raise SystemExit(f"plate_presets: {path} holds no plate")
    return entry


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="loop bench run folders, one a corner")
    parser.add_argument("--out", default=os.path.join(ROOT, "bench", "presets"))
    args = parser.parse_args()

    # Write one preset a corner, naming its generator and run
    os.makedirs(args.out, exist_ok=True)
    for run in args.runs:
        entry = preset(run)
        entry = {"generated": "by bench/plate_presets.py from the plates.json of a loop bench run that settled "
                              "the plates from the operating point (make plate-presets); do not edit", **entry}
        path = os.path.join(args.out, f"plates_{entry['corner']}.json")
        with open(path, "w") as handle:
            json.dump(entry, handle, indent=1)
            handle.write("\n")
        print(f"plate_presets: {path}: band {entry['band']}, VI = {entry['vi']:.4f} V, {len(entry['levels'])} plates")


if __name__ == "__main__":
    sys.exit(main())

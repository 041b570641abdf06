#!/usr/bin/env python3
"""PFD lock flag deck results."""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from rcc.pfd_flags import WALKS, figures, read_walk  # noqa: E402
from rcc.waveform import WaveformError  # noqa: E402

# Same rule as bench/run_block.sh, which lets a failed gmin step pass once source stepping succeeds.
LOG_ERROR = re.compile(r"error|failed", re.IGNORECASE)
LOG_BENIGN = "Dynamic gmin stepping failed"


def log_errors(folder):
    """ngspice error lines already in the run's log, if the folder has one."""
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        return []
    with open(path, errors="replace") as handle:
        return [line.strip() for line in handle if LOG_ERROR.search(line) and LOG_BENIGN not in line]


def main(argv):
    if len(argv) != 2:
        print("usage: pfd_flags.py RUN_FOLDER", file=sys.stderr)
        return 2
    folder = argv[1]

    # start on a fresh line, because ngspice leaves its progress line open
    print()
    try:
        errors = log_errors(folder)
        if errors:
            raise WaveformError(f"the simulation failed: {errors[0]}")

        # measure each walk
        results = []
        for index, walk in enumerate(WALKS):
            path = os.path.join(folder, f"walk{index}.txt")
            print(f"pfd_flags: walk {index}, {walk.count} edges from {walk.start * 1e9:+.2f} ns "
                  f"in steps of {walk.step * 1e12:.0f} ps, {path}")
            results.append(read_walk(path, walk))
    except WaveformError as error:
        print(f"pfd_flags: error: {error}")
        return 1

    # list every edge
    number = 0
    for result in results:
        for edge in result.edges:
            print(f"edge {number} offset_ns {edge.offset * 1e9:.4f} width_ns {edge.width * 1e9:.4f} "
                  f"near {int(edge.near)} far {int(edge.far)}")
            number += 1

    # print the figures, then any reason to fail
    values, problems = figures(results)
    for name, value in values.items():
        if value is not None:
            print(f"{name} = {value:.6g}")
    for problem in problems:
        print(f"pfd_flags: error: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

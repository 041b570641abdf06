#!/usr/bin/env python3
"""Cost per time point of the oscillator and divider chain (bench/blocks/cost.sp)."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

from loop import parse_rusage  # noqa: E402


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    print(f"cost: running bench/blocks/cost.sp at {corner}", file=sys.stderr, flush=True)
    subprocess.run([os.path.join(ROOT, "bench", "run_block.sh"), os.path.join(ROOT, "bench", "blocks", "cost.sp"),
                    corner], check=True, stdout=subprocess.DEVNULL)
    log = open(os.path.join(ROOT, "build", "blocks", "cost", corner, "run.log")).read()
    points, seconds = parse_rusage(log)
    frequency = None
    for line in log.splitlines():
        if line.startswith("f_ckv_mhz"):
            frequency = float(line.split("=")[1]) * 1e6
    if points is None or seconds is None or frequency is None:
        sys.exit("cost: the run printed no time points, time or frequency")
    print(f"f_ckv_mhz = {frequency / 1e6:.1f}")
    print(f"points = {points}")
    print(f"cpu_s = {seconds:.2f}")
    print(f"cost_ms_per_point = {seconds / points * 1e3:.3f}")
    print(f"points_per_cycle = {points / (200e-9 * frequency):.1f}")


if __name__ == "__main__":
    main()

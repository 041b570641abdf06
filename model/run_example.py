#!/usr/bin/env python3
"""Compile and run the model's lock example."""
import argparse
import os
import subprocess
import sys
import time


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model-dir", default="model")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--hold-us", type=int, default=1000)
    parser.add_argument("--build", default="build/model")
    args = parser.parse_args(argv)

    params = os.path.join(args.model_dir, "params", f"rcc_params_{args.corner}.svh")
    if not os.path.isfile(params):
        print(f"run_example: no parameter set {params}", file=sys.stderr)
        return 1
    os.makedirs(args.build, exist_ok=True)
    binary = os.path.join(args.build, f"tb_model_{args.corner}")

    # Compile with the corner's set
    print(f"run_example: compiling with {params}", flush=True)
    compile_command = ["iverilog", "-g2012", "-o", binary, f'-DRCC_PARAMS="{params}"',
                       os.path.join(args.model_dir, "rcc_pll_model.sv"), os.path.join(args.model_dir, "tb_model.sv")]
    if subprocess.run(compile_command).returncode != 0:
        print("run_example: compile failed", file=sys.stderr)
        return 1

    # Run and time the hold window from its progress lines
    start = time.monotonic()
    hold_start = hold_end = None
    process = subprocess.Popen(["vvp", "-n", binary, f"+hold_us={args.hold_us}"], stdout=subprocess.PIPE, text=True)
    for line in process.stdout:
        print(line, end="", flush=True)
        if line.startswith("tb_model: holding"):
            hold_start = time.monotonic()
        elif line.startswith("tb_model: hold done"):
            hold_end = time.monotonic()
    status = process.wait()
    total = time.monotonic() - start
    if hold_start is not None and hold_end is not None:
        print(f"run_example: {args.hold_us} us of loop time took {hold_end - hold_start:.1f} s, whole run {total:.1f} s")
    else:
        print(f"run_example: the hold window did not complete, whole run {total:.1f} s")
        status = status or 1
    return status


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Logic bench: rcc_ctrl closed around the real-number model in Icarus."""
import argparse
import glob
import os
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))

from rcc import logic_log  # noqa: E402

TESTBENCH = "tb/logic/tb_logic.sv"
RESET_TESTBENCH = "tb/logic/tb_reset.sv"

# cases by committed parameter set
CASES = {
    "tt": ["cold_8", "cold_10", "cold_12", "cold_14", "cold_16", "edge_8", "edge_16", "no_band", "relock",
           "relock_16_8", "relock_10_14", "power_cycle", "output_divide", "back_to_back", "bypass_pd", "writes",
           "slip", "acquire_timeout", "trim_override", "trim_timeout"],
    "slow": ["edge_8", "edge_16", "relock_16_8", "relock_10_14", "trim_hot"],
    "fast": ["edge_8", "edge_16", "relock_16_8", "relock_10_14", "trim_cold"],
}
SHOWN = ("CASE", "PASS", "FAIL", "INFO", "END", "rcc_pll_model: ALARM")


def say(message):
    print(f"logic: {message}", file=sys.stderr, flush=True)


def compile_bench(sources, output, defines=()):
    command = ["iverilog", "-g2012", "-o", output] + [f"-D{define}" for define in defines] + sources
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        say(f"iverilog failed: {' '.join(command)}\n{result.stdout}{result.stderr}")
        return False
    return True


def run_case(image, arguments, label):
    """Run one case and return its output, or None when the run itself failed."""
    result = subprocess.run(["vvp", "-n", image] + arguments, capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if line.startswith(SHOWN):
            print(f"{label} {line}", flush=True)
    if result.returncode != 0:
        say(f"{label}: vvp exited with {result.returncode}\n{result.stderr}")
        return None
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model-dir", default=os.environ.get("MODEL_DIR", "model"))
    parser.add_argument("--rtl-dir", default=os.environ.get("RTL_DIR", "rtl"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or "build/logic")
    parser.add_argument("--case", action="append", help="run only these cases")
    options = parser.parse_args()

    os.makedirs(options.folder, exist_ok=True)
    rtl = sorted(glob.glob(os.path.join(options.rtl_dir, "*.sv")))
    model = os.path.join(options.model_dir, "rcc_pll_model.sv")
    if not rtl or not os.path.isfile(model):
        say(f"missing sources: {len(rtl)} RTL files in {options.rtl_dir}, model {model}")
        return 1

    failures = 0
    broken = 0

    # each committed set gets its own image
    for corner, cases in CASES.items():
        cases = [case for case in cases if not options.case or case in options.case]
        if not cases:
            continue
        params = os.path.join(options.model_dir, "params", f"rcc_params_{corner}.svh")
        image = os.path.join(options.folder, f"tb_logic_{corner}.vvp")
        say(f"compiling against the {corner} set ({params})")
        if not os.path.isfile(params) or not compile_bench(rtl + [model, TESTBENCH], image,
                                                           [f'RCC_PARAMS="{params}"']):
            broken += len(cases)
            continue
        for case in cases:
            say(f"running {case} on the {corner} set")
            output = run_case(image, [f"+case={case}"], f"[{corner}]")
            try:
                if output is None:
                    raise logic_log.LogError("the simulation failed")
                failures += logic_log.failures(output)
            except logic_log.LogError as error:
                say(f"{corner} {case}: {error}")
                broken += 1

    # reset test on the logic alone
    unknowns = None
    image = os.path.join(options.folder, "tb_reset.vvp")
    say("running the reset test")
    if compile_bench(rtl + [RESET_TESTBENCH], image):
        output = run_case(image, [], "[reset]")
        try:
            if output is None:
                raise logic_log.LogError("the simulation failed")
            unknowns = logic_log.reset_unknowns(output)
        except logic_log.LogError as error:
            say(f"reset: {error}")
    if unknowns is None:
        broken += 1

    # a run that could not finish counts as a failure and fails the bench
    print(f"failures = {failures + broken}")
    if unknowns is not None:
        print(f"reset_unknowns = {unknowns}")
    if broken:
        say(f"{broken} runs did not complete")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

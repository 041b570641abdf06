"""The loop bench's phase step in the SystemVerilog model."""
import os
import subprocess

from .lock import pair_offsets
from .loop_deck import NHALF, REF_PERIOD
from .loop_sim import ROOT, BenchError, say

MODEL_STEP_TB = os.path.join(ROOT, "bench", "loop_step.sv")
# The model runs with the committed parameter set of the corner, the one that ships; the model bench reports how
# far that set lies from its own block runs at the corner.
MODEL_SETS = os.path.join(ROOT, "model", "params")


def model_step(folder, corner, band, vcp, vp, lead, cycles):
    """Run the same phase step in the model with the corner's committed set, and return its offsets in ps."""
    os.makedirs(folder, exist_ok=True)
    params = os.path.join(MODEL_SETS, f"rcc_params_{corner}.svh")
    if not os.path.isfile(params):
        raise BenchError(f"no committed model set for corner {corner} at {params}")
    image = os.path.join(folder, "loop_step.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", image, f'-DRCC_PARAMS="{params}"',
                             os.path.join(ROOT, "model", "rcc_pll_model.sv"), MODEL_STEP_TB],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on the model step:\n{result.stdout}{result.stderr}")
    result = subprocess.run(["vvp", "-n", image, f"+band={band}", f"+vcp={vcp:.5f}", f"+vp={vp:.5f}",
                             f"+lead_ps={round(lead * 1e12)}", f"+cycles={cycles}", f"+nhalf={NHALF}"],
                            capture_output=True, text=True)
    with open(os.path.join(folder, "loop_step.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "loop_step: Vi" not in result.stdout:
        raise BenchError(f"the model step failed:\n{result.stdout[-2000:]}{result.stderr}")
    ref, div = [], []
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "edge":
            (ref if words[1] == "ref" else div).append(float(words[2]) * 1e-12)
        elif line.startswith("loop_step:"):
            say(f"model: {line[len('loop_step: '):]}")
    offsets, _ = pair_offsets(ref, div, REF_PERIOD)
    return offsets * 1e12

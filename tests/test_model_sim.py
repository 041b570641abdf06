import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model")


def build(tmp_path, bench, corner):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    params = os.path.join(MODEL, "params", f"rcc_params_{corner}.svh")
    binary = str(tmp_path / f"{bench}_{corner}")
    result = subprocess.run(["iverilog", "-g2012", "-o", binary, f'-DRCC_PARAMS="{params}"',
                             os.path.join(MODEL, "rcc_pll_model.sv"), os.path.join(MODEL, f"{bench}.sv")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return binary


def run(binary, *args):
    result = subprocess.run(["vvp", "-n", binary, *args], capture_output=True, text=True, timeout=600)
    print(result.stdout)
    return result


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_self_checks(tmp_path, corner):
    result = run(build(tmp_path, "tb_checks", corner))
    assert result.returncode == 0
    assert "tb_checks: 0 failures" in result.stdout
    assert result.stdout.count(" ok (") == 19


def test_example_locks_without_alarms(tmp_path):
    result = run(build(tmp_path, "tb_model", "tt"), "+hold_us=20")
    assert result.returncode == 0
    assert "tb_model: PASS" in result.stdout
    assert "ALARM" not in result.stdout
    error = float(re.search(r"static phase error (-?[0-9.]+) ps", result.stdout).group(1))
    assert abs(error) < 100.0


def test_example_fails_when_the_ring_is_too_slow(tmp_path):
    # A ring at half speed can never reach 800 MHz, so the example must report a failure.
    source = open(os.path.join(MODEL, "tb_model.sv")).read()
    slow = source.replace("PD = 1'b0;", "PD = 1'b0;\n    dut.ring_scale = 0.5;", 1)
    assert slow != source
    (tmp_path / "tb_model.sv").write_text(slow)
    params = os.path.join(MODEL, "params", "rcc_params_tt.svh")
    binary = str(tmp_path / "tb_slow_ring")
    subprocess.run(["iverilog", "-g2012", "-o", binary, f'-DRCC_PARAMS="{params}"',
                    os.path.join(MODEL, "rcc_pll_model.sv"), str(tmp_path / "tb_model.sv")], check=True)
    result = run(binary, "+hold_us=1")
    assert result.returncode != 0
    assert "rcc_pll_model: ALARM missed band" in result.stdout

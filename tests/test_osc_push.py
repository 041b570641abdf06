import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RING = os.path.join(ROOT, "tests", "cases", "osc_push_ring.spice")


def run_osc(tmp_path, push_kv, push_stop=3.0):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    with open(os.path.join(ROOT, "bench", "osc.sp")) as deck:
        title, body = deck.readline(), deck.read()
    lines = [title, ".param vdd=1.8", f".param push_kv={push_kv} push_stop={push_stop}", f".include {RING}", body]
    (tmp_path / "run.sp").write_text("\n".join(lines))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    print(f"test_osc_push: osc bench on the known ring, push_kv={push_kv}")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    figures = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", done.stdout, re.M):
        figures[name] = float(value)
    return figures, done.stdout


def test_known_push_and_sign(tmp_path):
    (tmp_path / "up").mkdir()
    (tmp_path / "down").mkdir()
    rising, _ = run_osc(tmp_path / "up", 0.05)
    falling, _ = run_osc(tmp_path / "down", -0.02)

    # 5 %/V of the band nearest 800 MHz (band 20, 794 MHz), then -2 %/V. The two supplies lie only
    # 0.1 V apart, so a 0.01% timing error in each run shows as about 0.15 %/V.
    assert rising["push_pct_per_v"] == pytest.approx(5.0, abs=0.25)
    assert rising["push_mhz_per_v"] == pytest.approx(0.05 * rising["f_center_mhz"], rel=0.02)
    assert rising["f_center_mhz"] == pytest.approx(1300 * 1.025 ** -20, rel=0.002)
    assert falling["push_pct_per_v"] == pytest.approx(-2.0, abs=0.25)
    assert falling["push_abs_mhz_per_v"] == pytest.approx(-falling["push_mhz_per_v"], rel=1e-4)


def test_ring_that_stops_prints_no_push(tmp_path):
    figures, log = run_osc(tmp_path, 0.05, push_stop=1.82)
    assert "push_mhz_per_v" not in figures and "f_min_mhz" not in figures
    assert "no frequency in gain run" in log

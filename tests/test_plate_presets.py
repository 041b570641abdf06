import json
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "bench", "plate_presets.py")


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


def test_preset_written_from_a_run(tmp_path):
    run_folder = tmp_path / "slow"
    run_folder.mkdir()
    (run_folder / "plates.json").write_text(json.dumps(
        {"corner": "slow", "band": 4, "vi": 0.843, "levels": {"d0_ring1p": 0.47, "b3_ring3n": 0.56}}))
    result = run(str(run_folder), "--out", str(tmp_path / "presets"))
    assert result.returncode == 0, result.stderr
    preset = json.load(open(tmp_path / "presets" / "plates_slow.json"))
    assert preset["band"] == 4 and preset["vi"] == 0.843
    assert preset["levels"] == {"d0_ring1p": 0.47, "b3_ring3n": 0.56}
    assert "plate_presets.py" in preset["generated"]


def test_missing_or_empty_run_fails(tmp_path):
    assert run(str(tmp_path), "--out", str(tmp_path / "presets")).returncode != 0
    (tmp_path / "plates.json").write_text(json.dumps({"corner": "tt", "band": 13, "vi": 0.9, "levels": {}}))
    assert run(str(tmp_path), "--out", str(tmp_path / "presets")).returncode != 0
    (tmp_path / "plates.json").write_text(json.dumps({"corner": "tt", "band": 13, "levels": {"a": 0.1}}))
    assert run(str(tmp_path), "--out", str(tmp_path / "presets")).returncode != 0
    assert not (tmp_path / "presets" / "plates_tt.json").exists()

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

import results  # noqa: E402


def write(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return str(path)


def test_reads_figures_and_keeps_the_last(tmp_path):
    path = write(tmp_path, "loop: band 12\nlocked = 0\nlocked = 1\nphase_error_ps = -32.7\nnoise = nan\n")
    figures = results.read_figures(path)
    assert figures == {"locked": 1.0, "phase_error_ps": -32.7}


def test_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        results.read_figures(str(tmp_path / "absent.log"))


def test_missing_figure_is_reported():
    runs = {"osc": {"f_min_mhz": 202.3}, "loop": {"locked": 1.0}}
    rows, missing = results.table(runs)
    assert "osc.f_max_mhz" in missing and "loop.phase_error_ps" in missing
    assert "osc.f_min_mhz" not in missing
    assert any("| f_min_mhz | 202.3 |" in row for row in rows)

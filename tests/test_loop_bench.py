import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

from loop import bits, parse_rusage, pll_codes  # noqa: E402


def test_bits_most_significant_first():
    assert bits(5, 3) == [1, 0, 1]
    assert bits(20, 6) == [0, 1, 0, 1, 0, 0]


def test_codes_of_the_loop():
    codes = pll_codes(20, 8)
    assert [codes[f"BAND{index}"] for index in (5, 4, 3, 2, 1, 0)] == [0, 1, 0, 1, 0, 0]
    assert [codes[f"NHALF{index}"] for index in (2, 1, 0)] == [0, 0, 0]
    assert [codes[f"IPC{index}"] for index in (3, 2, 1, 0)] == [1, 0, 0, 0]
    assert [codes[f"TRIM{index}"] for index in (3, 2, 1, 0)] == [1, 0, 0, 0]
    assert codes["OUT_EN"] == 1 and codes["PRESET"] == 0 and codes["PD"] == 0
    assert [pll_codes(0, 5)[f"NHALF{index}"] for index in (2, 1, 0)] == [1, 0, 1]


def test_parse_rusage():
    log = "stuff\nTransient timepoints = 638030\n\nTransient analysis time = 66.2473\n"
    assert parse_rusage(log) == (638030, pytest.approx(66.2473))


def test_parse_rusage_missing():
    assert parse_rusage("Transient timepoints = 12\n") == (12, None)
    assert parse_rusage("") == (None, None)


def test_op_failed_reads_the_fallback_note():
    from loop import op_failed
    assert op_failed("Warning: source stepping failed\nNote: Transient op started\n")
    assert not op_failed("Note: Dynamic gmin stepping completed\n")
    assert not op_failed("")


def test_bank_plates_of_the_oscillator_only():
    from loop import bank_plates
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "bank_vco.spice")
    assert bank_plates(path) == ["f0_ring1p", "w5_ring1n"]


def test_bank_plates_missing_or_empty(tmp_path):
    from loop import BenchError, bank_plates
    with pytest.raises(BenchError):
        bank_plates(str(tmp_path / "none.spice"))
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt rcc_vco A B\nR1 A B 1k\n.ends\n")
    with pytest.raises(BenchError):
        bank_plates(str(empty))

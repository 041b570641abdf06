import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))
import pulses  # noqa: E402


def square(edges, stop, step=1e-12):
    """A 0 to 1 V wave toggling at the given times, starting low."""
    time = np.arange(0, stop, step)
    level = np.zeros_like(time)
    for k, at in enumerate(edges):
        level[time >= at] = 1.0 - (k % 2)
    return time, level


def write(path, time, waves):
    columns = []
    for wave in waves:
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns))


def test_shortest_high_and_low_in_both_orders():
    # a 300 ps high among 1 ns pulses, then a 200 ps low
    time, wave = square([1e-9, 1.3e-9, 2.3e-9, 3.3e-9, 3.5e-9, 4.5e-9], 6e-9)
    high, low = pulses.shortest_pulses(time, wave, 0.5, 0, 6e-9)
    assert high == pytest.approx(300e-12, abs=2e-12)
    assert low == pytest.approx(200e-12, abs=2e-12)
    # the same widths in the other order
    time, wave = square([1e-9, 2e-9, 2.2e-9, 2.5e-9, 3.5e-9, 4.5e-9], 6e-9)
    high, low = pulses.shortest_pulses(time, wave, 0.5, 0, 6e-9)
    assert high == pytest.approx(300e-12, abs=2e-12)
    assert low == pytest.approx(200e-12, abs=2e-12)


def test_edges_are_interpolated_and_signed():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    value = np.array([0.0, 1.8, 1.8, 0.0])
    rises, falls = pulses.crossings(time, value, 0.45)
    assert rises == pytest.approx([0.25e-9])
    assert falls == pytest.approx([2.75e-9])
    assert pulses.first_edge(time, value, 0.9, 0, rising=False) == pytest.approx(2.5e-9)


def test_report_from_a_table(tmp_path, capsys):
    time, clock = square([1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9], 8e-9)
    _, acknowledge = square([4.2e-9, 7e-9], 8e-9)
    table = tmp_path / "select.txt"
    write(table, time, [clock * 1.8, acknowledge * 1.8, clock * 1.8, np.full_like(time, 1.8)])
    assert pulses.main([str(table), "--prefix", "case", "--start", "0", "--request", "3.9e-9", "6.5e-9",
                        "--steady", "0", "4.5e-9"]) == 0
    out = capsys.readouterr().out
    assert "case_high_min_ps = 1000.0" in out
    assert "case_steady_low_min_ps = 1000.0" in out
    assert "case_ref_seld_rise_ns = 0.30" in out
    assert "case_ref_seld_fall_ns = 0.50" in out


def test_missing_or_garbled_input_fails(tmp_path, capsys):
    assert pulses.main([str(tmp_path / "none.txt"), "--prefix", "x", "--start", "0"]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0\n1 2 1\n")
    assert pulses.main([str(garbled), "--prefix", "x", "--start", "0"]) == 1
    assert "error" in capsys.readouterr().out


def test_no_acknowledge_fails(tmp_path, capsys):
    time, clock = square([1e-9, 2e-9, 3e-9, 4e-9], 6e-9)
    table = tmp_path / "quiet.txt"
    write(table, time, [clock * 1.8, np.zeros_like(time), clock * 1.8, np.full_like(time, 1.8)])
    assert pulses.main([str(table), "--prefix", "x", "--start", "0", "--request", "1e-9"]) == 1

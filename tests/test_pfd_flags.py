import os
import re
import sys

import numpy as np
import pytest

from rcc.pfd_flags import FIRST_EDGE, REF_PERIOD, REF_START, WALKS, Walk, figures, measure_walk, read_walk
from rcc.waveform import WaveformError

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))
import pfd_flags  # noqa: E402

VDD = 1.8
RESET = 0.3e-9
PULSE_DELAY = 0.1e-9
RAMP = 50e-12
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+)$")
COLUMNS = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(ldnear)", "v(ldfar)", "v(vpfd)"]

# Thresholds in pulse width differ between the sides, so that a swap shows, and
# lie between the widths that the walks step through.
THRESHOLDS = {"near_up": 0.95e-9, "near_dn": 1.09e-9, "far_up": 3.85e-9, "far_dn": 4.18e-9}


def wave(changes, start_level, stop):
    """Breakpoints of a 0/VDD wave that changes level at the given mid-crossings."""
    level = start_level
    points = [(0.0, level * VDD)]
    for moment, new in sorted(changes):
        if new == level:
            continue
        points += [(moment - RAMP / 2, level * VDD), (moment + RAMP / 2, new * VDD)]
        level = new
    points.append((stop, level * VDD))
    return np.array(points)


def flag_level(flag, width, offset, thresholds):
    side = "up" if offset > 0 else "dn"
    if flag == "near":
        return int(width < thresholds[f"near_{side}"])
    return int(width > thresholds[f"far_{side}"])


def synthetic_walk(walk, thresholds=THRESHOLDS, delays=(0.4e-9, 0.4e-9), glitch=None):
    """Columns of one walk as the deck writes them, from a PFD with known flag thresholds.

    delays holds the time from the fall of REF to a change of LD_NEAR and of LD_FAR.
    glitch is (flag, edge index) for a flag that flips for 0.9 ns just before it is read.
    """
    stop = walk.stop()
    edges = FIRST_EDGE + walk.count + 1
    ref_rises = [REF_START + REF_PERIOD * k + RAMP for k in range(edges)]
    ref = [(t, 1) for t in ref_rises] + [(t + 10e-9, 0) for t in ref_rises]
    fb, up, dn, near, far = [], [], [], [], []
    for index in range(walk.count + 1):
        rise = ref_rises[FIRST_EDGE + index]
        offset = walk.planned_offset(index)
        fb += [(rise + offset, 1), (rise + offset + 10e-9, 0)]
        end = max(rise, rise + offset) + PULSE_DELAY + RESET
        up += [(rise + PULSE_DELAY, 1), (end, 0)]
        dn += [(rise + offset + PULSE_DELAY, 1), (end, 0)]
        width = abs(offset) + RESET
        fall = rise + 10e-9
        near.append((fall + delays[0], flag_level("near", width, offset, thresholds)))
        far.append((fall + delays[1], flag_level("far", width, offset, thresholds)))
        if glitch and glitch[1] == index:
            target = near if glitch[0] == "near" else far
            level = target[-1][1]
            target += [(fall + 8.5e-9, 1 - level), (fall + 9.4e-9, level)]
    columns = [wave(ref, 0, stop), wave(fb, 0, stop), wave(up, 0, stop), wave(dn, 0, stop),
               wave(near, 0, stop), wave(far, 1, stop), np.array([(0.0, VDD), (stop, VDD)])]
    time = np.unique(np.concatenate([column[:, 0] for column in columns]))
    table = {"time": time}
    for name, column in zip(COLUMNS, columns):
        table[name] = np.interp(time, column[:, 0], column[:, 1])
    return table


def expected_threshold(walk, threshold, side):
    """Mean width of the two edges around the threshold, from the stimulus alone."""
    offsets = np.array([walk.planned_offset(index) for index in range(walk.count)])
    widths = np.abs(offsets) + RESET
    own = offsets > 0 if side == "up" else offsets < 0
    below = widths[own & (widths < threshold)].max()
    above = widths[own & (widths > threshold)].min()
    return (below + above) / 2 * 1e9


def all_walks(**options):
    return [measure_walk(synthetic_walk(walk, **options), walk) for walk in WALKS]


def write_table(path, table, names=COLUMNS):
    data = np.column_stack([table["time"]] + [table[name] for name in COLUMNS])
    np.savetxt(path, data, header=" ".join(["time"] + list(names)), comments="", fmt="%.9e")


def write_folder(folder, tables, names=COLUMNS):
    for index, table in enumerate(tables):
        write_table(folder / f"walk{index}.txt", table, names)


def run_script(folder, capsys):
    code = pfd_flags.main(["pfd_flags.py", str(folder)])
    out = capsys.readouterr().out
    values = {}
    for line in out.splitlines():
        figure = FIGURE.match(line)
        if figure:
            values[figure.group(1)] = float(figure.group(2))
    return code, values, out


@pytest.mark.parametrize("thresholds", [
    THRESHOLDS,
    {"near_up": 0.62e-9, "near_dn": 0.51e-9, "far_up": 2.95e-9, "far_dn": 5.2e-9},
])
def test_known_thresholds(thresholds):
    print("thresholds", thresholds)
    values, problems = figures(all_walks(thresholds=thresholds))
    assert problems == []
    assert values["near_threshold_up_ns"] == pytest.approx(
        expected_threshold(WALKS[0], thresholds["near_up"], "up"), abs=1e-4)
    assert values["near_threshold_dn_ns"] == pytest.approx(
        expected_threshold(WALKS[0], thresholds["near_dn"], "dn"), abs=1e-4)
    assert values["far_threshold_up_ns"] == pytest.approx(
        expected_threshold(WALKS[1], thresholds["far_up"], "up"), abs=1e-4)
    assert values["far_threshold_dn_ns"] == pytest.approx(
        expected_threshold(WALKS[2], thresholds["far_dn"], "dn"), abs=1e-4)

    # within half a step of the flag's own threshold, so a factor of 2 or a swapped side shows
    for name, walk in (("near_up", WALKS[0]), ("near_dn", WALKS[0]), ("far_up", WALKS[1]), ("far_dn", WALKS[2])):
        flag, side = name.split("_")
        measured = values[f"{flag}_threshold_{side}_ns"]
        assert abs(measured - thresholds[name] * 1e9) <= walk.step * 1e9 / 2 + 1e-6
    assert values["near_changes"] == 2
    assert values["far_changes"] == 2


def test_edges_follow_the_stimulus():
    result = measure_walk(synthetic_walk(WALKS[0]), WALKS[0])
    offsets = [edge.offset for edge in result.edges]
    widths = [edge.width for edge in result.edges]
    planned = [WALKS[0].planned_offset(index) for index in range(WALKS[0].count)]
    assert offsets == pytest.approx(planned, abs=1e-13)
    assert widths == pytest.approx(np.abs(planned) + RESET, abs=1e-13)


def test_states_before_and_at_enable():
    values, _ = figures(all_walks())
    assert values["near_while_disabled"] == 0
    assert values["far_while_disabled"] == 3
    assert values["near_first_edge_after_enable"] == 0
    assert values["far_first_edge_after_enable"] == 3
    assert values["unlatched_reads"] == 0


def test_flag_delay_is_the_larger_in_both_orders():
    for delays in ((0.4e-9, 1.2e-9), (1.2e-9, 0.4e-9)):
        print("delays", delays)
        values, problems = figures(all_walks(delays=delays))
        assert problems == []
        assert values["flag_delay_ps"] == pytest.approx(1200.0, abs=0.01)
    values, _ = figures(all_walks(delays=(0.25e-9, 0.25e-9)))
    assert values["flag_delay_ps"] == pytest.approx(250.0, abs=0.01)


def test_flag_delay_on_an_edge_where_both_flags_change():
    # equal thresholds make LD_NEAR fall and LD_FAR rise on the same edge
    thresholds = dict(THRESHOLDS, near_up=THRESHOLDS["far_up"])
    for delays in ((0.4e-9, 1.2e-9), (1.2e-9, 0.4e-9)):
        print("delays", delays)
        result = measure_walk(synthetic_walk(WALKS[1], thresholds=thresholds, delays=delays), WALKS[1])
        changed = [edge.delay for edge in result.edges if np.isfinite(edge.delay)]
        assert changed == pytest.approx([1.2e-9], abs=1e-15)


def test_width_is_the_wider_pulse_in_both_orders():
    # REF leading makes UP the wider pulse, DIVCLK leading makes DN the wider one
    result = measure_walk(synthetic_walk(WALKS[0]), WALKS[0])
    leading = [edge for edge in result.edges if edge.offset > 0.5e-9]
    lagging = [edge for edge in result.edges if edge.offset < -0.5e-9]
    assert leading and lagging
    for edge in leading + lagging:
        assert edge.width == pytest.approx(abs(edge.offset) + RESET, abs=1e-13)


def test_a_flag_that_moves_within_its_period_is_unlatched():
    for flag, walk_index in (("near", 0), ("far", 1)):
        print("glitch on", flag)
        walk = WALKS[walk_index]
        results = all_walks()
        results[walk_index] = measure_walk(synthetic_walk(walk, glitch=(flag, 10)), walk)
        values, _ = figures(results)
        assert values["unlatched_reads"] == 1


def test_swapped_flags_fail():
    tables = [synthetic_walk(walk) for walk in WALKS]
    results = []
    for table, walk in zip(tables, WALKS):
        table["v(ldnear)"], table["v(ldfar)"] = table["v(ldfar)"], table["v(ldnear)"]
        results.append(measure_walk(table, walk))
    _, problems = figures(results)
    assert problems
    assert any("LD_NEAR is high on the wider side" in problem for problem in problems)
    assert any("LD_FAR is high on the narrower side" in problem for problem in problems)


def test_inverted_flag_fails():
    results = []
    for walk in WALKS:
        table = synthetic_walk(walk)
        table["v(ldnear)"] = VDD - table["v(ldnear)"]
        results.append(measure_walk(table, walk))
    _, problems = figures(results)
    assert any("LD_NEAR is high on the wider side" in problem for problem in problems)


def test_swapped_clocks_fail():
    table = synthetic_walk(WALKS[1])
    table["v(ref)"], table["v(fb)"] = table["v(fb)"], table["v(ref)"]
    with pytest.raises(WaveformError):
        measure_walk(table, WALKS[1])


def test_swapped_pulses_fail():
    table = synthetic_walk(WALKS[1])
    table["v(up)"], table["v(dn)"] = table["v(dn)"], table["v(up)"]
    with pytest.raises(WaveformError, match="rises"):
        measure_walk(table, WALKS[1])


def test_tables_in_the_wrong_order_fail():
    with pytest.raises(WaveformError, match="offset"):
        measure_walk(synthetic_walk(WALKS[2]), WALKS[1])


def test_an_edge_out_of_step_fails():
    # the walk read as if it started one step later
    walk = WALKS[0]
    later = Walk(walk.start + walk.step, walk.step, walk.count)
    with pytest.raises(WaveformError, match="offset"):
        measure_walk(synthetic_walk(walk), later)


def test_a_flag_that_never_changes_fails():
    thresholds = dict(THRESHOLDS, far_dn=9e-9)
    values, problems = figures(all_walks(thresholds=thresholds))
    assert values["far_threshold_dn_ns"] is None
    assert values["far_changes"] == 1
    assert problems == ["LD_FAR changes 0 times with DIVCLK leading, once expected"]


def test_a_flag_that_changes_twice_fails():
    results = all_walks()
    edge = results[0].edges[5]
    edge.near = not edge.near
    _, problems = figures(results)
    assert any("LD_NEAR changes 3 times with REF leading" in problem for problem in problems)


def test_short_run_fails():
    table = synthetic_walk(WALKS[0])
    keep = table["time"] < WALKS[0].stop() - 15e-9
    with pytest.raises(WaveformError, match="ends at"):
        measure_walk({name: column[keep] for name, column in table.items()}, WALKS[0])


def test_missing_pulse_fails():
    table = synthetic_walk(WALKS[0])
    table["v(dn)"] = np.zeros_like(table["v(dn)"])
    with pytest.raises(WaveformError, match="v\\(dn\\)"):
        measure_walk(table, WALKS[0])


def test_wrong_supply_fails():
    table = synthetic_walk(WALKS[0])
    table["v(vpfd)"] = np.zeros_like(table["v(vpfd)"])
    with pytest.raises(WaveformError, match="supply"):
        measure_walk(table, WALKS[0])


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_walk(str(tmp_path / "walk0.txt"), WALKS[0])
    path = tmp_path / "walk0.txt"
    write_table(path, synthetic_walk(WALKS[0]))
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="not a number"):
        read_walk(str(path), WALKS[0])
    write_table(path, synthetic_walk(WALKS[0]), [name if name != "v(ldfar)" else "v(ld_far)" for name in COLUMNS])
    with pytest.raises(WaveformError, match="lacks v\\(ldfar\\)"):
        read_walk(str(path), WALKS[0])


def test_script_prints_the_figures(tmp_path, capsys):
    write_folder(tmp_path, [synthetic_walk(walk) for walk in WALKS])
    code, values, out = run_script(tmp_path, capsys)
    assert code == 0
    for name in ("near_threshold_up_ns", "near_threshold_dn_ns", "far_threshold_up_ns", "far_threshold_dn_ns",
                 "near_changes", "far_changes", "unlatched_reads", "flag_delay_ps", "near_while_disabled",
                 "far_while_disabled", "near_first_edge_after_enable", "far_first_edge_after_enable"):
        assert name in values
    assert values["far_threshold_up_ns"] == pytest.approx(expected_threshold(WALKS[1], 3.85e-9, "up"), abs=1e-4)
    assert out.count("\nedge ") == sum(walk.count for walk in WALKS)
    assert "error" not in out


def test_script_fails_on_a_missing_table(tmp_path, capsys):
    write_folder(tmp_path, [synthetic_walk(walk) for walk in WALKS[:2]])
    code, values, out = run_script(tmp_path, capsys)
    assert code == 1
    assert "pfd_flags: error: cannot read" in out
    assert not values


def test_script_fails_on_a_failed_simulation(tmp_path, capsys):
    write_folder(tmp_path, [synthetic_walk(walk) for walk in WALKS])
    (tmp_path / "run.log").write_text("walk 1\nError: timestep too small; time = 4.2e-07\n")
    code, values, out = run_script(tmp_path, capsys)
    assert code == 1
    assert "the simulation failed" in out
    assert not values


def test_script_passes_a_recovered_gmin_step(tmp_path, capsys):
    write_folder(tmp_path, [synthetic_walk(walk) for walk in WALKS])
    (tmp_path / "run.log").write_text("Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n")
    code, _, _ = run_script(tmp_path, capsys)
    assert code == 0


def test_script_fails_without_a_threshold(tmp_path, capsys):
    # LD_NEAR never high with REF leading, so it rises on the first DIVCLK-leading edge
    thresholds = dict(THRESHOLDS, near_up=0.1e-9)
    write_folder(tmp_path, [synthetic_walk(walk, thresholds=thresholds) for walk in WALKS])
    code, values, out = run_script(tmp_path, capsys)
    assert code == 1
    assert "near_threshold_up_ns" not in values
    assert "near_threshold_dn_ns" not in values
    assert values["near_changes"] == 2
    assert values["far_threshold_up_ns"] == pytest.approx(expected_threshold(WALKS[1], 3.85e-9, "up"), abs=1e-4)
    assert "pfd_flags: error: LD_NEAR changes 0 times with REF leading" in out
    assert "pfd_flags: error: LD_NEAR changes 2 times with DIVCLK leading" in out

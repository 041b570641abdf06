import csv
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import filter_post  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "filter_post")
FIGURES = ("step_untrimmed_mv", "step_mv", "step_pulse_mv", "step_slow_mv", "slow_events", "slow_missed", "slow_partial", "slow_rate_min_pct",
           "slow_rate_max_pct", "trim_code", "trim_codes_visited", "cap_ratio", "ceff_pf", "fine_up_mv", "fine_down_mv")

# Each case holds the codes that the trim visits from the reset code, in its order
ANSWERS = {
    "trim_low": {"step_untrimmed_mv": 0.35, "step_mv": 0.12, "step_pulse_mv": 0.05, "step_slow_mv": 0.12,
                 "trim_code": 5, "trim_codes_visited": 3, "cap_ratio": 23.0},
    "trim_high": {"step_untrimmed_mv": 0.35, "step_mv": 0.15, "step_pulse_mv": 0.15, "step_slow_mv": 0.06,
                  "trim_code": 10, "trim_codes_visited": 3, "cap_ratio": 22.25},
}


def copy_case(tmp_path, name):
    folder = tmp_path / name
    shutil.copytree(os.path.join(CASES, name), folder)
    return folder


def rewrite(path, change):
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    rows = [rows[0]] + [change(row) for row in rows[1:]]
    with open(path, "w", newline="") as handle:
        csv.writer(handle).writerows(rows)


def drop_rows(path, keep):
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    rows = [rows[0]] + [row for row in rows[1:] if keep(row)]
    with open(path, "w", newline="") as handle:
        csv.writer(handle).writerows(rows)


def run(folder, capsys):
    code = filter_post.main(["filter_post.py", str(folder)])
    out = capsys.readouterr().out
    figures = {}
    for line in out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return code, figures


def check(figures, expected):
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value), name


def failure(folder, capsys):
    code = filter_post.main(["filter_post.py", str(folder)])
    captured = capsys.readouterr()
    assert code != 0
    assert not any(line.startswith(FIGURES) for line in captured.out.splitlines())
    return captured.err


@pytest.mark.parametrize("name", sorted(ANSWERS))
def test_known_answer(tmp_path, capsys, name):
    folder = copy_case(tmp_path, name)
    if name == "trim_high":
        rewrite(folder / "filter_cap.csv", lambda row: [row[0], "44.5", row[2]])
    code, figures = run(folder, capsys)
    assert code == 0
    check(figures, ANSWERS[name])
    assert figures["slow_events"] == 8
    assert figures["slow_rate_min_pct"] == pytest.approx(90)


def test_trim_follows_the_counts_not_the_smallest_step(tmp_path, capsys):
    # Code 4 has the smaller worst step, but the counts stop the trim at code 5
    folder = copy_case(tmp_path, "trim_low")
    with open(folder / "filter_events.csv", "a") as handle:
        handle.write("4,0.01,-0.01,-293,293,281,281,6.2,6.2\n")
    code, figures = run(folder, capsys)
    assert code == 0
    assert figures["trim_code"] == 5


def test_gain_sets_the_counts(tmp_path, capsys):
    # Half the gain halves the counts: 8 moves by one code to 7, which was not run
    folder = copy_case(tmp_path, "trim_low")
    rewrite(folder / "filter_fine.csv", lambda row: [row[0], row[1], "22.5"] + row[3:])
    assert "code 7" in failure(folder, capsys)


def test_unequal_fine_steps_enter_the_counts(tmp_path, capsys):
    # A fine up step of half the size doubles the high count at code 8: shift 3 to code 5 directly
    folder = copy_case(tmp_path, "trim_low")
    rewrite(folder / "filter_fine.csv", lambda row: ["9"] + row[1:])
    rewrite(folder / "filter_events.csv", lambda row: row[:4] + ["293"] + row[5:])
    code, figures = run(folder, capsys)
    assert code == 0
    assert figures["trim_code"] == 5
    assert figures["trim_codes_visited"] == 2


@pytest.mark.parametrize("name", sorted(ANSWERS))
def test_worst_pulse_event_in_either_column(tmp_path, capsys, name):
    folder = copy_case(tmp_path, name)
    chosen = str(int(ANSWERS[name]["trim_code"]))
    rewrite(folder / "filter_events.csv",
            lambda row: [row[0], str(-float(row[2])), str(-float(row[1]))] + row[3:] if row[0] == chosen else row)
    code, figures = run(folder, capsys)
    assert code == 0
    assert figures["step_pulse_mv"] == pytest.approx(ANSWERS[name]["step_pulse_mv"])


@pytest.mark.parametrize("worst_row", [0, 7])
def test_worst_slow_event_in_any_row(tmp_path, capsys, worst_row):
    folder = copy_case(tmp_path, "trim_low")
    rows = iter(range(8))
    rewrite(folder / "filter_slow.csv",
            lambda row: row[:6] + (["-0.9"] if next(rows) == worst_row else ["0.01"]) + row[7:])
    code, figures = run(folder, capsys)
    assert code == 0
    assert figures["step_slow_mv"] == pytest.approx(0.9)
    assert figures["step_mv"] == pytest.approx(0.9)


def test_reset_code_steps_print_untrimmed(tmp_path, capsys):
    # The same difference of the two steps keeps the counts and so the trim's path
    folder = copy_case(tmp_path, "trim_low")
    rewrite(folder / "filter_events.csv", lambda row: [row[0], "0.1", "-0.5"] + row[3:] if row[0] == "8" else row)
    code, figures = run(folder, capsys)
    assert code == 0
    assert figures["step_untrimmed_mv"] == pytest.approx(0.5)
    assert figures["trim_code"] == 5


def test_skipped_slow_approach_fails(tmp_path, capsys):
    folder = copy_case(tmp_path, "trim_low")
    (folder / "filter_slow.csv").write_text(",".join(filter_post.SLOW_COLUMNS) + "\nskipped\n")
    failure(folder, capsys)


@pytest.mark.parametrize("text", ["skipped\n", "{header}\nskipped\n{row}\n", "{header}\nskip\n"])
def test_garbled_skip_fails(tmp_path, capsys, text):
    folder = copy_case(tmp_path, "trim_low")
    path = folder / "filter_slow.csv"
    row = path.read_text().splitlines()[1]
    path.write_text(text.format(header=",".join(filter_post.SLOW_COLUMNS), row=row))
    failure(folder, capsys)


@pytest.mark.parametrize("missed_row", [2, 7])
def test_missed_approach_withholds_the_step(tmp_path, capsys, missed_row):
    # The row's figure must fail where an approach was missed, so step_mv is left out and the rest printed
    folder = copy_case(tmp_path, "trim_low")
    rows = iter(range(8))
    rewrite(folder / "filter_slow.csv", lambda row: row[:4] + ["missed"] * 4 if next(rows) == missed_row else row)
    code = filter_post.main(["filter_post.py", str(folder)])
    captured = capsys.readouterr()
    names = [line.split(" = ")[0] for line in captured.out.splitlines() if " = " in line]
    assert code == 0
    assert "step_mv" not in names and "step_slow_mv" not in names
    assert {"step_pulse_mv", "slow_missed", "cap_ratio"} <= set(names)
    assert "slow_missed = 1" in captured.out
    assert "slow_events = 7" in captured.out
    assert "missed" in captured.err


def slow_rows(steps, vcp_steps=None):
    vcp_steps = vcp_steps or [280] * len(steps)
    return {(1.71, 1, target): {"step_mv": step, "vcp_step_mv": vcp}
            for target, step, vcp in zip((1.0, 0.1), steps, vcp_steps)}


@pytest.mark.parametrize("pulse, slow_steps, worst", [(0.3, [0.1, -0.2], 0.3), (0.1, [0.05, -0.3], 0.3),
                                                      (-0.4, [0.2, 0.1], 0.4), (0.2, [0.1, 0.7], 0.7)])
def test_worst_event_takes_either_kind(pulse, slow_steps, worst):
    print(f"worst of {pulse} and {slow_steps}")
    assert filter_post.worst_event(pulse, slow_rows(slow_steps)) == pytest.approx(worst)


@pytest.mark.parametrize("pulse, slow", [(0.1, {}), (0.1, {(1.71, 1, 1.0): None}), (0.1, slow_rows([float("nan")])),
                                         (0.1, slow_rows(["0.1S"])), (None, slow_rows([0.1])), (float("inf"), slow_rows([0.1])),
                                         (0.1, slow_rows([0.1, 0.2], [280, 13])), (0.1, slow_rows([0.1], [-600])),
                                         (0.1, slow_rows([0.1], ["nan"]))])
def test_worst_event_refuses_missing_or_garbled(pulse, slow):
    print(f"worst of {pulse} and {slow}")
    with pytest.raises(filter_post.ResultError):
        filter_post.worst_event(pulse, slow)


def test_partial_event_withholds_the_step(tmp_path, capsys):
    # An event that moved Vcp by 13 mV is no recentring step, however small its step on Vi
    folder = copy_case(tmp_path, "trim_low")
    rows = iter(range(8))
    rewrite(folder / "filter_slow.csv", lambda row: row[:7] + ["13.2"] if next(rows) == 5 else row)
    code = filter_post.main(["filter_post.py", str(folder)])
    captured = capsys.readouterr()
    assert code == 0
    assert "step_mv = " not in captured.out and "step_slow_mv" not in captured.out
    assert "slow_partial = 1" in captured.out
    assert "13.2 mV" in captured.err


def test_garbled_slow_step_fails(tmp_path, capsys):
    folder = copy_case(tmp_path, "trim_low")
    rows = iter(range(8))
    rewrite(folder / "filter_slow.csv", lambda row: row[:6] + ["0.1S"] + row[7:] if next(rows) == 4 else row)
    failure(folder, capsys)


def test_partly_missed_row_fails(tmp_path, capsys):
    folder = copy_case(tmp_path, "trim_low")
    rows = iter(range(8))
    rewrite(folder / "filter_slow.csv", lambda row: row[:4] + ["missed"] * 3 + row[7:] if next(rows) == 2 else row)
    failure(folder, capsys)


def test_garbled_number_fails(tmp_path, capsys):
    code, figures = run(copy_case(tmp_path, "garbled"), capsys)
    assert code != 0
    assert not set(FIGURES) & set(figures)


@pytest.mark.parametrize("name, missing", [("trim_low", "6"), ("trim_low", "5"), ("trim_high", "9"), ("trim_high", "10")])
def test_unfinished_search_fails(tmp_path, capsys, name, missing):
    folder = copy_case(tmp_path, name)
    drop_rows(folder / "filter_events.csv", lambda row: row[0] != missing)
    assert "did not finish" in failure(folder, capsys)


def test_slow_events_at_another_code_fail(tmp_path, capsys):
    folder = copy_case(tmp_path, "trim_low")
    rewrite(folder / "filter_slow.csv", lambda row: ["8"] + row[1:])
    assert "chosen code" in failure(folder, capsys)


@pytest.mark.parametrize("row_number, rate, cycles", [(2, "3.5", "8"), (2, "0.2", "8"), (2, "0.9", "1"), (2, "-0.9", "8"),
                                                     (3, "0.6", "8"), (3, "0.005", "8"), (3, "0.09", "1")])
def test_fast_or_early_approach_fails(tmp_path, capsys, row_number, rate, cycles):
    folder = copy_case(tmp_path, "trim_low")
    rows = iter(range(8))
    rewrite(folder / "filter_slow.csv", lambda row: row[:4] + [rate, cycles] + row[6:] if next(rows) == row_number else row)
    failure(folder, capsys)


def test_slower_approach_within_half_a_millivolt_counts(tmp_path, capsys):
    folder = copy_case(tmp_path, "trim_low")
    rows = iter(range(8))
    rewrite(folder / "filter_slow.csv", lambda row: row[:4] + ["0.45"] + row[5:] if next(rows) == 3 else row)
    code, figures = run(folder, capsys)
    assert code == 0


@pytest.mark.parametrize("code_text", ["16", "-1", "2.5", "6"])
def test_bad_code_fails(tmp_path, capsys, code_text):
    folder = copy_case(tmp_path, "trim_low")
    rewrite(folder / "filter_events.csv", lambda row: [code_text] + row[1:] if row[0] == "5" else row)
    failure(folder, capsys)


@pytest.mark.parametrize("damage", ["no_events", "no_caps", "no_fine", "no_slow", "header_only", "missing_reset_code",
                                    "short_row", "zero_cap", "nan", "slow_row_missing", "slow_row_doubled",
                                    "negative_fine"])
def test_incomplete_input_fails(tmp_path, capsys, damage):
    folder = copy_case(tmp_path, "trim_low")
    events = folder / "filter_events.csv"
    slow = folder / "filter_slow.csv"
    if damage in ("no_events", "no_caps", "no_fine", "no_slow"):
        (folder / f"filter_{damage[3:].replace('caps', 'cap')}.csv").unlink()
    elif damage == "header_only":
        events.write_text(events.read_text().splitlines(keepends=True)[0])
    elif damage == "missing_reset_code":
        drop_rows(events, lambda row: row[0] != "8")
    elif damage == "short_row":
        rewrite(events, lambda row: row[:3] if row[0] == "8" else row)
    elif damage == "zero_cap":
        rewrite(folder / "filter_cap.csv", lambda row: [row[0], row[1], "0"])
    elif damage == "nan":
        rewrite(events, lambda row: [row[0], "nan"] + row[2:] if row[0] == "8" else row)
    elif damage == "slow_row_missing":
        rows = iter(range(8))
        drop_rows(slow, lambda row: next(rows) != 3)
    elif damage == "slow_row_doubled":
        rewrite(slow, lambda row: [row[0], "1.71"] + row[2:])
    elif damage == "negative_fine":
        rewrite(folder / "filter_fine.csv", lambda row: [row[0], "-18"] + row[2:])
    code, figures = run(folder, capsys)
    assert code != 0
    assert not set(FIGURES) & set(figures)


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert filter_post.main(["filter_post.py"]) != 0

import csv
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import filter_post  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "filter_post")
FIGURES = ("step_untrimmed_mv", "step_mv", "trim_code", "cap_ratio", "ceff_pf", "codes_run")

# Each search case holds the codes that the deck's bisection runs, in its order
SEARCHES = {
    "search_low": {"step_untrimmed_mv": 0.75, "step_mv": 0.1, "trim_code": 5, "cap_ratio": 23.0, "codes_run": 6},
    "search_high": {"step_untrimmed_mv": 0.65, "step_mv": 0.15, "trim_code": 11, "cap_ratio": 22.25, "codes_run": 6},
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


def run(folder, capsys):
    code = filter_post.main(["filter_post.py", str(folder)])
    out = capsys.readouterr().out
    figures = {}
    for line in out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return code, figures


def drop_codes(path, codes):
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    rows = [rows[0]] + [row for row in rows[1:] if int(row[0]) not in codes]
    with open(path, "w", newline="") as handle:
        csv.writer(handle).writerows(rows)


def check(figures, expected):
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value), name


def failure(folder, capsys):
    code = filter_post.main(["filter_post.py", str(folder)])
    captured = capsys.readouterr()
    assert code != 0
    assert not any(line.startswith(FIGURES) for line in captured.out.splitlines())
    return captured.err


def test_known_answer(tmp_path, capsys):
    code, figures = run(copy_case(tmp_path, "known"), capsys)
    assert code == 0
    assert figures["step_untrimmed_mv"] == pytest.approx(0.75)
    assert figures["step_mv"] == pytest.approx(0.1)
    assert figures["trim_code"] == 5
    assert figures["cap_ratio"] == pytest.approx(23.0)
    assert figures["codes_run"] == 16


def test_worst_event_in_either_order(tmp_path, capsys):
    folder = copy_case(tmp_path, "known")
    rewrite(folder / "filter_events.csv", lambda row: [row[0], row[2], row[1]] + row[3:])
    rewrite(folder / "filter_cap.csv", lambda row: [row[1], row[0], row[2]])
    code, figures = run(folder, capsys)
    assert code == 0
    assert figures["step_untrimmed_mv"] == pytest.approx(0.75)
    assert figures["step_mv"] == pytest.approx(0.1)
    assert figures["trim_code"] == 5
    assert figures["cap_ratio"] == pytest.approx(23.0)


def test_steps_of_either_sign_print_as_magnitudes(tmp_path, capsys):
    folder = copy_case(tmp_path, "known")
    rewrite(folder / "filter_events.csv", lambda row: [row[0], str(-float(row[1])), str(-float(row[2]))] + row[3:])
    code, figures = run(folder, capsys)
    assert code == 0
    assert figures["step_untrimmed_mv"] == pytest.approx(0.75)
    assert figures["step_mv"] == pytest.approx(0.1)


@pytest.mark.parametrize("name", sorted(SEARCHES))
def test_search_answer(tmp_path, capsys, name):
    code, figures = run(copy_case(tmp_path, name), capsys)
    assert code == 0
    check(figures, SEARCHES[name])


@pytest.mark.parametrize("name", sorted(SEARCHES))
def test_search_worst_event_in_either_order(tmp_path, capsys, name):
    folder = copy_case(tmp_path, name)
    rewrite(folder / "filter_events.csv", lambda row: [row[0], row[2], row[1]] + row[3:])
    rewrite(folder / "filter_cap.csv", lambda row: [row[1], row[0], row[2]])
    code, figures = run(folder, capsys)
    assert code == 0
    check(figures, SEARCHES[name])


@pytest.mark.parametrize("name, tied, trim", [("search_low", "6", 6), ("search_high", "10", 10)])
def test_tie_goes_towards_reset_code(tmp_path, capsys, name, tied, trim):
    folder = copy_case(tmp_path, name)
    step = SEARCHES[name]["step_mv"]
    rewrite(folder / "filter_events.csv", lambda row: [row[0], str(-step), str(step)] + row[3:] if row[0] == tied else row)
    code, figures = run(folder, capsys)
    assert code == 0
    assert figures["trim_code"] == trim
    assert figures["step_mv"] == pytest.approx(step)


def test_garbled_number_fails(tmp_path, capsys):
    code, figures = run(copy_case(tmp_path, "garbled"), capsys)
    assert code != 0
    assert not set(FIGURES) & set(figures)


@pytest.mark.parametrize("name, missing", [("search_low", 4), ("search_low", 6), ("search_high", 10), ("search_high", 12)])
def test_unfinished_search_fails(tmp_path, capsys, name, missing):
    folder = copy_case(tmp_path, name)
    drop_codes(folder / "filter_events.csv", {missing})
    assert "did not finish" in failure(folder, capsys)


@pytest.mark.parametrize("name", sorted(SEARCHES))
def test_search_without_reset_code_fails(tmp_path, capsys, name):
    folder = copy_case(tmp_path, name)
    drop_codes(folder / "filter_events.csv", {8})
    assert "reset code 8" in failure(folder, capsys)


@pytest.mark.parametrize("code_text", ["16", "-1", "2.5", "5"])
def test_bad_code_fails(tmp_path, capsys, code_text):
    folder = copy_case(tmp_path, "search_low")
    rewrite(folder / "filter_events.csv", lambda row: [code_text] + row[1:] if row[0] == "3" else row)
    failure(folder, capsys)


@pytest.mark.parametrize("damage", ["no_events", "no_caps", "header_only", "missing_reset_code", "doubled_code", "short_row", "zero_cap", "nan"])
def test_incomplete_input_fails(tmp_path, capsys, damage):
    folder = copy_case(tmp_path, "known")
    events = folder / "filter_events.csv"
    caps = folder / "filter_cap.csv"
    if damage == "no_events":
        events.unlink()
    elif damage == "no_caps":
        caps.unlink()
    elif damage == "header_only":
        events.write_text(events.read_text().splitlines(keepends=True)[0])
    elif damage == "missing_reset_code":
        drop_codes(events, {8})
    elif damage == "doubled_code":
        rewrite(events, lambda row: ["3"] + row[1:] if row[0] == "4" else row)
    elif damage == "short_row":
        rewrite(events, lambda row: row[:3] if row[0] == "8" else row)
    elif damage == "zero_cap":
        rewrite(caps, lambda row: [row[0], row[1], "0"])
    elif damage == "nan":
        rewrite(events, lambda row: [row[0], "nan"] + row[2:] if row[0] == "8" else row)
    code, figures = run(folder, capsys)
    assert code != 0
    assert not set(FIGURES) & set(figures)


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert filter_post.main(["filter_post.py"]) != 0

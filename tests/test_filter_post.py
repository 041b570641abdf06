import csv
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import filter_post  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "filter_post")
FIGURES = ("step_untrimmed_mv", "step_mv", "trim_code", "cap_ratio")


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


def test_known_answer(tmp_path, capsys):
    code, figures = run(copy_case(tmp_path, "known"), capsys)
    assert code == 0
    assert figures["step_untrimmed_mv"] == pytest.approx(0.75)
    assert figures["step_mv"] == pytest.approx(0.1)
    assert figures["trim_code"] == 5
    assert figures["cap_ratio"] == pytest.approx(23.0)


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


def test_garbled_number_fails(tmp_path, capsys):
    code, figures = run(copy_case(tmp_path, "garbled"), capsys)
    assert code != 0
    assert not set(FIGURES) & set(figures)


@pytest.mark.parametrize("damage", ["no_events", "no_caps", "missing_code", "doubled_code", "short_row", "zero_cap", "nan"])
def test_incomplete_input_fails(tmp_path, capsys, damage):
    folder = copy_case(tmp_path, "known")
    events = folder / "filter_events.csv"
    caps = folder / "filter_cap.csv"
    if damage == "no_events":
        events.unlink()
    elif damage == "no_caps":
        caps.unlink()
    elif damage == "missing_code":
        events.write_text("".join(events.read_text().splitlines(keepends=True)[:-1]))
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

#!/usr/bin/env python3
"""Filter bench results: the VI step per DC-control event before and after trim, and the capacitance ratio."""
import csv
import math
import os
import sys

CODES = 16
RESET_CODE = 8
EVENT_COLUMNS = ["code", "step_down_mv", "step_up_mv", "qrc_down_fc", "qrc_up_fc", "qcomp_down_fc", "qcomp_up_fc"]
CAP_COLUMNS = ["ceff_up_pf", "ceff_down_pf", "cdrawn_pf"]


class ResultError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ResultError(f"{where}: not a number: {text!r}")
    if not math.isfinite(value):
        raise ResultError(f"{where}: not finite: {text!r}")
    return value


def read_rows(path, columns):
    if not os.path.isfile(path):
        raise ResultError(f"missing {path}")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != columns:
            raise ResultError(f"{path}: header {header} is not {columns}")
        rows = []
        for line, fields in enumerate(reader, start=2):
            if len(fields) != len(columns):
                raise ResultError(f"{path}:{line}: {len(fields)} fields, expected {len(columns)}")
            rows.append({name: number(text, f"{path}:{line}") for name, text in zip(columns, fields)})
    return rows


def read_events(path):
    rows = read_rows(path, EVENT_COLUMNS)
    events = {}
    for row in rows:
        code = row["code"]
        if code != int(code) or not 0 <= code < CODES:
            raise ResultError(f"{path}: code {code:g} is not a whole number from 0 to {CODES - 1}")
        if int(code) in events:
            raise ResultError(f"{path}: code {int(code)} appears twice")
        events[int(code)] = row
    if RESET_CODE not in events:
        raise ResultError(f"{path}: the reset code {RESET_CODE} was not run")
    return events


def read_caps(path):
    rows = read_rows(path, CAP_COLUMNS)
    if len(rows) != 1:
        raise ResultError(f"{path}: {len(rows)} rows, expected one")
    caps = rows[0]
    if min(caps.values()) <= 0:
        raise ResultError(f"{path}: a capacitance is not positive: {caps}")
    return caps


def worst_step(row):
    return max(abs(row["step_down_mv"]), abs(row["step_up_mv"]))


def trim_search(events):
    """Pick the code with the smallest worst step; a tie goes to the code nearer the reset code."""
    best = min(events, key=lambda code: (worst_step(events[code]), abs(code - RESET_CODE), code))

    # Require both neighbours, because the deck's search runs only part of the codes
    for neighbour in (best - 1, best + 1):
        if not 0 <= neighbour < CODES:
            continue
        if neighbour not in events:
            raise ResultError(f"code {neighbour}, next to the best code {best}, was not run, so the search did not finish")
    return best


def figures(events, caps):
    best = trim_search(events)
    ceff = min(caps["ceff_up_pf"], caps["ceff_down_pf"])
    return {
        "step_untrimmed_mv": worst_step(events[RESET_CODE]),
        "step_mv": worst_step(events[best]),
        "trim_code": best,
        "cap_ratio": ceff / caps["cdrawn_pf"],
        "ceff_pf": ceff,
        "codes_run": len(events),
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("filter_post: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    print(f"filter_post: reading {folder}")
    try:
        events = read_events(os.path.join(folder, "filter_events.csv"))
        caps = read_caps(os.path.join(folder, "filter_cap.csv"))
        results = figures(events, caps)
    except ResultError as error:
        print(f"filter_post: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

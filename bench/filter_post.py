#!/usr/bin/env python3
"""Filter bench results: the VI step per DC-control event before and after trim, and the capacitance ratio."""
import csv
import math
import os
import sys

CODES = 16
RESET_CODE = 8
STEP_LIMIT = 6
COUPLES = 4
EVENT_COLUMNS = ["code", "step_down_mv", "step_up_mv", "vcp_down_mv", "vcp_up_mv",
                 "qrc_down_fc", "qrc_up_fc", "qcomp_down_fc", "qcomp_up_fc"]
FINE_COLUMNS = ["fine_up_mv", "fine_down_mv", "gain", "fine_up_first_mv", "fine_down_first_mv",
                "vi_fine_up_mv", "vi_fine_down_mv"]
SLOW_COLUMNS = ["code", "supply_v", "direction", "target_mv", "rate_mv", "cycles", "step_mv", "vcp_step_mv"]
CAP_COLUMNS = ["ceff_up_pf", "ceff_down_pf", "cdrawn_pf"]
SUPPLIES = (1.71, 1.89)
TARGETS = (1.0, 0.1)
WHOLE_EVENT_MV = (150, 450)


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
        lines = list(csv.reader(handle))
    return parse_rows(lines, path, columns)


def parse_rows(lines, path, columns, allow_empty=False):
    header = lines[0] if lines else None
    if header != columns:
        raise ResultError(f"{path}: header {header} is not {columns}")
    rows = []
    for line, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns):
            raise ResultError(f"{path}:{line}: {len(fields)} fields, expected {len(columns)}")
        rows.append({name: number(text, f"{path}:{line}") for name, text in zip(columns, fields)})
    if not rows and not allow_empty:
        raise ResultError(f"{path}: no rows")
    return rows


def whole_code(value, where):
    if value != int(value) or not 0 <= value < CODES:
        raise ResultError(f"{where}: code {value:g} is not a whole number from 0 to {CODES - 1}")
    return int(value)


def read_events(path):
    events = {}
    for row in read_rows(path, EVENT_COLUMNS):
        code = whole_code(row["code"], path)
        if code in events:
            raise ResultError(f"{path}: code {code} appears twice")
        events[code] = row
    if RESET_CODE not in events:
        raise ResultError(f"{path}: the reset code {RESET_CODE} was not run")
    return events


def read_fine(path):
    rows = read_rows(path, FINE_COLUMNS)
    if len(rows) != 1:
        raise ResultError(f"{path}: {len(rows)} rows, expected one")
    fine = rows[0]
    if fine["fine_up_mv"] <= 0 or fine["fine_down_mv"] <= 0 or fine["gain"] <= 0:
        raise ResultError(f"{path}: fine steps and gain must be positive: {fine}")
    return fine


def read_slow(path):
    """Slow approaches by case, None for each case that the deck could not place."""
    if not os.path.isfile(path):
        raise ResultError(f"missing {path}")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))

    # An approach that the deck could not place three times is written as missed
    missed = set()
    kept = lines[:1]
    for line in lines[1:]:
        if len(line) == len(SLOW_COLUMNS) and line[4:] == ["missed"] * 4:
            missed.add(tuple(number(text, f"{path}: missed case") for text in line[1:4]))
        else:
            kept.append(line)
    rows = parse_rows(kept, path, SLOW_COLUMNS, allow_empty=bool(missed))
    cases = {key: None for key in missed}
    for key in missed:
        if key[0] not in SUPPLIES or key[1] not in (-1, 1) or key[2] not in TARGETS:
            raise ResultError(f"{path}: unknown missed case {key}")
    for row in rows:
        key = (row["supply_v"], row["direction"], row["target_mv"])
        if key[0] not in SUPPLIES or key[1] not in (-1, 1) or key[2] not in TARGETS:
            raise ResultError(f"{path}: unknown case {key}")
        if key in cases:
            raise ResultError(f"{path}: case {key} appears twice")
        # A rate far from its target, or an event on the first cycles, is no slow approach
        low, high = (key[2] / 3, key[2] * 3) if key[2] == TARGETS[0] else (key[2] / 10, 0.5)
        if not low <= row["rate_mv"] <= high:
            raise ResultError(f"{path}: case {key} approached at {row['rate_mv']:g} mV a cycle")
        if row["cycles"] < 2:
            raise ResultError(f"{path}: case {key} tripped after {row['cycles']:g} cycles")
        cases[key] = row
    if len(cases) != len(SUPPLIES) * 2 * len(TARGETS):
        raise ResultError(f"{path}: {len(cases)} slow approaches, expected {len(SUPPLIES) * 2 * len(TARGETS)}")
    return cases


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


def walk_counts(row, fine):
    """Fine steps back to the trip point after each order of a coarse pair, the first event settled."""
    gain = fine["gain"]
    high = -((row["vcp_down_mv"] - gain * row["step_down_mv"]) + row["vcp_up_mv"]) / fine["fine_up_mv"]
    low = ((row["vcp_up_mv"] - gain * row["step_up_mv"]) + row["vcp_down_mv"]) / fine["fine_down_mv"]
    return high, low


def trim_search(events, fine):
    """Follow rcc_trim from the reset code and return the chosen code and the codes visited."""
    code = RESET_CODE
    path = [code]
    for step in range(STEP_LIMIT):
        if code not in events:
            raise ResultError(f"code {code}, which the trim visits, was not run, so the search did not finish")
        high, low = walk_counts(events[code], fine)
        total = math.floor(COUPLES * (high + low) + 0.5)
        shift = max(-16, min(16, (total + 2) // 4))
        following = max(0, min(CODES - 1, code - shift))
        if shift == 0 or step == STEP_LIMIT - 1:
            if following not in events:
                raise ResultError(f"the chosen code {following} was not run, so the search did not finish")
            if following != code:
                path.append(following)
            return following, path
        code = following
        path.append(code)


class FailedApproach(ResultError):
    pass


def describe(key):
    supply, direction, target = key
    return f"{supply:g} V towards {'VL' if direction > 0 else 'VH'} at {target:g} mV a cycle"


def partial(row):
    """Whether a slow approach's event moved Vcp by less or more than a whole recentring step."""
    low, high = WHOLE_EVENT_MV
    return not low <= abs(number(row["vcp_step_mv"], "Vcp step")) <= high


def worst_event(step_pulse, slow):
    """Largest step magnitude over the pulse events and every slow approach."""
    if not slow:
        raise ResultError("no slow approach was run")
    missed = [key for key, row in sorted(slow.items()) if row is None]
    if missed:
        raise FailedApproach(f"the slow approach at {describe(missed[0])} was missed, "
                             f"with {len(missed)} missed in all, so step_mv is not printed")
    broken = [(key, row) for key, row in sorted(slow.items()) if partial(row)]
    if broken:
        key, row = broken[0]
        raise FailedApproach(f"the event of the slow approach at {describe(key)} moved Vcp by {row['vcp_step_mv']:g} mV, "
                             f"no whole event, with {len(broken)} such in all, so step_mv is not printed")
    steps = [number(step_pulse, "pulse step")] + [number(row["step_mv"], f"slow approach at {describe(key)}")
                                                  for key, row in slow.items()]
    return max(abs(step) for step in steps)


def figures(events, fine, slow, caps):
    """The figures by name; a name with the value None is not printed."""
    best, path = trim_search(events, fine)
    placed = {key: row for key, row in slow.items() if row is not None}
    for key, row in placed.items():
        if row["code"] != best:
            raise ResultError(f"slow approach {key} ran at code {row['code']:g}, not the chosen code {best}")
    step_pulse = worst_step(events[best])
    try:
        step = worst_event(step_pulse, slow)
        step_slow = max(abs(row["step_mv"]) for row in placed.values())
    except FailedApproach as failed:
        print(f"filter_post: {failed}", file=sys.stderr)
        step = step_slow = None
    ratios = [row["rate_mv"] / key[2] for key, row in placed.items()]
    ceff = min(caps["ceff_up_pf"], caps["ceff_down_pf"])
    return {
        "step_untrimmed_mv": worst_step(events[RESET_CODE]),
        "step_mv": step,
        "step_pulse_mv": step_pulse,
        "step_slow_mv": step_slow,
        "slow_events": len(placed),
        "slow_missed": len(slow) - len(placed),
        "slow_partial": sum(partial(row) for row in placed.values()),
        "slow_rate_min_pct": 100 * min(ratios) if ratios else None,
        "slow_rate_max_pct": 100 * max(ratios) if ratios else None,
        "trim_code": best,
        "trim_codes_visited": len(set(path)),
        "cap_ratio": ceff / caps["cdrawn_pf"],
        "ceff_pf": ceff,
        "fine_up_mv": fine["fine_up_mv"],
        "fine_down_mv": fine["fine_down_mv"],
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("filter_post: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    print(f"filter_post: reading {folder}")
    try:
        events = read_events(os.path.join(folder, "filter_events.csv"))
        fine = read_fine(os.path.join(folder, "filter_fine.csv"))
        slow = read_slow(os.path.join(folder, "filter_slow.csv"))
        caps = read_caps(os.path.join(folder, "filter_cap.csv"))
        results = figures(events, fine, slow, caps)
    except ResultError as error:
        print(f"filter_post: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        if value is not None:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

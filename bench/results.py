#!/usr/bin/env python3
"""Results table of the oscillator and loop benches at tt, from the runs of `make`."""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUNS = {
    "osc": "build/signoff/raisecapclock.sim.osc/spec/osc/tt/run.log",
    "loop": "build/signoff/raisecapclock.sim.loop/spec/loop/tt/command.log",
}
FIGURES = [
    ("osc", "f_min_mhz", "MHz", "lowest band at VI = 0.5 V"),
    ("osc", "f_max_mhz", "MHz", "highest band at VI = 1.3 V"),
    ("osc", "overlap_min_pct", "%", "least overlap of adjacent bands"),
    ("osc", "step_max_pct", "%", "largest step between adjacent bands"),
    ("osc", "f_mid_min_mhz", "MHz", "lowest band at VI = 0.9 V"),
    ("osc", "f_mid_max_mhz", "MHz", "highest band at VI = 0.9 V"),
    ("osc", "ki_mhz_per_v", "MHz/V", "integral gain at 800 MHz"),
    ("osc", "kp_mhz_per_v", "MHz/V", "proportional gain at 800 MHz"),
    ("osc", "margin_high_pct", "%", "top band against 1.07 GHz"),
    ("osc", "margin_low_pct", "%", "bottom band against 300 MHz"),
    ("osc", "power_mw", "mW", "ring, V-to-I and converter at 800 MHz"),
    ("osc", "push_mhz_per_v", "MHz/V", "supply sensitivity at 800 MHz"),
    ("loop", "locked", "", "1 = reached and held lock"),
    ("loop", "phase_error_ps", "ps", "static phase error, DIVCLK lagging is positive"),
    ("loop", "settle_ns", "ns", "time to settle from a 2.5 ns phase error"),
    ("loop", "agreement_pct", "%", "model against transistors on the same phase step"),
    ("loop", "vi_creep_mv", "mV", "Vi at the end against its open-loop preset"),
    ("loop", "ring_drift_pct", "%", "ring speed-up while the bank plates settle"),
    ("loop", "power_mw", "mW", "supply power, /1 into 200 fF"),
    ("loop", "dc_events", "", "DC-control events during settling"),
    ("loop", "vcp_headroom_mv", "mV", "Vcp margin to the integral pump's compliance"),
    ("loop", "vp_headroom_mv", "mV", "Vp margin to the proportional pump's compliance"),
    ("loop", "loop_cpu_s", "s", "CPU time of the whole bench"),
]
LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def read_figures(path):
    """Every `name = number` line of a run's log, the last one winning."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no {os.path.relpath(path, ROOT)}; run make first")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = LINE.match(line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def table(runs):
    rows = ["| Bench | Figure | Value | Unit | Meaning |", "|---|---|---|---|---|"]
    missing = []
    for bench, name, unit, meaning in FIGURES:
        value = runs[bench].get(name)
        if value is None:
            missing.append(f"{bench}.{name}")
            shown = "missing"
        else:
            shown = f"{value:.4g}"
        rows.append(f"| {bench} | {name} | {shown} | {unit} | {meaning} |")
    return rows, missing


def main():
    print("results: reading the osc and loop runs at tt", file=sys.stderr, flush=True)
    try:
        runs = {bench: read_figures(os.path.join(ROOT, path)) for bench, path in RUNS.items()}
    except FileNotFoundError as error:
        sys.exit(f"results: {error}")
    rows, missing = table(runs)
    print("Schematic simulation at tt (signoff sim of benches osc and loop)\n")
    print("\n".join(rows))
    if missing:
        sys.exit(f"results: the runs printed no {', '.join(missing)}")


if __name__ == "__main__":
    main()

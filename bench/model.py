#!/usr/bin/env python3
"""Model bench of raisecapclock."""
import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
sys.path.insert(0, os.path.join(ROOT, "bench"))

from rcc.loopgain import Loop, LoopGainError, effective_capacitance, measure, worst  # noqa: E402
from rcc.waveform import WaveformError, crossings, read_table  # noqa: E402

BLOCKS = ["rcc_bias", "rcc_pfd", "rcc_cp_prop", "rcc_cp_int", "rcc_filter", "rcc_dcctl",
          "rcc_vco", "rcc_div2", "rcc_count", "rcc_outbuf"]
REF_PERIOD = 20e-9
N_VALUES = [8, 10, 12, 14, 16]
SEARCH_VI = 0.9
VI_POINTS = [0.7, 1.1]
VP_STEP = 0.1
GRID_BANDS = [0, 8, 16, 24, 32, 40, 48, 56, 63]
WORKERS = 2

# The register table resets every entry to 0x88, IPC = IIC = 8 for every N and band group.
PUMP_CODES = {n: (8, 8) for n in N_VALUES}
PUMP_CODE_STEPS = [1, 2, 4, 8, 15]

# Ring runs: the step is a fraction of the period, and the frequency is read over whole cycles after a
# settling time. The ring's own bias drifts for about 100 ns after start (0.4% at band 0, tt), so every
# point is read at the same delay after start and the gains come from differences.
POINTS_PER_PERIOD = 100
RING_SETTLE = 12e-9
RING_CYCLES = 10

# A run lasts the read cycles and one more at the longest period the point may have, with 10% to spare.
RING_SPARE = 1.1

# Outbuf input (outbuf_modes deck at tt) and the wire on CKV, in place of the buffer itself
BUFFER_INPUT_F = 2.478e-15
CKV_WIRE_F = 4e-15

# ngspice drops res_xhigh_po's temperature coefficient, so the bench applies the kit's own to R.
XHIGH_TC1 = -2.47e-3
XHIGH_TC2 = 2.7e-6
XHIGH_TNOM = 25.0

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)(\s|$)")

# Nets of every block port, old and new names alike; a port not listed here stops the bench.
PORT_NETS = {
    "rcc_bias": {"PD": "PD", "IB_CPP": "IB_CPP", "IB_CPI": "IB_CPI", "IB_DC": "IB_DC", "VPREF": "VPREF",
                 "VL": "VL", "VH": "VH", "VIPRE": "VIPRE", "VCPPRE": "VCPPRE"},
    "rcc_pfd": {"REF": "REF", "DIVCLK": "DIVCLK", "FB": "DIVCLK", "LOOP_EN": "LOOP_EN", "UP": "UP",
                "UPB": "UPB", "DN": "DN", "DNB": "DNB", "LD_NEAR": "LD_NEAR", "LD_FAR": "LD_FAR",
                "UP_MON": "UP_MON", "DN_MON": "DN_MON"},
    "rcc_cp_prop": {"UP": "UP", "UPB": "UPB", "DN": "DN", "DNB": "DNB", "IPC3": "C3", "IPC2": "C2",
                    "IPC1": "C1", "IPC0": "C0", "IBIAS": "IB_CPP", "OUT": "VP"},
    "rcc_cp_int": {"UP": "UP", "UPB": "UPB", "DN": "DN", "DNB": "DNB", "IIC3": "C3", "IIC2": "C2",
                   "IIC1": "C1", "IIC0": "C0", "IBIAS": "IB_CPI", "OUT": "VCP"},
    "rcc_filter": {"VCP": "VCP", "VI": "VI", "VP": "VP", "VPREF": "VPREF", "VIPRE": "VIPRE",
                   "VCPPRE": "VCPPRE", "PRESET": "PRESET"},
    "rcc_dcctl": {"VCP": "VCP", "VI": "VI", "REF": "REF", "VL": "VL", "VH": "VH", "DC_EN": "DC_EN",
                  "DC_FUP": "DC_FUP", "DC_FDN": "DC_FDN", "DC_FINE": "DC_FINE", "TRIM3": "T3", "TRIM2": "T2",
                  "TRIM1": "T1", "TRIM0": "T0", "IBIAS": "IB_DC", "IB_DC": "IB_DC", "CMP_HI": "CMP_HI",
                  "CMP_LO": "CMP_LO"},
    "rcc_vco": {"VI": "VI", "VP": "VP", "VPREF": "VPREF", "BAND5": "B5", "BAND4": "B4", "BAND3": "B3",
                "BAND2": "B2", "BAND1": "B1", "BAND0": "B0", "CKV": "CKV"},
    "rcc_div2": {"CKV": "CKV", "CKIN": "CKV", "CK2": "CK2", "CKOUT": "CK2", "DIV_RUN": "DIV_RUN",
                 "RUN_CK": "RUN_CK"},
    "rcc_count": {"CK2": "CK2", "CKIN": "CK2", "RUN_CK": "RUN_CK", "NHALF2": "N2", "NHALF1": "N1",
                  "NHALF0": "N0", "DIVCLK": "DIVCLK", "DIVOUT": "DIVCLK"},
}
SUPPLIES = {"VDD": "VDD", "VSS": "0"}


class BenchError(Exception):
    """A block run that failed or left no usable figure."""


def say(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def subckt_ports(paths):
    """Port lists of every .subckt in the files, following .include lines."""
    ports, seen = {}, set()

    def read(path):
        path = os.path.abspath(path)
        if path in seen:
            return
        seen.add(path)
        try:
            lines = open(path).read().splitlines()
        except OSError as error:
            raise BenchError(f"cannot read {path}: {error}") from error
        joined = []
        for line in lines:
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        for line in joined:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".include" and len(words) > 1:
                target = words[1].strip("'\"")
                if not os.path.isabs(target):
                    target = os.path.join(os.path.dirname(path), target)
                if any(name in os.path.basename(target) for name in BLOCKS):
                    read(target)
            elif words[0].lower() == ".subckt" and len(words) > 1:
                ports[words[1].lower()] = [word.upper() for word in words[2:] if "=" not in word]

    for path in paths:
        read(path)
    return ports


def subckt_body(paths, cell):
    """Lines of one subcircuit, for a look at its devices."""
    for path in paths:
        text = open(path).read().splitlines()
        inside, body = False, []
        for line in text:
            words = line.split()
            if words[:2] and words[0].lower() == ".subckt" and words[1].lower() == cell:
                inside = True
            elif inside and words and words[0].lower().startswith(".ends"):
                return body
            elif inside:
                body.append(line)
        for line in text:
            words = line.split()
            if words[:1] and words[0].lower() == ".include":
                target = words[1].strip("'\"")
                if not os.path.isabs(target):
                    target = os.path.join(os.path.dirname(path), target)
                if os.path.basename(target).startswith(cell):
                    return subckt_body([target], cell)
    raise BenchError(f"no subcircuit {cell} in the netlist")


RECOVERED_STEPPING = re.compile(
    r"Note: Starting dynamic gmin stepping\n.*?Warning: Dynamic gmin stepping failed\n"
    r"Note: Starting (true gmin|source) stepping\nNote: (True gmin|Source) stepping completed", re.DOTALL)


def recovered(notes):
    """Notes less the errors of a gmin stepping that failed and was then taken over by one that succeeded.

    At 125 C the kit's res_xhigh_po body overflows in some dynamic gmin steps, and true gmin stepping
    then finds the operating point."""
    return RECOVERED_STEPPING.sub("", notes)


class Bench:
    def __init__(self, folder, header, cells, vdd, temp, corner, ports):
        self.folder = folder
        self.header = header
        self.cells = cells
        self.vdd = vdd
        self.temp = temp
        self.corner = corner
        self.ports = ports
        self.cpu = 0.0
        self.lock = threading.Lock()
        self.pool = ThreadPoolExecutor(max_workers=WORKERS)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)

    def instance(self, name, cell, nets=None, suffix=""):
        """One block instance, its ports connected by name."""
        if cell not in self.ports:
            raise BenchError(f"the netlist has no {cell}")
        table = dict(PORT_NETS.get(cell, {}), **SUPPLIES)
        table.update(nets or {})
        missing = [port for port in self.ports[cell] if port not in table]
        if missing:
            raise BenchError(f"{cell} has ports the bench does not know: {', '.join(missing)}")
        return f"x{name} " + " ".join(table[port] + (suffix if table[port] not in ("0", "VDD") else "")
                                      for port in self.ports[cell]) + f" {cell}"

    def has_port(self, cell, port):
        return port in self.ports.get(cell, [])

    def run(self, name, body):
        """Run one deck and return its log."""
        deck = os.path.join(self.folder, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(f"* raisecapclock model bench {name} at {self.corner}, {self.temp} C\n")
            handle.write(f".include {self.header}\n.include {self.cells}\n")
            handle.write(body)
            handle.write("\n.end\n")
        # Keep ngspice's notes apart from the printed figures, because the two streams interleave mid-line.
        log = os.path.join(self.folder, f"{name}.log")
        notes = os.path.join(self.folder, f"{name}.err")
        started = time.time()
        with open(log, "w") as handle, open(notes, "w") as note_handle:
            process = subprocess.Popen(["ngspice", "-b", deck], cwd=self.folder, stdout=handle, stderr=note_handle)
            _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        with self.lock:
            self.cpu += usage.ru_utime + usage.ru_stime
        text = open(log).read()
        lowered = (text + recovered(open(notes).read())).lower()
        if process.returncode != 0 or "fatal" in lowered or "simulation(s) aborted" in lowered \
                or "timestep too small" in lowered or re.search(r"^error", lowered, re.MULTILINE):
            tail = "\n".join((text + open(notes).read()).splitlines()[-15:])
            raise BenchError(f"ngspice failed on {name} (exit {process.returncode}):\n{tail}")
        say(f"{name} done in {time.time() - started:.0f} s")
        return text

    def submit(self, name, body):
        """Queue one deck on the bench's two workers."""
        return self.pool.submit(self.run, name, body)

    def run_all(self, decks):
        """Run (name, body) decks on the two workers and return their logs in order."""
        futures = [self.submit(name, body) for name, body in decks]
        return [future.result() for future in futures]

    def table(self, name, signals):
        return read_table(os.path.join(self.folder, name), signals)


def figures(log, names, deck):
    """Values printed as 'name = number'; every name asked for must be there and finite."""
    found = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"{deck} printed no {name}")
        if not math.isfinite(found[name]):
            raise BenchError(f"{deck} printed {name} = {found[name]}")
        values[name] = found[name]
    return values


def bias_lines(bench, suffix=""):
    """Bias block with its reference currents sunk by diodes, as in the blocks that take them."""
    lines = [bench.instance("bias" + suffix, "rcc_bias", {"PD": "0"})]
    for net in ("IB_CPP", "IB_CPI", "IB_DC"):
        lines.append(f"xd{net.lower()} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 "
                     f"pd=4.58 ps=4.58")
    return "\n".join(lines)


def code_lines(names, value, vdd, prefix):
    """Constant code bits through the logic's 1 kOhm output."""
    lines = []
    for name, bit in zip(names, bits(value, len(names))):
        lines.append(f"v{prefix}{name.lower()} s{prefix}{name.lower()} 0 {vdd * bit:.4f}")
        lines.append(f"r{prefix}{name.lower()} s{prefix}{name.lower()} {name} 1k")
    return "\n".join(lines)


# Levels and bias start-up

def measure_levels(bench):
    vdd = bench.vdd
    body = f"""
vdd VDD 0 {vdd}
vpd s_pd 0 PWL(0 {vdd} 10n {vdd} 10.1n 0)
rpd s_pd PD 1k
{bench.instance("bias", "rcc_bias")}
xdcpp IB_CPP IB_CPP 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcpi IB_CPI IB_CPI 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xddc IB_DC IB_DC 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.options method=trap
.control
tran 1n 3u 0 1n
set wr_singlescale
set wr_vecnames
wrdata levels.txt v(vpref) v(vl) v(vh) v(vipre) v(vcppre)
.endc
"""
    bench.run("levels", body)
    table = bench.table("levels.txt", ["v(vpref)", "v(vl)", "v(vh)", "v(vipre)", "v(vcppre)"])
    times = table["time"]
    levels = {name: float(table[f"v({name})"][-1]) for name in ("vpref", "vl", "vh", "vipre", "vcppre")}
    tail = times > times[-1] - 200e-9
    if np.ptp(table["v(vpref)"][tail]) > 2e-3:
        raise BenchError("VPREF still moves over the last 200 ns of the bias run")
    outside = np.nonzero(np.abs(table["v(vpref)"] - levels["vpref"]) > 0.01 * levels["vpref"])[0]
    if len(outside) == 0 or times[outside[-1]] < 10e-9:
        raise BenchError("VPREF never left its final value, so the bias start is not seen")
    levels["bias_start_s"] = float(times[outside[-1]] - 10e-9)
    return levels


# Ring

def ring_deck(bench, levels, points, tag, points_per_period, cycles):
    """Deck that runs the ring at each (band, vi, vp, period, longest period) and writes CKV per point."""
    vdd = bench.vdd
    lines = [f"vdd VDD 0 {vdd}", bias_lines(bench), "vvi VI 0 0.9", f"vvp VP 0 {levels['vpref']:.4f}"]
    for index in range(6):
        lines.append(f"vb{index} s_b{index} 0 0")
        lines.append(f"rb{index} s_b{index} B{index} 1k")
    lines.append(bench.instance("vco", "rcc_vco"))
    lines.append(bench.instance("div2", "rcc_div2", {"DIV_RUN": "VDD"}))
    if bench.has_port("rcc_div2", "RUN_CK"):
        lines.append("crunck RUN_CK 0 2f")
    lines.append("cck2 CK2 0 3f")
    lines.append(f"cbuffer CKV 0 {BUFFER_INPUT_F + CKV_WIRE_F:.3e}")
    lines.append(".options method=trap klu")
    lines.append(".control")
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    for index, (band, vi, vp, period, longest) in enumerate(points):
        for bit_index, bit in zip(reversed(range(6)), bits(band, 6)):
            lines.append(f"alter vb{bit_index} dc = {vdd * bit:.4f}")
        lines.append(f"alter vvi dc = {vi:.4f}")
        lines.append(f"alter vvp dc = {vp:.4f}")
        step = period / points_per_period
        stop = RING_SETTLE + (cycles + 1) * longest * RING_SPARE
        lines.append(f"tran {step:.4e} {stop:.4e} 0 {step:.4e}")
        lines.append(f"wrdata ring_{tag}_{index}.txt v(ckv)")
        lines.append("destroy all")
    lines.append(".endc")
    return "\n".join(lines)


def ring_frequency(bench, name, period_guess, cycles=RING_CYCLES):
    table = bench.table(name, ["v(ckv)"])
    edges = crossings(table["time"], table["v(ckv)"], bench.vdd / 2, hysteresis=0.1 * bench.vdd)
    edges = edges[edges > RING_SETTLE]
    if len(edges) < cycles + 1:
        raise BenchError(f"{name}: {len(edges)} ring edges after {RING_SETTLE * 1e9:.0f} ns, period guess "
                         f"{period_guess * 1e12:.0f} ps")
    edges = edges[:cycles + 1]
    return cycles / (edges[-1] - edges[0])


def run_ring(bench, levels, points, tag, points_per_period=POINTS_PER_PERIOD, cycles=RING_CYCLES):
    """Frequencies of the ring at the points, split over two decks."""
    halves = [points[0::2], points[1::2]]
    decks = [(f"ring_{tag}{half}", ring_deck(bench, levels, part, f"{tag}{half}", points_per_period, cycles))
             for half, part in enumerate(halves) if part]
    bench.run_all(decks)
    results = []
    for index in range(len(points)):
        half, position = index % 2, index // 2
        results.append(ring_frequency(bench, f"ring_{tag}{half}_{position}.txt", points[index][3], cycles))
    return results


def ring_gains(f_search, readings, target):
    """Vi in lock, Ki, Kp and curvature of a band from f_search at Vi = 0.9 V and its gain points.

    readings holds the frequencies at VI_POINTS[0] and VI_POINTS[1], then at Vp less and more VP_STEP."""
    if not (len(readings) == 4 and all(math.isfinite(value) and value > 0 for value in [f_search] + readings)):
        raise BenchError(f"the gain points read {readings} against {f_search} Hz at 0.9 V")
    low, high, vp_low, vp_high = readings
    fit = np.polyfit([VI_POINTS[0], SEARCH_VI, VI_POINTS[1]], [low, f_search, high], 2)
    roots = [root.real for root in np.roots(fit - np.array([0, 0, target]))
             if abs(root.imag) < 1e-9 and 0.3 < root.real < 1.5]
    if not roots:
        raise BenchError(f"no VI between 0.3 and 1.5 V gives {target / 1e6:.0f} MHz")
    vi_lock = min(roots, key=lambda root: abs(root - SEARCH_VI))
    return {
        "f_search_hz": f_search,
        "vi_lock_v": vi_lock,
        "ki_hz_per_v": float(np.polyval(np.polyder(fit), vi_lock)),
        "kp_hz_per_v": (vp_high - vp_low) / (2 * VP_STEP),
        "curvature_per_v2": float(fit[0] / f_search),
        "f_vi_hz": [low, f_search, high],
    }


def guess_period(table, band):
    """Period of a band from the measured ones, linear in the code between neighbours."""
    known = sorted(table)
    if band in table:
        return 1 / table[band]
    low = max([k for k in known if k < band], default=known[0])
    high = min([k for k in known if k > band], default=known[-1])
    if low == high:
        return 1 / table[low]
    share = (band - low) / (high - low)
    return (1 - share) / table[low] + share / table[high]


def measure_ring(bench, levels, step_check=False):
    vpref = levels["vpref"]

    # Bank at the search level
    say("ring: band grid at VI = 0.9 V")
    # Guess the ends long, then read each again at its own step where the guess was far off. Band 0 must pass
    # 800 MHz, so its first read need not last longer than a 400 MHz ring needs. Band 63 runs at 177 MHz at
    # slow, so its read allows for 40% more than the guessed period.
    first = [(0, SEARCH_VI, vpref, 1 / 240e6, 1 / 400e6), (63, SEARCH_VI, vpref, 1 / 240e6, 1.4 / 240e6)]
    table = dict(zip((0, 63), run_ring(bench, levels, first, "ends")))
    again = [(band, SEARCH_VI, vpref, 1 / table[band], 1 / table[band]) for band in (0, 63)
             if table[band] > 240e6 * 1.25]
    if again:
        table.update(zip([point[0] for point in again], run_ring(bench, levels, again, "ends_again")))
    if not table[63] < 400e6 < 800e6 < table[0]:
        raise BenchError(f"the bank spans {table[63] / 1e6:.0f} to {table[0] / 1e6:.0f} MHz at VI = 0.9 V, "
                         f"not 400 to 800 MHz")
    grid = [band for band in GRID_BANDS if band not in table]
    points = [(band, SEARCH_VI, vpref, guess_period(table, band), guess_period(table, band)) for band in grid]
    table.update(zip(grid, run_ring(bench, levels, points, "grid")))

    # Bands nearest each target, with both neighbours
    chosen = {}
    for attempt in range(3):
        wanted = set()
        for n in N_VALUES:
            target = n / REF_PERIOD
            nearest = min(range(64), key=lambda band: abs(1 / guess_period(table, band) - target))
            wanted.update(band for band in (nearest - 1, nearest, nearest + 1) if 0 <= band < 64)
        wanted -= set(table)
        if not wanted:
            break
        points = [(band, SEARCH_VI, vpref, guess_period(table, band), guess_period(table, band))
                  for band in sorted(wanted)]
        table.update(zip(sorted(wanted), run_ring(bench, levels, points, f"near{attempt}")))
    else:
        raise BenchError("the bands nearest the targets kept moving after three rounds")
    for n in N_VALUES:
        target = n / REF_PERIOD
        chosen[n] = min(table, key=lambda band: abs(table[band] - target))
        say(f"ring: N = {n}, band {chosen[n]} at {table[chosen[n]] / 1e6:.1f} MHz")

    # Vi and Vp gains at each chosen band
    points = []
    for n in N_VALUES:
        band = chosen[n]
        period = 1 / table[band]
        for vi in VI_POINTS:
            guess = period * (1.3 if vi < SEARCH_VI else 1.0)
            points.append((band, vi, vpref, guess, guess))
        points += [(band, SEARCH_VI, vpref + sign * VP_STEP, period * 1.1, period * 1.1) for sign in (-1, 1)]
    values = run_ring(bench, levels, points, "gain")
    curves = {}
    for index, n in enumerate(N_VALUES):
        band = chosen[n]
        try:
            curves[n] = ring_gains(table[band], values[4 * index:4 * index + 4], n / REF_PERIOD)
        except BenchError as error:
            raise BenchError(f"band {band}: {error}") from error
        curves[n]["band"] = band
        say(f"ring: N = {n}, Ki {curves[n]['ki_hz_per_v'] / 1e6:.0f} MHz/V, "
            f"Kp {curves[n]['kp_hz_per_v'] / 1e6:.0f} MHz/V, VI {curves[n]['vi_lock_v']:.3f} V in lock")

    # Time-step check at the top target
    step = None
    if step_check:
        band = chosen[max(N_VALUES)]
        period = 1 / table[band]
        fine = run_ring(bench, levels, [(band, SEARCH_VI, vpref, period, period)], "stepfine",
                        2 * POINTS_PER_PERIOD)[0]
        step = (table[band] / fine - 1) * 100
        say(f"ring: band {band} at {POINTS_PER_PERIOD} points a period is {step:+.3f}% against "
            f"{2 * POINTS_PER_PERIOD}")
    return table, chosen, curves, step


# Pumps

def measure_pumps(bench, codes):
    vdd = bench.vdd
    states = {"up": {"UP": "HI", "UPB": "0", "DN": "0", "DNB": "HI"},
              "dn": {"UP": "0", "UPB": "HI", "DN": "HI", "DNB": "0"}}
    # A slow output ramp stands in for a DC sweep, whose points each needed gmin stepping on the replica loop
    # and sometimes settled on a wrong solution. The output capacitance adds under 0.02% at this rate.
    lines = [f"vdd VDD 0 {vdd}", f"vhi HI 0 {vdd}", f"vout SWEEP 0 PWL(0 0.05 10u {vdd - 0.05:.3f})"]
    for bit_index in range(4):
        lines.append(f"vc{bit_index} C{bit_index} 0 0")
    for cell, short in (("rcc_cp_prop", "p"), ("rcc_cp_int", "i")):
        for state, nets in states.items():
            tag = f"{short}{state}"
            lines.append(f"ib{tag} VDD b{tag} 10u")
            lines.append(f"vm{tag} SWEEP o{tag} 0")
            port_nets = dict(nets, IBIAS=f"b{tag}", OUT=f"o{tag}")
            lines.append(bench.instance(tag, cell, port_nets))
    lines.append(".options method=trap")
    lines.append(".control")
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    for code in codes:
        for bit_index, bit in zip(reversed(range(4)), bits(code, 4)):
            lines.append(f"alter vc{bit_index} dc = {vdd * bit:.4f}")
        lines.append("tran 50n 10u 0 50n")
        lines.append("let sweep = v(sweep)")
        lines.append("let prop_up = -i(vmpup)")
        lines.append("let prop_dn = i(vmpdn)")
        lines.append("let int_up = -i(vmiup)")
        lines.append("let int_dn = i(vmidn)")
        lines.append(f"wrdata pump_{code}.txt sweep prop_up prop_dn int_up int_dn")
        lines.append("destroy all")
    lines.append(".endc")
    bench.run("pumps", "\n".join(lines))

    result = {}
    for code in codes:
        path = os.path.join(bench.folder, f"pump_{code}.txt")
        try:
            header = open(path).readline().split()
            data = np.loadtxt(path, skiprows=1)
        except (OSError, ValueError) as error:
            raise BenchError(f"cannot read {path}: {error}") from error
        if data.ndim != 2 or data.shape[1] != 6 or len(header) != 6 or not np.all(np.isfinite(data)):
            raise BenchError(f"{path} is not a full table of the sweep and four currents")
        sweep = data[:, 1]
        currents = data[:, 2:]
        entry = {}
        for column, name in enumerate(("prop_up", "prop_dn", "int_up", "int_dn")):
            current = currents[:, column]
            mid = float(np.interp(0.9, sweep, current))
            if mid <= 0:
                raise BenchError(f"pump {name} at code {code} gives {mid * 1e6:.2f} uA at 0.9 V")
            inside = np.abs(current / mid - 1) <= 0.1
            centre = int(np.argmin(np.abs(sweep - 0.9)))
            low = high = centre
            while low > 0 and inside[low - 1]:
                low -= 1
            while high < len(sweep) - 1 and inside[high + 1]:
                high += 1
            entry[name] = {"a": mid, "low_v": float(sweep[low]), "high_v": float(sweep[high])}
        for name in ("prop", "int"):
            low = max(entry[f"{name}_up"]["low_v"], entry[f"{name}_dn"]["low_v"])
            high = min(entry[f"{name}_up"]["high_v"], entry[f"{name}_dn"]["high_v"])
            if low <= sweep[0] + 1e-6 or high >= sweep[-1] - 1e-6:
                raise BenchError(f"the {name} pump at code {code} holds its current to the end of the sweep, "
                                 f"so its compliance is not found")
        result[code] = entry
    return result


# Filter, by AC injection with its loads

def filter_ac_body(bench, levels, inject):
    vdd = bench.vdd
    frequency = 1e6
    return f"""
vdd VDD 0 {vdd}
{bias_lines(bench)}
vpre PRESET 0 0
vref REF 0 0
vdcen DC_EN 0 0
vfup DC_FUP 0 0
vfdn DC_FDN 0 0
vfine DC_FINE 0 0
vt3 T3 0 {vdd}
vt2 T2 0 0
vt1 T1 0 0
vt0 T0 0 0
vc3 C3 0 {vdd}
vc2 C2 0 0
vc1 C1 0 0
vc0 C0 0 0
vup UP 0 0
vupb UPB 0 {vdd}
vdn DN 0 0
vdnb DNB 0 {vdd}
vb5 B5 0 0
vb4 B4 0 {vdd}
vb3 B3 0 0
vb2 B2 0 0
vb1 B1 0 0
vb0 B0 0 0
vhold_cp hold_cp 0 {levels['vcppre']:.4f}
vhold_vi hold_vi 0 {SEARCH_VI}
rhold_cp hold_cp VCP 1e13
rhold_vi hold_vi VI 1e13
{bench.instance("filter", "rcc_filter")}
{bench.instance("cpp", "rcc_cp_prop")}
{bench.instance("cpi", "rcc_cp_int")}
{bench.instance("dcctl", "rcc_dcctl")}
{bench.instance("vco", "rcc_vco")}
cw_vcp VCP 0 2f
cw_vp VP 0 2f
iinj 0 {inject} dc 0 ac 1
.options method=trap gmin=1e-16
.control
ac lin 1 {frequency} {frequency}
print real(v(vcp)) imag(v(vcp)) real(v(vi)) imag(v(vi)) real(v(vp)) imag(v(vp))
.endc
"""


def measure_filter(bench, levels):
    bodies = [(f"filter_{node.lower()}", filter_ac_body(bench, levels, node)) for node in ("VCP", "VI", "VP")]
    logs = bench.run_all(bodies)
    impedance = {}
    for (name, _), log in zip(bodies, logs):
        values = {}
        for line in log.splitlines():
            match = re.match(r"^\s*(real|imag)\(v\((\w+)\)\)\s*=\s*([-+0-9.eE]+)", line)
            if match:
                values[(match.group(1), match.group(2).lower())] = float(match.group(3))
        for node in ("vcp", "vi", "vp"):
            if ("real", node) not in values or ("imag", node) not in values:
                raise BenchError(f"{name} printed no v({node})")
        impedance[name] = {node: complex(values[("real", node)], values[("imag", node)])
                           for node in ("vcp", "vi", "vp")}
    omega = 2 * math.pi * 1e6
    z = np.array([[impedance["filter_vcp"]["vcp"], impedance["filter_vi"]["vcp"]],
                  [impedance["filter_vcp"]["vi"], impedance["filter_vi"]["vi"]]])
    y = np.linalg.inv(z)
    cb = float(-y[0, 1].imag / omega)
    c1 = float(y[0, 0].imag / omega) - cb
    c2 = float(y[1, 1].imag / omega) - cb
    yp = 1 / impedance["filter_vp"]["vp"]
    r = float(1 / yp.real)
    cp = float(yp.imag / omega)
    for name, value in (("C1", c1), ("Cb", cb), ("C2", c2), ("R", r), ("Cp", cp)):
        if not value > 0:
            raise BenchError(f"the filter run gives {name} = {value:.3e}")

    # Apply the kit's coefficient where R is res_xhigh_po
    applied = False
    for line in subckt_body(bench.cell_files, "rcc_filter"):
        words = [word.upper() for word in line.split()]
        if len(words) > 3 and "VP" in words[1:3] and "VPREF" in words[1:3]:
            if "RES_XHIGH_PO" in line.upper():
                delta = bench.temp - XHIGH_TNOM
                r *= 1 + XHIGH_TC1 * delta + XHIGH_TC2 * delta ** 2
                applied = True
    return {"c1_f": c1, "cb_f": cb, "c2_f": c2, "r_ohm": r, "cp_f": cp, "r_tc_applied": applied}


# DC control

def measure_dcctl(bench, levels):
    vdd = bench.vdd
    common = f"""
vdd VDD 0 {vdd}
vl VL 0 {levels['vl']:.4f}
vh VH 0 {levels['vh']:.4f}
ibias VDD IB_DC 10u
vvcp VCP 0 {levels['vh']:.4f}
vvi VI 0 {SEARCH_VI}
vdcen s_en 0 0
rdcen s_en DC_EN 1k
vfine s_fine 0 0
rfine s_fine DC_FINE 1k
{bench.instance("dcctl", "rcc_dcctl")}
cchi CMP_HI 0 10f
cclo CMP_LO 0 10f
"""
    # Currents by trim code from operating points
    lines = [common, "vref REF 0 0", "vfup s_fup 0 0", "rfup s_fup DC_FUP 1k", "vfdn s_fdn 0 0",
             "rfdn s_fdn DC_FDN 1k"]
    for bit_index in range(4):
        lines.append(f"vt{bit_index} T{bit_index} 0 0")
    lines.append(".control")
    for code in range(16):
        for bit_index, bit in zip(reversed(range(4)), bits(code, 4)):
            lines.append(f"alter vt{bit_index} dc = {vdd * bit:.4f}")
        for event, forced, node_level, sign in (("dn", "vfdn", levels["vh"], -1), ("up", "vfup", levels["vl"], 1)):
            lines.append(f"alter {forced} dc = {vdd}")
            lines.append(f"alter vvcp dc = {node_level:.4f}")
            lines.append("op")
            lines.append(f"let irc = {sign}*i(vvcp)")
            lines.append(f"let icomp = {-sign}*i(vvi)")
            lines.append(f'echo "irc_{event}_{code} = $&irc"')
            lines.append(f'echo "icomp_{event}_{code} = $&icomp"')
            if code == 8:
                lines.append(f"alter vfine dc = {vdd}")
                lines.append("op")
                lines.append(f"let irc = {sign}*i(vvcp)")
                lines.append(f"let icomp = {-sign}*i(vvi)")
                lines.append(f'echo "irc_fine_{event} = $&irc"')
                lines.append(f'echo "icomp_fine_{event} = $&icomp"')
                lines.append("alter vfine dc = 0")
            lines.append(f"alter {forced} dc = 0")
            lines.append("destroy all")
    lines.append(".endc")
    currents_deck = "\n".join(lines)

    # Charge of one forced event at TRIM = 8, forced for one REF period half a ns after a REF edge
    ref = f"PULSE(0 {vdd} 9.95n 100p 100p 9.9n 20n)"
    forced = f"PWL(0 0 50.45n 0 50.55n {vdd} 70.45n {vdd} 70.55n 0)"
    charge_decks = []
    for event, level, active, idle in (("dn", levels["vh"], "DC_FDN", "DC_FUP"), ("up", levels["vl"], "DC_FUP", "DC_FDN")):
        body = common.replace(f"vvcp VCP 0 {levels['vh']:.4f}", f"vvcp VCP 0 {level:.4f}") + f"""
vref s_ref 0 {ref}
rref s_ref REF 1k
vforced s_forced 0 {forced}
rforced s_forced {active} 1k
vidle s_idle 0 0
ridle s_idle {idle} 1k
{code_lines(["T3", "T2", "T1", "T0"], 8, vdd, "t")}
.options method=trap
.control
tran 20p 100n 0 20p
meas tran qrc_{event} integ i(vvcp) from=45n to=95n
meas tran qcomp_{event} integ i(vvi) from=45n to=95n
.endc
"""
        charge_decks.append((f"dcctl_charge_{event}", body))
    logs = bench.run_all([("dcctl_currents", currents_deck)] + charge_decks)
    names = [f"{kind}_{event}_{code}" for kind in ("irc", "icomp") for event in ("dn", "up") for code in range(16)]
    names += [f"{kind}_fine_{event}" for kind in ("irc", "icomp") for event in ("dn", "up")]
    currents = figures(logs[0], names, "dcctl_currents")
    charge = figures(logs[1], ["qrc_dn", "qcomp_dn"], "dcctl_charge_dn")
    charge.update(figures(logs[2], ["qrc_up", "qcomp_up"], "dcctl_charge_up"))
    for event in ("dn", "up"):
        for kind in ("irc", "icomp"):
            if not currents[f"{kind}_{event}_8"] > 0:
                raise BenchError(f"{kind} of a forced {event} event is {currents[f'{kind}_{event}_8']:.3e} A")
    return currents, charge


def dc_figures(currents, charge, capacitance):
    """Charge per event by trim code, the ratio error by code and the best code."""
    c1, cb = capacitance["c1_f"], capacitance["cb_f"]
    wanted = cb / (c1 + cb)
    result = {"codes": {}}
    # Sources hold Vcp and Vi, so a down event draws charge out of Vcp and pushes it into Vi.
    q_rc = {"dn": -charge["qrc_dn"], "up": charge["qrc_up"]}
    q_comp = {"dn": charge["qcomp_dn"], "up": -charge["qcomp_up"]}
    for event in ("dn", "up"):
        if not (q_rc[event] > 0 and q_comp[event] > 0):
            raise BenchError(f"a forced {event} event moves {q_rc[event]:.3e} C at Vcp and {q_comp[event]:.3e} C "
                             f"at Vi, not both positive")
    for code in range(16):
        entry = {}
        for event in ("dn", "up"):
            rc = q_rc[event] * currents[f"irc_{event}_{code}"] / currents[f"irc_{event}_8"]
            comp = q_comp[event] * currents[f"icomp_{event}_{code}"] / currents[f"icomp_{event}_8"]
            entry[f"q_rc_{event}_c"] = rc
            entry[f"q_comp_{event}_c"] = comp
            entry[f"error_{event}"] = comp / (rc * wanted) - 1
        entry["error"] = (entry["error_dn"] + entry["error_up"]) / 2
        result["codes"][code] = entry
    best = min(range(16), key=lambda code: abs(result["codes"][code]["error"]))
    result["best_code"] = best
    result["irc_a"] = (currents["irc_dn_8"] + currents["irc_up_8"]) / 2
    result["ratio_error"] = result["codes"][8]["error"]
    steps = [result["codes"][code + 1]["error"] - result["codes"][code]["error"] for code in range(15)]
    result["trim_step"] = float(np.mean(steps)) / (1 + result["ratio_error"])
    fine = [currents[f"irc_{event}_8"] / currents[f"irc_fine_{event}"] for event in ("dn", "up")]
    fine += [currents[f"icomp_{event}_8"] / currents[f"icomp_fine_{event}"] for event in ("dn", "up")]
    result["fine_division"] = float(np.mean(fine))
    result["event_s"] = q_rc["dn"] / currents["irc_dn_8"]
    return result


# Leakage

def measure_leakage(bench, levels):
    vdd = bench.vdd
    body = f"""
vdd VDD 0 {vdd}
{bias_lines(bench)}
vpre PRESET 0 0
vref REF 0 0
vdcen DC_EN 0 0
vfup DC_FUP 0 0
vfdn DC_FDN 0 0
vfine DC_FINE 0 0
vt3 T3 0 {vdd}
vt2 T2 0 0
vt1 T1 0 0
vt0 T0 0 0
vc3 C3 0 {vdd}
vc2 C2 0 0
vc1 C1 0 0
vc0 C0 0 0
vup UP 0 0
vupb UPB 0 {vdd}
vdn DN 0 0
vdnb DNB 0 {vdd}
vb5 B5 0 0
vb4 B4 0 {vdd}
vb3 B3 0 0
vb2 B2 0 0
vb1 B1 0 0
vb0 B0 0 0
vvcp VCP 0 {levels['vcppre']:.4f}
vvi VI 0 {SEARCH_VI}
vvp VP 0 {levels['vpref']:.4f}
{bench.instance("filter", "rcc_filter")}
{bench.instance("cpi", "rcc_cp_int")}
{bench.instance("dcctl", "rcc_dcctl")}
{bench.instance("vco", "rcc_vco")}
.options gmin=1e-16
.control
op
let leak_vi = -i(vvi)
let leak_vcp = -i(vvcp)
echo "leak_vi_0v9 = $&leak_vi"
echo "leak_vcp_mid = $&leak_vcp"
alter vvi dc = 0.5
op
let leak_vi = -i(vvi)
echo "leak_vi_0v5 = $&leak_vi"
alter vvi dc = 1.3
op
let leak_vi = -i(vvi)
echo "leak_vi_1v3 = $&leak_vi"
alter vvi dc = {SEARCH_VI}
alter vvcp dc = {levels['vl']:.4f}
op
let leak_vcp = -i(vvcp)
echo "leak_vcp_low = $&leak_vcp"
alter vvcp dc = {levels['vh']:.4f}
op
let leak_vcp = -i(vvcp)
echo "leak_vcp_high = $&leak_vcp"
.endc
"""
    log = bench.run("leakage", body)
    # A source's current is positive into its plus node, so -i(v) is the current out of the node.
    return figures(log, ["leak_vi_0v9", "leak_vi_0v5", "leak_vi_1v3", "leak_vcp_mid", "leak_vcp_low",
                         "leak_vcp_high"], "leakage")


# PFD: reset pulse and charge in lock, then the lock flags' thresholds

# The flags follow each cycle's own pulses and change after REF falls, so each offset is held for one cycle,
# and the offsets follow the lock cycles in the same deck.
LOCK_CYCLES = 5
FLAG_OFFSETS = [0.2e-9, 0.4e-9, 0.6e-9, 0.8e-9, 1.0e-9, 1.2e-9, 3.5e-9, 4.0e-9, 4.5e-9]
REF_START = 25e-9


def pfd_body(bench, offsets, step, output):
    """PFD and both pumps, with DIVCLK edges at the given offsets after REF, one a cycle."""
    vdd = bench.vdd
    flags = has_flags(bench)
    edge = 50e-12
    points = [(0.0, vdd)]
    for cycle, offset in enumerate(offsets):
        rise = REF_START + cycle * REF_PERIOD + offset + 1e-12
        points += [(rise - edge / 2, vdd), (rise + edge / 2, 0.0),
                   (rise + REF_PERIOD / 2 - edge / 2, 0.0), (rise + REF_PERIOD / 2 + edge / 2, vdd)]
    pwl = " ".join(f"{t:.5e} {v:.4f}" for t, v in points)
    stop = REF_START + len(offsets) * REF_PERIOD + 5e-9
    monitors = ["LD_NEAR", "LD_FAR"] if flags else ["UP_MON", "DN_MON"]
    body = f"""
vdd VDD 0 {vdd}
vhi HI 0 {vdd}
vrefs s_ref 0 PULSE(0 {vdd} {REF_START - 50e-12:.4e} 100p 100p {REF_PERIOD / 2 - 100e-12:.4e} {REF_PERIOD:.4e})
rref s_ref REF 1k
vfbs s_fb 0 PWL({pwl})
xfbp DIVCLK s_fb HI HI sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbn DIVCLK s_fb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vens s_en 0 PWL(0 0 12n 0 12.1n {vdd})
ren s_en LOOP_EN 1k
{bench.instance("pfd", "rcc_pfd")}
c{monitors[0].lower()} {monitors[0]} 0 10f
c{monitors[1].lower()} {monitors[1]} 0 10f
cwu UP 0 2f
cwub UPB 0 2f
cwd DN 0 2f
cwdb DNB 0 2f
ibp VDD IB_CPP 10u
ibi VDD IB_CPI 10u
vc3 C3 0 {vdd}
vc2 C2 0 0
vc1 C1 0 0
vc0 C0 0 0
{bench.instance("cpp", "rcc_cp_prop", {"OUT": "OUTP"})}
{bench.instance("cpi", "rcc_cp_int", {"OUT": "OUTI"})}
vmp OUTP 0 0.9
vmi OUTI 0 0.9
.options method=trap
.control
tran {step / 2:.3e} {stop:.4e} 0 {step:.3e}
set wr_singlescale
set wr_vecnames
wrdata {output}.txt v(ref) v(divclk) v(up) v(dn) i(vmp) i(vmi) v({monitors[0].lower()}) v({monitors[1].lower()})
.endc
"""
    return body


def has_flags(bench):
    return bench.has_port("rcc_pfd", "LD_NEAR") and bench.has_port("rcc_pfd", "LD_FAR")


def pfd_offsets(bench):
    return [0.0] * LOCK_CYCLES + (FLAG_OFFSETS if has_flags(bench) else [])


def flag_read_time(index):
    """Time at which the flags are read for FLAG_OFFSETS[index], three quarters into its cycle."""
    return REF_START + (LOCK_CYCLES + index + 1) * REF_PERIOD - REF_PERIOD / 4


def flag_thresholds(readings, reset):
    """LD_NEAR and LD_FAR thresholds as pulse widths from (offset, near, far) readings."""
    near_on = [offset for offset, near, _ in readings if near]
    near_off = [offset for offset, near, _ in readings if not near]
    far_on = [offset for offset, _, far in readings if far]
    far_off = [offset for offset, _, far in readings if not far]
    if not (near_on and near_off and far_on and far_off) or max(near_on) > min(near_off) \
            or max(far_off) > min(far_on):
        raise BenchError(f"the lock flags do not switch once over the offsets: {readings}")
    return (max(near_on) + min(near_off)) / 2 + reset, (max(far_off) + min(far_on)) / 2 + reset


def start_pfd(bench):
    """Start the PFD deck, the longest block run, beside the others."""
    return bench.submit("pfd", pfd_body(bench, pfd_offsets(bench), 10e-12, "pfd"))


def measure_pfd(bench, run):
    vdd = bench.vdd
    flags = has_flags(bench)
    monitors = ["LD_NEAR", "LD_FAR"] if flags else ["UP_MON", "DN_MON"]
    run.result()
    names = ["v(ref)", "v(divclk)", "v(up)", "v(dn)", "i(vmp)", "i(vmi)", f"v({monitors[0].lower()})",
             f"v({monitors[1].lower()})"]
    table = bench.table("pfd.txt", names)
    times = table["time"]
    half = vdd / 2
    hysteresis = 0.1 * vdd
    ref = crossings(times, table["v(ref)"], half, hysteresis=hysteresis)
    up_rise = crossings(times, table["v(up)"], half, hysteresis=hysteresis)
    up_fall = crossings(times, table["v(up)"], half, rising=False, hysteresis=hysteresis)
    dn_rise = crossings(times, table["v(dn)"], half, hysteresis=hysteresis)
    dn_fall = crossings(times, table["v(dn)"], half, rising=False, hysteresis=hysteresis)

    # Reset pulse and net charge in the last lock cycle
    cycle_start = REF_START + (LOCK_CYCLES - 1) * REF_PERIOD - 2e-9
    cycle_stop = cycle_start + REF_PERIOD

    def first_after(edges, start):
        later = edges[edges > start]
        if len(later) == 0:
            raise BenchError("the PFD run lacks an UP or DN edge in the lock cycles")
        return later[0]

    reset = min(first_after(up_fall, cycle_start), first_after(dn_fall, cycle_start)) - \
        max(first_after(up_rise, cycle_start), first_after(dn_rise, cycle_start))
    if not 0 < reset < 2e-9:
        raise BenchError(f"the PFD reset pulse reads {reset * 1e12:.0f} ps")
    window = (times >= cycle_start) & (times <= cycle_stop)
    charge = {name: float(np.trapezoid(table[f"i({name})"][window], times[window])) for name in ("vmp", "vmi")}
    result = {"reset_s": float(reset), "q_prop_c": charge["vmp"], "q_int_c": charge["vmi"]}

    # Flags read after REF falls in each offset's cycle
    if flags:
        readings = []
        for index, offset in enumerate(FLAG_OFFSETS):
            at = flag_read_time(index)
            near = float(np.interp(at, times, table["v(ld_near)"])) > half
            far = float(np.interp(at, times, table["v(ld_far)"])) > half
            readings.append((offset, near, far))
        result["flags"] = readings
        result["ld_near_s"], result["ld_far_s"] = flag_thresholds(readings, reset)
    return result


# Dividers

def measure_dividers(bench):
    vdd = bench.vdd
    run_port = bench.has_port("rcc_div2", "DIV_RUN")
    decks = []
    cases = [(16, 800e6), (8, 400e6)]
    for n, frequency in cases:
        period = 1 / frequency
        run_at = 10.3 * period
        stop = run_at + (n * 4 + 2) * period
        code = code_lines(["N2", "N1", "N0"], (n // 2) % 8, vdd, "n")
        run_source = f"vrun s_run 0 PWL(0 0 {run_at:.4e} 0 {run_at + 100e-12:.4e} {vdd})\nrrun s_run DIV_RUN 1k" \
            if run_port else ""
        body = f"""
vdd VDD 0 {vdd}
vclk s_ck 0 PULSE(0 {vdd} {period / 4:.4e} 100p 100p {period / 2 - 100e-12:.4e} {period:.4e})
rclk s_ck CKV 1k
{code}
{run_source}
{bench.instance("div2", "rcc_div2")}
{bench.instance("count", "rcc_count")}
cdivclk DIVCLK 0 15f
.options method=trap
.control
tran {period / 50:.4e} {stop:.4e} 0 {period / 50:.4e}
set wr_singlescale
set wr_vecnames
wrdata div_{n}.txt v(ckv) v(divclk)
.endc
"""
        decks.append((f"div_{n}", body))
    bench.run_all(decks)
    result = {}
    for n, frequency in cases:
        table = bench.table(f"div_{n}.txt", ["v(ckv)", "v(divclk)"])
        times = table["time"]
        ckv = crossings(times, table["v(ckv)"], vdd / 2, hysteresis=0.1 * vdd)
        divclk = crossings(times, table["v(divclk)"], vdd / 2, hysteresis=0.1 * vdd)
        if len(divclk) < 3:
            raise BenchError(f"the divider chain gave {len(divclk)} DIVCLK edges at N = {n}")
        spacing = np.diff(divclk[-3:]) * frequency
        if np.any(np.abs(spacing - n) > 0.1):
            raise BenchError(f"the divider chain divides by {spacing} at N = {n}")
        delays = [edge - ckv[ckv < edge][-1] for edge in divclk[-2:]]
        result[f"delay_{n}_s"] = float(np.mean(delays))
        if run_port:
            run_at = 10.3 / frequency
            first = divclk[divclk > run_at]
            if len(first) == 0:
                raise BenchError(f"no DIVCLK edge after DIV_RUN at N = {n}")
            result[f"first_{n}_periods"] = float((first[0] - run_at) * frequency)
    return result


# Loop bandwidth and margin

def loop_figures(curves, pumps, capacitance):
    results = {}
    for n in N_VALUES:
        ipc, iic = PUMP_CODES[n]
        prop = pumps[ipc]
        integral = pumps[iic]
        loop = Loop(kp_hz_per_v=curves[n]["kp_hz_per_v"], ki_hz_per_v=curves[n]["ki_hz_per_v"],
                    ip_a=(prop["prop_up"]["a"] + prop["prop_dn"]["a"]) / 2,
                    ii_a=(integral["int_up"]["a"] + integral["int_dn"]["a"]) / 2,
                    r_ohm=capacitance["r_ohm"], cp_f=capacitance["cp_f"], c1_f=capacitance["c1_f"],
                    cb_f=capacitance["cb_f"], c2_f=capacitance["c2_f"], n=n, ref_period_s=REF_PERIOD)
        results[f"N{n}"] = measure(loop)
        figure = results[f"N{n}"]
        say(f"loop: N = {n}, band {curves[n]['band']}, IPC {ipc}, IIC {iic}: fc {figure.crossover_hz / 1e6:.3f} MHz, "
            f"fz {figure.zero_hz / 1e6:.3f} MHz, bandwidth {figure.bandwidth_hz / 1e6:.3f} MHz, "
            f"margin {figure.margin_deg:.1f} deg")
    return results, worst(results)


# Parameter dictionary of the model

def model_values(levels, ring, pumps, capacitance, dc, leakage, pfd, dividers, stand_ins):
    table, chosen, curves, _ = ring
    top = curves[max(N_VALUES)]
    values = {
        "vdd_v": levels["vdd"], "temp_c": levels["temp"], "vpref_v": levels["vpref"], "vl_v": levels["vl"],
        "vh_v": levels["vh"], "vipre_v": levels["vipre"], "vcppre_v": levels["vcppre"],
        "bias_start_s": levels["bias_start_s"],
        "ring_gain_hz": top["f_search_hz"], "ring_ki_hz_per_v": top["ki_hz_per_v"],
        "ring_kp_hz_per_v": top["kp_hz_per_v"], "ring_curvature_per_v2": top["curvature_per_v2"],
        "ring_band_hz": {str(band): freq for band, freq in sorted(table.items())},
        "pfd_reset_s": pfd["reset_s"],
        "cp_prop_a": (pumps[8]["prop_up"]["a"] + pumps[8]["prop_dn"]["a"]) / 2,
        "cp_int_a": (pumps[8]["int_up"]["a"] + pumps[8]["int_dn"]["a"]) / 2,
        "cp_prop_mismatch": 2 * (pumps[8]["prop_up"]["a"] - pumps[8]["prop_dn"]["a"]) /
        (pumps[8]["prop_up"]["a"] + pumps[8]["prop_dn"]["a"]),
        "cp_int_mismatch": 2 * (pumps[8]["int_up"]["a"] - pumps[8]["int_dn"]["a"]) /
        (pumps[8]["int_up"]["a"] + pumps[8]["int_dn"]["a"]),
        "cp_prop_lock_charge_c": pfd["q_prop_c"], "cp_int_lock_charge_c": pfd["q_int_c"],
        "cp_vp_min_v": max(pumps[code]["prop_" + state]["low_v"] for code in pumps for state in ("up", "dn")),
        "cp_vp_max_v": min(pumps[code]["prop_" + state]["high_v"] for code in pumps for state in ("up", "dn")),
        "cp_vcp_min_v": max(pumps[code]["int_" + state]["low_v"] for code in pumps for state in ("up", "dn")),
        "cp_vcp_max_v": min(pumps[code]["int_" + state]["high_v"] for code in pumps for state in ("up", "dn")),
        "c1_f": capacitance["c1_f"], "cb_f": capacitance["cb_f"], "c2_f": capacitance["c2_f"],
        "r_ohm": capacitance["r_ohm"], "cp_f": capacitance["cp_f"],
        "dc_irc_a": dc["irc_a"], "dc_ratio_error_down": dc["codes"][8]["error_dn"],
        "dc_ratio_error_up": dc["codes"][8]["error_up"], "dc_trim_step": dc["trim_step"],
        "dc_fine_division": dc["fine_division"],
        "leak_vi_a": leakage["leak_vi_0v9"], "leak_vcp_a": leakage["leak_vcp_mid"],
    }
    if "ld_near_s" in pfd:
        values["ld_near_s"] = pfd["ld_near_s"]
        values["ld_far_s"] = pfd["ld_far_s"]
    # The closed loop's Vi offset against the open-loop curves has no block run yet, so the model runs on the
    # open-loop curves. The cold start, hold and alarm rows do not rest on Vi to within its 11 to 22 mV.
    if "ring_vi_shift_v" not in stand_ins:
        values["ring_vi_shift_v"] = 0.0
        say("ring_vi_shift_v is not measured and is set to 0")
    for key, value in stand_ins.items():
        if key in values and key != "ring_vi_shift_v":
            raise BenchError(f"{key} is measured, so it takes no stand-in")
        values[key] = value
    return values


def compare_sets(measured, path):
    """Largest relative difference between the measured values and a committed include."""
    if not os.path.isfile(path):
        raise BenchError(f"no committed set at {path}")
    committed = {}
    for line in open(path):
        match = re.match(r"\s*localparam real PARAM_([A-Z0-9_]+)\s*=\s*([-+0-9.eE]+);", line)
        if match:
            committed[match.group(1).lower()] = float(match.group(2))
    worst_key, worst_diff = None, 0.0
    for key, value in measured.items():
        if not isinstance(value, float) or key not in committed:
            continue
        scale = max(abs(committed[key]), abs(value))
        difference = abs(value - committed[key]) / scale if scale else 0.0
        if worst_key is None or difference > worst_diff:
            worst_key, worst_diff = key, difference
    if worst_key is None:
        raise BenchError(f"{path} shares no key with the measured set")
    return worst_key, worst_diff


def parse_stand_ins(items):
    values = {}
    for item in items:
        key, _, text = item.partition("=")
        try:
            values[key.strip()] = float(text)
        except ValueError as error:
            raise BenchError(f"stand-in {item!r} is not KEY=NUMBER") from error
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--temp", type=float, default=None, help="temperature in C, else the corner's")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--model-dir", default=os.environ.get("RCC_MODEL_DIR", os.path.join(ROOT, "model")))
    parser.add_argument("--rtl-dir", default=os.environ.get("RCC_RTL_DIR", os.path.join(ROOT, "rtl")))
    parser.add_argument("--params-tool", default=os.environ.get(
        "RCC_PARAMS_TOOL", os.path.join(ROOT, "python", "rcc", "model_params.py")))
    parser.add_argument("--step-check", action="store_true", help="also run the top band at half the step")
    parser.add_argument("--blocks-only", action="store_true", help="stop after the block runs and the loop gain")
    parser.add_argument("--stand-in", action="append", default=[], metavar="KEY=VALUE",
                        help="a model value that no block run gives yet; refused under sign-off")
    parser.add_argument("--dictionary", help="write the measured dictionary to this JSON file as well")
    parser.add_argument("--cell-file", action="append", default=[], metavar="CELL=PATH",
                        help="take a block from another file while developing; refused under sign-off")
    parser.add_argument("--from-measured", metavar="JSON",
                        help="skip the block runs and run the model on an earlier run's measured.json")
    args = parser.parse_args()

    started = time.time()
    folder = os.path.abspath(args.folder or os.path.join(ROOT, "build", "model", args.corner))
    os.makedirs(folder, exist_ok=True)
    if "SIGNOFF_HEADER" in os.environ:
        if args.stand_in or args.from_measured or args.cell_file:
            raise BenchError("stand-in values and earlier results are for development runs, not sign-off")
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        cell_files = [netlist]
    else:
        from header import CORNERS, header as make_header
        process, rescap, vdd, temp = CORNERS[args.corner]
        if args.temp is not None:
            temp = args.temp
        header = os.path.join(folder, "header.spice")
        with open(header, "w") as handle:
            handle.write(make_header(process, rescap, vdd, temp))
        swapped = dict(item.split("=", 1) for item in args.cell_file)
        unknown = set(swapped) - set(BLOCKS)
        if unknown:
            raise BenchError(f"no block {', '.join(sorted(unknown))}")
        cell_files = [swapped.get(name, os.path.join(ROOT, "ip", name + ".spice")) for name in BLOCKS]
    for path in [header] + cell_files:
        if not os.path.isfile(path):
            raise BenchError(f"missing {path}")
    cells = os.path.join(folder, "blocks.spice")
    with open(cells, "w") as handle:
        handle.writelines(f".include {path}\n" for path in cell_files)
    ports = subckt_ports(cell_files)
    bench = Bench(folder, header, cells, vdd, temp, args.corner, ports)
    bench.cell_files = cell_files
    say(f"corner {args.corner}, {vdd} V, {temp} C, in {folder}")

    # Model alone on an earlier run's blocks
    if args.from_measured:
        with open(args.from_measured) as handle:
            values = json.load(handle)[args.corner]
        values.update(parse_stand_ins(args.stand_in))
        run_model(args, bench, values)
        return

    # Block runs, with the PFD deck started first
    pfd_run = start_pfd(bench)
    levels = measure_levels(bench)
    levels.update(vdd=vdd, temp=temp)
    say(f"levels: VPREF {levels['vpref']:.4f} V, VL {levels['vl']:.4f} V, VH {levels['vh']:.4f} V, "
        f"bias start {levels['bias_start_s'] * 1e9:.0f} ns")
    pumps = measure_pumps(bench, sorted(set(PUMP_CODE_STEPS) | {code for pair in PUMP_CODES.values() for code in pair}))
    capacitance = measure_filter(bench, levels)
    currents, charge = measure_dcctl(bench, levels)
    dc = dc_figures(currents, charge, capacitance)
    leakage = measure_leakage(bench, levels)
    pfd = measure_pfd(bench, pfd_run)
    dividers = measure_dividers(bench)
    ring = measure_ring(bench, levels, step_check=args.step_check)
    table, chosen, curves, step = ring

    # Block figures
    ceff = effective_capacitance(capacitance["c1_f"], capacitance["cb_f"], capacitance["c2_f"])
    for n in N_VALUES:
        print(f"band_n{n} = {chosen[n]}")
        print(f"ki_n{n}_mhz_per_v = {curves[n]['ki_hz_per_v'] / 1e6:.1f}")
        print(f"kp_n{n}_mhz_per_v = {curves[n]['kp_hz_per_v'] / 1e6:.1f}")
        print(f"vi_lock_n{n}_v = {curves[n]['vi_lock_v']:.4f}")
    if step is not None:
        print(f"ring_step_error_pct = {step:.3f}")
    print(f"ip8_ua = {(pumps[8]['prop_up']['a'] + pumps[8]['prop_dn']['a']) / 2 * 1e6:.2f}")
    print(f"ii8_ua = {(pumps[8]['int_up']['a'] + pumps[8]['int_dn']['a']) / 2 * 1e6:.2f}")
    for name in ("prop", "int"):
        mismatch = max(abs(pumps[code][f"{name}_up"]["a"] / pumps[code][f"{name}_dn"]["a"] - 1) for code in pumps)
        print(f"{name}_mismatch_max_pct = {mismatch * 100:.2f}")
    print(f"c1_pf = {capacitance['c1_f'] * 1e12:.4f}")
    print(f"cb_ff = {capacitance['cb_f'] * 1e15:.3f}")
    print(f"c2_pf = {capacitance['c2_f'] * 1e12:.4f}")
    print(f"ceff_pf = {ceff * 1e12:.2f}")
    print(f"r_kohm = {capacitance['r_ohm'] / 1e3:.3f}")
    print(f"r_tc_applied = {int(capacitance['r_tc_applied'])}")
    print(f"cp_pf = {capacitance['cp_f'] * 1e12:.4f}")
    print(f"irc_ua = {dc['irc_a'] * 1e6:.3f}")
    print(f"dc_event_ns = {dc['event_s'] * 1e9:.2f}")
    print(f"ratio_error_pct = {dc['ratio_error'] * 100:.2f}")
    print(f"trim_best = {dc['best_code']}")
    print(f"ratio_error_best_pct = {dc['codes'][dc['best_code']]['error'] * 100:.2f}")
    print(f"leak_vi_pa = {leakage['leak_vi_0v9'] * 1e12:.4f}")
    print(f"leak_vcp_pa = {leakage['leak_vcp_mid'] * 1e12:.4f}")
    print(f"pfd_reset_ps = {pfd['reset_s'] * 1e12:.1f}")
    if "ld_near_s" in pfd:
        print(f"ld_near_ns = {pfd['ld_near_s'] * 1e9:.3f}")
        print(f"ld_far_ns = {pfd['ld_far_s'] * 1e9:.3f}")
    for key, value in dividers.items():
        print(f"div_{key.replace('_s', '_ps')} = {value * 1e12:.1f}" if key.endswith("_s")
              else f"div_{key} = {value:.3f}")

    # Loop bandwidth and margin
    _, extremes = loop_figures(curves, pumps, capacitance)
    print(f"bw_min_mhz = {extremes['bw_min'][0] / 1e6:.3f}")
    print(f"bw_max_mhz = {extremes['bw_max'][0] / 1e6:.3f}")
    print(f"pm_min_deg = {extremes['pm_min'][0]:.2f}")
    say(f"least bandwidth at {extremes['bw_min'][1]}, greatest at {extremes['bw_max'][1]}, "
        f"least margin at {extremes['pm_min'][1]}")

    # Parameter set of the run
    values = model_values(levels, ring, pumps, capacitance, dc, leakage, pfd, dividers,
                          parse_stand_ins(args.stand_in))
    with open(os.path.join(folder, "measured.json"), "w") as handle:
        json.dump({args.corner: values}, handle, indent=1)
    if args.dictionary:
        with open(args.dictionary, "w") as handle:
            json.dump({args.corner: values}, handle, indent=1)
    print(f"block_cpu_s = {bench.cpu:.0f}")
    if args.blocks_only:
        return
    run_model(args, bench, values)
    print(f"bench_cpu_s = {bench.cpu:.0f}")
    say(f"done in {time.time() - started:.0f} s")


START_FRACTIONS = [0.0, 0.5, 1.0]
HOLD_N = 16
HOLD_US = 1000
RESULT_LINE = re.compile(r"^result (.*)$")


def load_generator(path):
    """The model's parameter generator, loaded from its file."""
    import importlib.util
    if not os.path.isfile(path):
        raise BenchError(f"no parameter generator at {path}")
    spec = importlib.util.spec_from_file_location("model_params", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def worst_residual_scales(generator, values):
    """Ring scale for each N that puts the target midway between the chosen band and its farther neighbour."""
    table = [freq for freq, _ in generator.band_table(values)]
    scales = {}
    for n in N_VALUES:
        target = n / REF_PERIOD
        band = min(range(len(table)), key=lambda code: abs(math.log(table[code] / target)))
        neighbours = [code for code in (band - 1, band + 1) if 0 <= code < len(table)]
        far = max(neighbours, key=lambda code: abs(math.log(table[code] / table[band])))
        scales[n] = target / math.sqrt(table[band] * table[far])
    return scales


def run_simulation(bench, binary, name, plusargs):
    log = os.path.join(bench.folder, f"{name}.log")
    with open(log, "w") as handle:
        process = subprocess.Popen(["vvp", "-n", binary] + plusargs, cwd=bench.folder, stdout=handle,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    with bench.lock:
        bench.cpu += usage.ru_utime + usage.ru_stime
    text = open(log).read()
    if os.waitstatus_to_exitcode(status) != 0:
        raise BenchError(f"vvp failed on {name}:\n" + "\n".join(text.splitlines()[-10:]))
    results = [RESULT_LINE.match(line) for line in text.splitlines()]
    results = [match.group(1) for match in results if match]
    if len(results) != 1:
        raise BenchError(f"{name} printed {len(results)} result lines")
    fields = {}
    for item in results[0].split():
        key, _, value = item.partition("=")
        try:
            fields[key] = float(value)
        except ValueError as error:
            raise BenchError(f"{name}: unreadable result {item!r}") from error
    say(f"{name}: " + " ".join(results[0].split()[1:]))
    return fields


def run_model(args, bench, values):
    corner = args.corner
    generator = load_generator(args.params_tool)

    # Parameter set of this run
    params = os.path.join(bench.folder, "params")
    try:
        path = generator.write_set(corner, values, params)
    except ValueError as error:
        raise BenchError(f"the parameter generator refused the measured set: {error}") from error
    worst_key, worst_difference = compare_sets(values, os.path.join(args.model_dir, "params",
                                                                    f"rcc_params_{corner}.svh"))
    print(f"param_change_max_pct = {worst_difference * 100:.2f}")
    say(f"largest change against the committed {corner} set: {worst_key}, {worst_difference * 100:.2f}%")

    # Model and logic
    sources = [os.path.join(ROOT, "bench", "model", "tb_cold.sv"), os.path.join(args.model_dir, "rcc_pll_model.sv")]
    rtl = sorted(os.path.join(args.rtl_dir, name) for name in os.listdir(args.rtl_dir) if name.endswith(".sv")) \
        if os.path.isdir(args.rtl_dir) else []
    if not rtl:
        raise BenchError(f"no SystemVerilog under {args.rtl_dir}")
    binary = os.path.join(bench.folder, "tb_cold.vvp")
    command = ["iverilog", "-g2012", "-o", binary, f"-DRCC_PARAMS=\"{path}\"", "-s", "tb_cold"] + sources + rtl
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")

    # Cold starts at the largest residual over the start window, and the hold
    scales = worst_residual_scales(generator, values)
    # Start the 1 ms hold first, because it is the longest run.
    jobs = [("hold", [f"+n={HOLD_N}", f"+hold_us={HOLD_US}"])]
    for n in N_VALUES:
        for fraction in START_FRACTIONS:
            jobs.append((f"cold_n{n}_f{fraction:.1f}", [f"+n={n}", f"+start_fraction={fraction}",
                                                         f"+ring_scale={scales[n]:.6f}"]))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run_simulation, bench, binary, name, plusargs) for name, plusargs in jobs]
        results = [future.result() for future in futures]

    alarms = int(sum(fields["alarms"] for fields in results))
    hold = results[0]
    colds = results[1:]
    cold_jobs = jobs[1:]
    missed = [name for (name, _), fields in zip(cold_jobs, colds) if fields["locked"] != 1]
    print(f"alarms = {alarms}")
    print(f"hold_1ms = {int(hold['locked'] == 1 and hold['losses'] == 0)}")
    if missed:
        raise BenchError(f"no lock in {', '.join(missed)}, so no lock_us")
    worst_cold = max(range(len(colds)), key=lambda index: colds[index]["lock_us"])
    print(f"lock_us = {colds[worst_cold]['lock_us']:.3f}")
    say(f"slowest cold start: {cold_jobs[worst_cold][0]}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveformError, LoopGainError) as error:
        print(f"model: FAILED: {error}", file=sys.stderr)
        sys.exit(1)

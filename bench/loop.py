#!/usr/bin/env python3
"""Closed-loop transistor bench of raisecapclock."""
import argparse
import json
import os
import resource
import shutil
import subprocess
import sys
import time

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
sys.path.insert(0, os.path.join(ROOT, "bench"))

from rcc.lock import (agreement, correction_right, cycles_to_limit, event_flags, extremes, headroom,  # noqa: E402
                      judge_handoff, judge_lock, pair_offsets, settling_time, stepped_edges)
from rcc.waveform import WaveformError, crossings, edge_shape, read_table, window_mean  # noqa: E402

BLOCKS = ["rcc_bias", "rcc_pfd", "rcc_cp_prop", "rcc_cp_int", "rcc_filter", "rcc_dcctl",
          "rcc_vco", "rcc_div2", "rcc_count", "rcc_outbuf"]
REF_PERIOD = 20e-9
NHALF = 8
TARGET_HZ = 2 * NHALF / REF_PERIOD
LEAD = 2.5e-9
REFINE_STEPS = 2
BAND_STEPS = 10
OSC_STOP = 45e-9
OSC_SETTLE = 15e-9
PHASE_STOP = 75e-9
OPEN_REF_START = 5e-9
PLATE_STOP = 1.5e-6
PLATE_WINDOW = 100e-9
# The two-run form settles the plates again where the Vi of lock lies more than PLATE_VI_SHIFT from the first plate
# run's, or where the ring still moved by more than PLATE_TAIL over that run's last 100 ns (0.014% at slow and
# 0.001% at fast in the sign-off rehearsal)
PLATE_VI_SHIFT = 0.01
PLATE_TAIL = 5e-5
# The plates start from the committed levels of an earlier run of this bench at the corner where these exist for the
# band chosen, and a short run checks that the ring no longer moves. A run that still moves goes on for PLATE_STOP.
PLATE_PRESETS = os.path.join(ROOT, "bench", "presets")
PLATE_CHECK_STOP = 400e-9
PLATE_PRESET_DRIFT = 2e-4
PFD_CYCLES = 3
CYCLES = 140
FIRST_CHECK = 100
CHECK_EVERY = 5

# Cap the step at 40 ps at tt, about 31 points a cycle at 800 MHz, and at 25 ps elsewhere. At fast a 40 ps
# cap needs about nine Newton iterations a point against five at 25 ps and costs more, while at tt it is the
# cheaper cap. Under trap the ring runs a little slow, so the Vi preset comes from an open-loop run of the whole
# PLL with the same cap and REF running, and the bench prints the error against a 10 ps step. KLU halves the
# time spent in the matrix; .noise is never run here.
STEP_CAPS = {"tt": 40e-12}
OTHER_CAP = 25e-12
MAX_STEP = OTHER_CAP
FINE_STEP = 10e-12
VCP_BELOW_VH = 0.04

# With Vi, Vp and Vcp held by .ic, gmin and source stepping can fail on the dynamic nodes of the PFD and the
# DC control, and then either stop on a bad state or creep along in a transient operating point. The preset
# runs therefore start their Newton iterations from the plain operating point of the same netlist.
PRESET_NODES = {"xpll.vi", "xpll.vp", "xpll.vcp"}
OP_ATTEMPTS = 6
OP_NUDGE = 3e-4

# The tuning runs load the ring with the output buffer's input capacitance (outbuf_modes deck at tt)
# in place of the buffer, which would add a sixth to their cost.
BUFFER_INPUT_F = 2.478e-15

# Pump compliance, the OUT range where the up and down currents differ by at most 2% (pump block decks, schematic)
COMPLIANCE = {
    "vcp": (0.45, 1.30),
    "vp": (0.55, 1.25),
}

AGREEMENT_CYCLES = 80
STEP_CYCLES = 40

# The whole closed loop runs at tt, where lock_typical judges it, and wherever the open-loop run predicts no more
# than 30 minutes for it. The prediction is its density of time points times the run's length, at a fixed cost of
# a point (about 24 ms for the whole PLL at tt, doc/bringup.md), so the choice does not follow the machine's
# load. Elsewhere the specification's two-run form serves.
WHOLE_CORNERS = ("tt",)
WHOLE_MINUTES = 30
COST_PER_POINT = 24e-3
DENSITY_WINDOW = 40e-9

# Two-run form: a settling run with the ring and dividers behavioural, fitted to the ring's runs at the corner,
# then a transistor run started in lock from its state, ten cycles in lock and a REF step for the agreement.
# The behavioural ring leaves CKV low, so nothing switches at the ring's rate and the step can be longer.
TWIN_CYCLES = 300
# The settling run stops at half the settle rule's drift, so that the transistor run starts from a quieter state
TWIN_STOP_DRIFT = 5e-12
TWIN_MAX_STEP = 200e-12
TWIN_FIRST_DIVCLK = 37e-9
# DIVCLK's edges in the open-loop runs count from here, after the dividers' start
DIVCLK_FROM = 30e-9
TWIN_INSTANCES = ("xvco", "xdiv2", "xcount")
LOCK_CYCLES = 10
CORRECTION_SPAN = 10
# Vcp can walk towards a DC-control limit in lock (0.8 mV a cycle at slow in an earlier settling run), so the
# settling run also stops only where Vcp's trend over its last cycles keeps it clear of VL and VH for half as long
# again as the transistor run lasts.
TREND_CYCLES = 20
EVENT_MARGIN = 1.5
KI_STEP = 0.02
KP_STEP = 0.05
REF_MIDPOINT = 50e-12
MODEL_STEP_TB = os.path.join(ROOT, "bench", "loop_step.sv")
# The model runs with the committed parameter set of the corner, the one that ships; the model bench reports how
# far that set lies from its own block runs at the corner.
MODEL_SETS = os.path.join(ROOT, "model", "params")

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


class BenchError(Exception):
    """A run that failed or left no usable waveform."""


def say(message):
    print(f"loop: {message}", file=sys.stderr, flush=True)


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def code_sources(codes, vdd):
    """Constant control codes, each through the logic's 1 kOhm output."""
    lines = []
    for name, level in codes.items():
        lines.append(f"v_{name.lower()} s_{name.lower()} 0 {vdd * level:.4f}")
        lines.append(f"r_{name.lower()} s_{name.lower()} {name} 1k")
    return "\n".join(lines)


def pll_codes(band, nhalf, pump_code=8):
    codes = {}
    for name, value, width in (("BAND", band, 6), ("NHALF", nhalf % 8, 3), ("IPC", pump_code, 4),
                               ("IIC", pump_code, 4),
                               ("TRIM", 8, 4), ("OUTSEL", 0, 2)):
        for index, bit in zip(reversed(range(width)), bits(value, width)):
            codes[f"{name}{index}"] = bit
    codes.update({"PRESET": 0, "DIV_RUN": 1, "DC_FUP": 0, "DC_FDN": 0, "DC_FINE": 0, "SEL_REF": 0, "OUT_EN": 1,
                  "PD": 0})
    return codes


class Pipe:
    """ngspice in its pipe mode, fed one group of commands at a time."""

    def __init__(self, deck, folder, log):
        self.log = log
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)

    def send(self, *commands):
        """Run the commands and return what ngspice printed for them."""
        self.count += 1
        mark = f"loop_mark_{self.count}"
        self.process.stdin.write("\n".join([*commands, f"echo {mark}"]) + "\n")
        self.process.stdin.flush()
        printed = []
        for line in self.process.stdout:
            self.log.write(line)
            printed.append(line)
            if line.strip() == mark:
                return "".join(printed)
        raise BenchError("ngspice ended in its pipe mode:\n" + "".join(printed[-15:]))

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.log.write(self.process.stdout.read())
        return self.process.wait()


class Bench:
    def __init__(self, folder, header, cells, vdd, corner):
        self.folder = folder
        self.header = header
        self.cells = cells
        self.vdd = vdd
        self.corner = corner
        self.cpu = 0.0
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)

    def write_deck(self, name, body, top=None):
        """Write {name}.sp: title, models, cells, the top level and the body."""
        deck = os.path.join(self.folder, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(f"* raisecapclock {name} at {self.corner}\n")
            handle.write(f".include {self.header}\n.include {self.cells}\n")
            handle.write(f".include {top or os.path.join(ROOT, 'ip', 'rcc_pll.spice')}\n")
            handle.write(body)
            handle.write("\n.end\n")
        return deck

    def run(self, name, body, top=None):
        """Run one deck in the bench folder and return its log."""
        deck = self.write_deck(name, body, top)
        log = os.path.join(self.folder, f"{name}.log")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, stdout=handle,
                                    stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        text = open(log).read()
        if result.returncode != 0 or "fatal" in text.lower() or "simulation(s) aborted" in text:
            tail = "\n".join(text.splitlines()[-15:])
            raise BenchError(f"ngspice failed on {name} (exit {result.returncode}):\n{tail}")
        return text

    def table(self, name, signals):
        return read_table(os.path.join(self.folder, f"{name}.txt"), signals)

    def run_until(self, name, body, start, checks, finish, settled, top=None):
        """Run one deck in ngspice's pipe mode, halting at each check time, until settled(name) holds.

        start holds the commands up to and with the transient, which runs to the last check time, and finish
        those after it, the last of which writes {name}.txt; each halt writes it too. Returns the log and the
        time at which the run stopped."""
        deck = self.write_deck(name, body, top)
        log = os.path.join(self.folder, f"{name}.log")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as handle:
            pipe = Pipe(deck, self.folder, handle)
            try:
                ended = checks[-1]
                halts = list(checks[:-1])
                pipe.send(*([f"stop when time > {halts[0]:.5e}"] if halts else []), *start)
                for index, halt in enumerate(halts):
                    pipe.send(finish[-1])
                    if settled(name):
                        say(f"settled by {halt * 1e6:.3f} us: the run stops there")
                        ended = halt
                        break
                    following = [f"stop when time > {halts[index + 1]:.5e}"] if index + 1 < len(halts) else []
                    pipe.send("delete all", *following, "resume")
                pipe.send(*finish)
            finally:
                code = pipe.close()
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        text = open(log).read()
        if code != 0 or "fatal" in text.lower() or "simulation(s) aborted" in text:
            tail = "\n".join(text.splitlines()[-15:])
            raise BenchError(f"ngspice failed on {name} (exit {code}):\n{tail}")
        return text, ended


def ring_sources(vdd, band, vi):
    """Supply, bias with diode loads on its pump and DC-control outputs, VI and the band code of a ring run."""
    codes = code_sources({f"BAND{index}": bit for index, bit in zip(reversed(range(6)), bits(band, 6))}, vdd)
    return f"""vdd VDD 0 {vdd}
vpd s_pd 0 0
rpd s_pd PD 1k
xbias PD IB_CPP IB_CPI IB_DC VPREF VL VH VIPRE VCPPRE VDD 0 rcc_bias
xdcpp IB_CPP IB_CPP 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcpi IB_CPI IB_CPI 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xddc IB_DC IB_DC 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vvi VI 0 {vi}
{codes}"""


def measure_oscillator(bench, band, vi, step=None, name="osc", vp_offset=0.0):
    """Frequency at CKV and the bias levels, with the loop open, VI forced and VP vp_offset above VPREF."""
    step = step or MAX_STEP
    vdd = bench.vdd
    body = f"""
{ring_sources(vdd, band, vi)}
vvp VPX VPREF {vp_offset}
xvco VI VPX VPREF BAND5 BAND4 BAND3 BAND2 BAND1 BAND0 CKV VDD 0 rcc_vco
vrun s_run 0 {vdd}
rrun s_run DIV_RUN 1k
xdiv2 CKV DIV_RUN CK2 RUN_CK VDD 0 rcc_div2
xcount CK2 RUN_CK 0 0 0 DIVCLK VDD 0 rcc_count
cdivclk DIVCLK 0 13f
cbuffer CKV 0 {BUFFER_INPUT_F:.3e}
cw_ckv CKV 0 4f
.options method=trap klu
.control
tran {step:.3e} {OSC_STOP:.3e} 0 {step:.3e}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(ckv) v(vpref) v(vl) v(vh)
.endc
"""
    bench.run(name, body)
    table = bench.table(name, ["v(ckv)", "v(vpref)", "v(vl)", "v(vh)"])
    edges = crossings(table["time"], table["v(ckv)"], vdd / 2, hysteresis=0.1 * vdd)
    edges = edges[edges > OSC_SETTLE]
    if len(edges) < 5:
        raise BenchError(f"the oscillator gave {len(edges)} edges after {OSC_SETTLE * 1e9:.0f} ns at band {band}, "
                         f"VI = {vi} V")
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    levels = {name: float(table[f"v({name})"][-1]) for name in ("vpref", "vl", "vh")}
    return frequency, levels


def bank_plates(path):
    """Bottom plates of the band bank, the second node of every MIM capacitor in rcc_vco, each with its ring node."""
    try:
        text = open(path).read()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    plates, inside = {}, False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "rcc_vco"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and len(words) > 3 and words[0][0] in "xX" and "cap_mim" in words[3]:
            plates[words[2].lower()] = words[1].lower()
    if not plates:
        raise BenchError(f"no bank capacitor of rcc_vco in {path}")
    return plates


def settle_plates(bench, band, vi, plates, start=None, name="plates", stop=PLATE_STOP):
    """Run the ring until the bank's floating plates settle, and return their levels and the ring's drift.

    The plates of the capacitors that are switched off float, and the ring's swing pumps them through the off
    switches' junctions for a microsecond and more after start, which speeds the ring up by a few tenths of a
    percent. Every whole-PLL run then starts with the plates at these levels. plates maps each plate to its ring
    node, and start holds the plates' levels from an earlier run, to go on from.

    A level is the one to set at the operating point, where the ring stands still: the ring node's level there plus
    the capacitor's mean voltage at the end of the run. The plate's own mean would leave it about 0.15 V high once
    the ring swings, because the node's mean in oscillation lies above its operating point."""
    vdd = bench.vdd
    nodes = sorted(set(plates.values()))
    probes = " ".join(f"v(xvco.{node})" for node in list(plates) + nodes)
    ic = ".ic " + " ".join(f"v(xvco.{plate})={start[plate]:.5f}" for plate in plates) if start else ""
    body = f"""
{ring_sources(vdd, band, vi)}
xvco VI VPREF VPREF BAND5 BAND4 BAND3 BAND2 BAND1 BAND0 CKV VDD 0 rcc_vco
cbuffer CKV 0 {BUFFER_INPUT_F + 13e-15:.3e}
{ic}
.options method=trap klu
.control
save v(ckv) {probes}
tran {MAX_STEP:.3e} {stop:.3e} 0 {MAX_STEP:.3e}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(ckv) {probes}
.endc
"""
    bench.run(name, body)
    table = bench.table(name, ["v(ckv)"] + [f"v(xvco.{node})" for node in list(plates) + nodes])
    time = table["time"]
    edges = crossings(time, table["v(ckv)"], vdd / 2, hysteresis=0.1 * vdd)

    def frequency(start, stop):
        inside = edges[(edges >= start) & (edges < stop)]
        if len(inside) < 5:
            raise BenchError(f"the plate run gave {len(inside)} ring edges between {start:.2e} and {stop:.2e} s")
        return (len(inside) - 1) / (inside[-1] - inside[0])

    early = frequency(OSC_SETTLE, OSC_SETTLE + PLATE_WINDOW)
    before = frequency(time[-1] - 2 * PLATE_WINDOW, time[-1] - PLATE_WINDOW)
    late = frequency(time[-1] - PLATE_WINDOW, time[-1])
    levels = {}
    for plate, node in plates.items():
        across = table[f"v(xvco.{plate})"] - table[f"v(xvco.{node})"]
        levels[plate] = table[f"v(xvco.{node})"][0] + window_mean(time, across, time[-1] - PLATE_WINDOW, time[-1])
    return levels, late / early - 1, late / before - 1


def plate_preset(folder, corner, band, plates):
    """The committed plate levels for the corner, or None where none exist or they were taken in another band or
    bank. A preset that can't be read stops the bench."""
    path = os.path.join(folder, f"plates_{corner}.json")
    if not os.path.exists(path):
        return None
    try:
        preset = json.load(open(path))
        levels = {str(plate): float(level) for plate, level in preset["levels"].items()}
        preset_band, vi = int(preset["band"]), float(preset["vi"])
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise BenchError(f"{path} can't be read: {error}") from None
    if preset_band != band or sorted(levels) != sorted(plates):
        say(f"the plate preset of {corner} is for band {preset_band} and {len(levels)} plates, not band {band} "
            f"and {len(plates)}: the plates settle from the operating point")
        return None
    return {"vi": vi, "levels": levels}


def write_plates(folder, corner, band, vi, levels):
    """The plates' levels as this run left them, in the form of a committed preset."""
    with open(os.path.join(folder, "plates.json"), "w") as handle:
        json.dump({"corner": corner, "band": band, "vi": round(vi, 5),
                   "levels": {plate: round(level, 5) for plate, level in sorted(levels.items())}}, handle, indent=1)


def find_operating_point(bench):
    """Band nearest the target at VI = 0.9 V, and the VI that gives the target in it."""
    cache = {}

    def frequency(code, vi=0.9):
        if (code, vi) not in cache:
            cache[(code, vi)] = measure_oscillator(bench, code, vi)
            say(f"band {code:2d} at VI = {vi:.4f} V: {cache[(code, vi)][0] / 1e6:.1f} MHz")
        return cache[(code, vi)][0]

    # Bracket the target between two bands, stepping by the period's slope between the two bands nearest it
    fastest, slowest = frequency(0), frequency(63)
    if not slowest <= TARGET_HZ <= fastest:
        raise BenchError(f"the target lies outside {slowest / 1e6:.0f} to {fastest / 1e6:.0f} MHz at VI = 0.9 V")
    for step in range(BAND_STEPS):
        measured = {code: cache[(code, vi)][0] for code, vi in cache if vi == 0.9}
        fast = max(code for code, f in measured.items() if f >= TARGET_HZ)
        slow = min(code for code, f in measured.items() if f < TARGET_HZ)
        if slow - fast <= 1:
            break
        if step < BAND_STEPS // 2:
            near, far = sorted(measured, key=lambda code: abs(1 / measured[code] - 1 / TARGET_HZ))[:2]
            slope = (1 / measured[far] - 1 / measured[near]) / (far - near)
            trial = round(near + (1 / TARGET_HZ - 1 / measured[near]) / slope)
        else:
            trial = (fast + slow) // 2
        frequency(min(slow - 1, max(fast + 1, trial)))
    else:
        raise BenchError(f"the band search left bands {fast} to {slow} after {BAND_STEPS} steps")
    band = min((fast, slow), key=lambda code: abs(frequency(code) - TARGET_HZ))

    # Fit VI in the chosen band through three points, then refine it by secant steps
    points = [(vi, frequency(band, vi)) for vi in (0.8, 0.9, 1.0)]
    curve = numpy.polyfit([vi for vi, _ in points], [f for _, f in points], 2)
    roots = [root.real for root in numpy.roots(curve - numpy.array([0, 0, TARGET_HZ]))
             if abs(root.imag) < 1e-9 and 0.3 < root.real < 1.5]
    if not roots:
        raise BenchError(f"no VI between 0.3 and 1.5 V reaches the target in band {band}")
    vi_target = min(roots, key=lambda root: abs(root - 0.9))
    ki = numpy.polyval(numpy.polyder(curve), vi_target)
    previous = min(points, key=lambda point: abs(point[1] - TARGET_HZ))
    for _ in range(REFINE_STEPS):
        vi_target = round(vi_target, 4)
        f_check = frequency(band, vi_target)
        if abs(f_check / TARGET_HZ - 1) < 2e-3 or f_check == previous[1] or vi_target == previous[0]:
            break
        slope = (f_check - previous[1]) / (vi_target - previous[0])
        previous = (vi_target, f_check)
        vi_target += (TARGET_HZ - f_check) / slope
    vi_target = round(vi_target, 4)
    f_check = frequency(band, vi_target)
    say(f"band {band}, VI = {vi_target:.4f} V gives {f_check / 1e6:.1f} MHz, Ki = {ki / 1e6:.0f} MHz/V")
    levels = cache[(band, 0.9)][1]
    return band, vi_target, ki, levels


def loop_body(vdd, band, vi, levels, ref_start, enable_at, stop, closed, output="loop", nodeset="", ref_running=None,
              pumps=True, plates=None, vcp=None, ref_edges=None, max_step=None, extra_ic="", control=True):
    """Deck body of the whole PLL with its presets, or its plain operating point when stop is None.

    With the loop open, REF runs when ref_running is True. With pumps False the PFD runs but both pumps are
    at code 0 and the DC control stays off, so the loop is open while the PFD and the pump switches take
    their time points at the same edges as in the closed loop."""
    codes = pll_codes(band, NHALF, 8 if pumps else 0)
    if ref_running is None:
        ref_running = closed
    ref = f"PULSE(0 {vdd} {ref_start:.4e} 100p 100p {REF_PERIOD / 2 - 100e-12:.4e} {REF_PERIOD:.4e})" \
        if ref_running else "0"
    if ref_edges is not None:
        ref = ref_pwl(ref_edges, vdd)
    enable = f"PWL(0 0 {enable_at:.4e} 0 {enable_at + 100e-12:.4e} {vdd})" if closed else "0"
    dc_at = ref_start + REF_PERIOD / 2
    dc_enable = f"PWL(0 0 {dc_at:.4e} 0 {dc_at + 100e-12:.4e} {vdd})" if closed and pumps else "0"
    ports = ("REF CLKOUT DIVCLK BAND5 BAND4 BAND3 BAND2 BAND1 BAND0 NHALF2 NHALF1 NHALF0 "
             "IPC3 IPC2 IPC1 IPC0 IIC3 IIC2 IIC1 IIC0 TRIM3 TRIM2 TRIM1 TRIM0 LOOP_EN PRESET DIV_RUN "
             "DC_EN DC_FUP DC_FDN DC_FINE OUTSEL1 OUTSEL0 SEL_REF OUT_EN PD CMP_HI CMP_LO LD_NEAR LD_FAR REF_SELD VDD 0")
    if stop is None:
        presets = ""
        analysis = f"op\nprint all > {output}.txt"
    else:
        vcp = levels["vh"] - VCP_BELOW_VH if vcp is None else vcp
        presets = (f"{nodeset}\n.ic v(xpll.vi)={vi:.5f} v(xpll.vp)={levels['vpref']:.4f} "
                   f"v(xpll.vcp)={vcp:.5f}\n{extra_ic}")
        for plate, level in sorted((plates or {}).items()):
            presets += f"\n.ic v(xpll.xvco.{plate})={level:.4f}"
        analysis = "\n".join(loop_commands(output, stop, max_step) + FINISH_COMMANDS + [wrdata_command(output)])
    return f"""
vdd VDD 0 {vdd}
vref s_ref 0 {ref}
rref s_ref REF 1k
ven s_en 0 {enable}
ren s_en LOOP_EN 1k
vdcen s_dcen 0 {dc_enable}
rdcen s_dcen DC_EN 1k
{code_sources(codes, vdd)}
xpll {ports} rcc_pll
cclkout CLKOUT 0 200f
cdivclk DIVCLK 0 10f
ccmphi CMP_HI 0 10f
ccmplo CMP_LO 0 10f
cldnear LD_NEAR 0 10f
cldfar LD_FAR 0 10f
crefseld REF_SELD 0 10f
{presets}
.options method=trap klu
""" + (f".control\n{analysis}\n.endc\n" if control else "")


SAVED = "v(ref) v(divclk) v(xpll.vi) v(xpll.vcp) v(xpll.vp) v(cmp_hi) v(cmp_lo) i(vdd) v(xpll.ckv)"
FINISH_COMMANDS = ["rusage tranpoints traniter trantime"]


def loop_commands(output, stop, max_step=None):
    """Commands of a whole-PLL transient up to and with the tran line."""
    max_step = max_step or MAX_STEP
    return ["set wr_singlescale", "set wr_vecnames", "optran 1 1 1 1e-13 1e-12 0", f"save {SAVED} v(vdd)",
            f"tran {max_step:.3e} {stop:.4e} 0 {max_step:.3e}"]


def wrdata_command(output):
    return f"wrdata {output}.txt {SAVED}"


def loop_edges(table, vdd):
    """REF and DIVCLK rising edges, and the DC-control event flag of each REF edge."""
    times = table["time"]
    ref_edges = crossings(times, table["v(ref)"], vdd / 2, hysteresis=0.1 * vdd)
    div_edges = crossings(times, table["v(divclk)"], vdd / 2, hysteresis=0.1 * vdd)
    events = event_flags(ref_edges, times, [table["v(cmp_hi)"], table["v(cmp_lo)"]], vdd / 2, REF_PERIOD / 2)
    return ref_edges, div_edges, events


def settled_run(bench, name, drift_limit=10e-12):
    """True when the run so far has settled by the settle rule; too few cycles yet is not settled."""
    table = bench.table(name, ["v(ref)", "v(divclk)", "v(cmp_hi)", "v(cmp_lo)"])
    ref_edges, div_edges, events = loop_edges(table, bench.vdd)
    try:
        result = judge_lock(ref_edges, div_edges, REF_PERIOD, events=events, drift_limit=drift_limit)
    except WaveformError:
        return False
    say(f"check at {table['time'][-1] * 1e6:.3f} us: drift {result.drift_ps:.1f} ps, "
        f"{'settled' if result.locked else 'not settled'}")
    return bool(result.locked)


def cycles_clear(bench, name, levels):
    """REF cycles until Vcp's trend over the run's last cycles reaches VL or VH."""
    table = bench.table(name, ["v(ref)", "v(xpll.vcp)"])
    times = table["time"]
    ref_edges = crossings(times, table["v(ref)"], bench.vdd / 2, hysteresis=0.1 * bench.vdd)
    samples = [quiet_level(times, table["v(xpll.vcp)"], edge) for edge in ref_edges[-TREND_CYCLES:]]
    left = cycles_to_limit(samples, levels["vl"], levels["vh"])
    say(f"VCP at {samples[-1]:.4f} V, {left:.0f} cycles from VL or VH on its trend")
    return left


def ref_pwl(edges, vdd):
    """PWL source of a REF whose rising edges start at the given times, each high for half a period."""
    points = []
    for edge in edges:
        points += [(edge, 0.0), (edge + 100e-12, vdd), (edge + REF_PERIOD / 2, vdd), (edge + REF_PERIOD / 2 + 100e-12, 0.0)]
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])) or times[0] <= 0:
        raise BenchError("the REF edges overlap or start before the run")
    return "PWL(0 0 " + " ".join(f"{time:.5e} {level:.4f}" for time, level in points) + ")"


def operating_point(bench, band, levels):
    """Plain operating point of the whole PLL with the loop open, as .nodeset lines for the preset runs."""
    bench.run("op", loop_body(bench.vdd, band, 0, levels, 0, 0, None, closed=False, output="op"))
    path = os.path.join(bench.folder, "op.txt")
    if not os.path.isfile(path):
        raise BenchError("the operating point printed no node voltages")
    guesses = []
    for line in open(path):
        name, _, value = line.partition(" = ")
        name = name.strip()
        if not value or "#" in name or name in PRESET_NODES:
            continue
        try:
            guesses.append(f"v({name})={float(value):.6g}")
        except ValueError as error:
            raise BenchError(f"unreadable operating point line: {line.strip()}") from error
    if not any(guess.startswith("v(xpll.") for guess in guesses):
        raise BenchError("the operating point printed no node of the PLL")
    lines = [" ".join(guesses[index:index + 8]) for index in range(0, len(guesses), 8)]
    return ".nodeset " + "\n+ ".join(lines)


def op_failed(log):
    """True when the stepping methods found no operating point under the presets."""
    return "Transient op started" in log


LOOP_SIGNALS = ["v(ref)", "v(divclk)", "v(xpll.vi)", "v(xpll.vcp)", "v(xpll.vp)", "v(cmp_hi)", "v(cmp_lo)"]


def finished_run(bench, name, log, stop, what, signals=LOOP_SIGNALS):
    """The table of a closed-loop run that found its operating point and reached stop."""
    if op_failed(log):
        raise BenchError(f"no operating point for {what}")
    table = bench.table(name, signals)
    if table["time"][-1] < stop * 0.999:
        raise BenchError(f"{what} ended at {table['time'][-1]:.3e} s, before {stop:.3e} s")
    return table


def open_loop(bench, band, vi, levels, name, nodeset, divclk_at=None, plates=None, vcp=None):
    """Whole PLL from the presets with the loop open: the ring's frequency, the first DIVCLK edge and the Vi used.

    REF runs from OPEN_REF_START with LOOP_EN low, or, given divclk_at (the first DIVCLK edge of an earlier run),
    it is lined up with DIVCLK and the PFD runs with both pumps at code 0, so the ring is timed as in lock.
    Under the .ic presets the operating point of the ring and the PFD's dynamic nodes sometimes defeats gmin and
    source stepping at one Vi and not at another a fraction of a millivolt away. The run is then repeated at a
    nudged Vi, because ngspice's transient operating point would not hold the presets."""
    if divclk_at is None:
        ref_start, enable_at, stop, closed, measure_from = OPEN_REF_START, 0, PHASE_STOP, False, OSC_SETTLE
    else:
        ref_start = divclk_at
        enable_at = divclk_at - 1e-9
        stop = divclk_at + PFD_CYCLES * REF_PERIOD
        closed, measure_from = True, divclk_at
    for attempt in range(OP_ATTEMPTS):
        trial = round(vi + attempt * OP_NUDGE, 4)
        log = bench.run(name, loop_body(bench.vdd, band, trial, levels, ref_start, enable_at, stop, closed=closed,
                                        output=name, nodeset=nodeset, ref_running=True, pumps=False,
                                        plates=plates, vcp=vcp))
        if not op_failed(log):
            break
        say(f"no operating point at VI = {trial:.4f} V in {name}, nudging VI")
    else:
        raise BenchError(f"no operating point in {name} after {OP_ATTEMPTS} values of VI from {vi:.4f} V")
    table = bench.table(name, ["v(divclk)", "v(xpll.ckv)"])
    hysteresis = 0.1 * bench.vdd
    ring = crossings(table["time"], table["v(xpll.ckv)"], bench.vdd / 2, hysteresis=hysteresis)
    ring = ring[ring > measure_from]
    edges = crossings(table["time"], table["v(divclk)"], bench.vdd / 2, hysteresis=hysteresis)
    edges = edges[edges > DIVCLK_FROM]
    if len(ring) < 5 or len(edges) < 2:
        raise BenchError(f"the open loop gave {len(ring)} ring and {len(edges)} DIVCLK edges")
    return (len(ring) - 1) / (ring[-1] - ring[0]), edges[0], trial


def preset_in_loop(bench, band, vi, ki, levels, nodeset, plates, quiet, divclk_at):
    """Correct the Vi preset on the whole PLL with the PFD running and the pumps off.

    quiet and divclk_at are the ring's frequency and the first DIVCLK edge of the open loop with the PFD off."""
    frequency, _, vi = open_loop(bench, band, vi, levels, "phase1", nodeset, divclk_at=divclk_at, plates=plates)
    corrected = round(vi + (TARGET_HZ - frequency) / ki, 4)
    say(f"open loop, PFD on, at VI = {vi:.4f} V: {frequency / 1e6:.2f} MHz, preset moved to {corrected:.4f} V")
    shift = frequency / quiet - 1
    frequency, divclk_start, corrected = open_loop(bench, band, corrected, levels, "phase", nodeset,
                                                   divclk_at=divclk_at, plates=plates)
    say(f"open loop, PFD on, at VI = {corrected:.4f} V: {frequency / 1e6:.2f} MHz")
    return corrected, frequency, divclk_start, shift


def ring_gains(bench, band, vi):
    """Ki and Kp of the ring in Hz/V about VI = vi and VP = VPREF, from four ring runs at the loop's step."""
    found = {}
    for name, dvi, dvp in (("gain_vi_low", -KI_STEP, 0.0), ("gain_vi_high", KI_STEP, 0.0),
                           ("gain_vp_low", 0.0, -KP_STEP), ("gain_vp_high", 0.0, KP_STEP)):
        found[name], _ = measure_oscillator(bench, band, round(vi + dvi, 5), name=name, vp_offset=dvp)
    ki = (found["gain_vi_high"] - found["gain_vi_low"]) / (2 * KI_STEP)
    kp = (found["gain_vp_high"] - found["gain_vp_low"]) / (2 * KP_STEP)
    if ki <= 0 or kp <= 0:
        raise BenchError(f"the ring's gains have the wrong sign: Ki {ki / 1e6:.1f}, Kp {kp / 1e6:.1f} MHz/V")
    return ki, kp


def rise_time(offsets, levels, vdd):
    """10 to 90% time of a rising edge's shape."""
    return float(numpy.interp(0.9 * vdd, levels, offsets) - numpy.interp(0.1 * vdd, levels, offsets))


def edge_table(offsets, levels, period):
    """pwl() pairs of an edge's shape, flat out to a quarter period either side of its crossing."""
    pairs = [(-period / 4, levels[0])] + list(zip(offsets, levels)) + [(period / 4, levels[-1])]
    return ", ".join(f"{offset:.4e},{level:.5f}" for offset, level in pairs)


def twin_top(folder, f0, vi0, ki, kp, rise, fall, drift=0.0):
    """rcc_pll with the ring and dividers replaced by the fitted behavioural ring, written into the run folder.

    rise and fall are DIVCLK's edge shapes, (offsets, levels), taken from the transistor dividers at the corner, and
    drift is the transistor ring's own speed-up as the plates creep, a fraction of f0 a second, which the
    behavioural ring copies from the start of the run."""
    source = os.path.join(ROOT, "ip", "rcc_pll.spice")
    lines, removed, dropping = [], [], False
    for line in open(source).read().splitlines():
        words = line.split()
        if dropping and line.startswith("+"):
            continue
        dropping = bool(words) and words[0].lower() in TWIN_INSTANCES
        if dropping:
            removed.append(words[0].lower())
            if words[0].lower() == "xvco":
                lines.append("xtwin VI VP VPREF CKV CK2 RUN_CK DIVCLK VSS rcc_ring_twin")
            continue
        lines.append(line)
    if sorted(removed) != sorted(TWIN_INSTANCES):
        raise BenchError(f"{source} holds {', '.join(removed) or 'none'} of {', '.join(TWIN_INSTANCES)}")
    scale = 1e-9 / (2 * NHALF)
    lines += ["",
              "* Ring and dividers of the two-run form: the phase in REF cycles is integrated on cphase, DIVCLK",
              "* rises as it passes each whole cycle and falls half a cycle later, each edge with the shape that the",
              "* transistor dividers give it at the corner (the PFD's delay follows the edge's slope), and CKV stays low",
              ".subckt rcc_ring_twin VI VP VPREF CKV CK2 RUN_CK DIVCLK VSS",
              "rckv CKV VSS 1k",
              "rck2 CK2 VSS 1k",
              "rrunck RUN_CK VSS 1k",
              f"bcycles VSS phase I = ({f0:.7e} + {ki:.6e}*(v(VI)-{vi0:.5f}) + {kp:.6e}*(v(VP)-v(VPREF))"
              f" + {f0 * drift:.6e}*time)*{scale:.6e}",
              "cphase phase VSS 1e-9",
              "bdivclk DIVCLK VSS V = (v(phase) - floor(v(phase) + 0.25) < 0.25)",
              f"+ ? pwl((v(phase) - floor(v(phase) + 0.25))*{REF_PERIOD:.4e}, {edge_table(*rise, REF_PERIOD)})",
              f"+ : pwl((v(phase) - floor(v(phase) + 0.25) - 0.5)*{REF_PERIOD:.4e}, {edge_table(*fall, REF_PERIOD)})",
              ".ends", ""]
    path = os.path.join(folder, "rcc_pll_twin.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return path


def drop_nodes(nodeset, prefixes):
    """A .nodeset line without the nodes under the given instance prefixes."""
    words = nodeset.replace(".nodeset", " ").replace("\n+", " ").split()
    kept = [word for word in words if not any(word.lower().startswith(f"v({prefix}") for prefix in prefixes)]
    if not kept:
        return ""
    return ".nodeset " + "\n+ ".join(" ".join(kept[index:index + 8]) for index in range(0, len(kept), 8))


def quiet_level(times, values, before):
    """A node's level 1 ns before a REF edge, where the pumps are idle."""
    return float(numpy.interp(before - 1e-9, times, values))


def two_run_form(bench, band, vi, levels, nodeset, plates, divclk_start, preset_hz, density, model_folder, drift):
    """The settling run on the behavioural ring, then the transistor run in lock and through a REF step."""
    vdd = bench.vdd

    # Fit the behavioural ring at the preset
    ki, kp = ring_gains(bench, band, vi)
    say(f"two-run form: ring at {preset_hz / 1e6:.3f} MHz at VI = {vi:.4f} V, Ki {ki / 1e6:.1f} MHz/V, "
        f"Kp {kp / 1e6:.1f} MHz/V (ring runs at the loop's step)")
    print(f"twin_ki_mhz_per_v = {ki / 1e6:.1f}")
    print(f"twin_kp_mhz_per_v = {kp / 1e6:.1f}")
    # DIVCLK's edges as the transistor dividers drive the PFD in the open loop with the PFD on. The PFD switches
    # later on a slower edge (23 ps later on a 160 ps ramp than on an 82 ps one at slow, bench/blocks/pfd_edge.sp),
    # which moves the loop's balance point by as much.
    opened = bench.table("phase1", ["v(divclk)"])
    try:
        rise = edge_shape(opened["time"], opened["v(divclk)"], 0.0, vdd, rising=True, start=DIVCLK_FROM)
        fall = edge_shape(opened["time"], opened["v(divclk)"], 0.0, vdd, rising=False, start=DIVCLK_FROM)
    except WaveformError as error:
        raise BenchError(f"DIVCLK's edges in the open loop: {error}") from None
    print(f"divclk_rise_ps = {rise_time(*rise, vdd) * 1e12:.1f}")
    # The transistor ring still speeds up at the rate of the plate run's end, and the loop follows it with a net
    # integral pump current that moves its balance point by tens of picoseconds. The behavioural ring copies
    # that drift, so the settling run balances where the transistor run will.
    print(f"twin_drift_pct_per_us = {drift * 1e-6 * 100:.4f}")
    top = twin_top(bench.folder, preset_hz, vi, ki, kp, rise, fall, drift)

    # Start the settling run where the fitted ring runs at the target, as the whole loop starts from its preset
    vi_fit, vi = vi, round(vi + (TARGET_HZ - preset_hz) / ki, 5)
    say(f"settling run from VI = {vi:.5f} V, {(vi - vi_fit) * 1e3:+.2f} mV from the fit point")
    print(f"vi_loop_preset_v = {vi:.4f}")

    # Settling run from the same phase step as the whole loop, stopped at its first settled check
    ref_start = TWIN_FIRST_DIVCLK - LEAD
    stop = ref_start + TWIN_CYCLES * REF_PERIOD + 2e-9
    phase0 = -TWIN_FIRST_DIVCLK * preset_hz / (2 * NHALF)
    needed = EVENT_MARGIN * (LOCK_CYCLES + STEP_CYCLES + 2)
    twin_nodeset = drop_nodes(nodeset, [f"xpll.{name}." for name in TWIN_INSTANCES])
    checks = [ref_start + cycles * REF_PERIOD + REF_PERIOD / 2 + 0.5e-9
              for cycles in range(FIRST_CHECK, TWIN_CYCLES, CHECK_EVERY)] + [stop]
    started = time.time()
    log, stop = bench.run_until("settle", loop_body(vdd, band, vi, levels, ref_start, ref_start - 1e-9, stop,
                                                    closed=True, output="settle", nodeset=twin_nodeset,
                                                    extra_ic=f".ic v(xpll.xtwin.phase)={phase0:.6f}",
                                                    control=False),
                                loop_commands("settle", stop, TWIN_MAX_STEP), checks,
                                FINISH_COMMANDS + [wrdata_command("settle")],
                                lambda name: (settled_run(bench, name, TWIN_STOP_DRIFT)
                                              and cycles_clear(bench, name, levels) > needed),
                                top=top)
    say(f"settling run took {time.time() - started:.0f} s and ran to {stop * 1e6:.3f} us")
    settle = finished_run(bench, "settle", log, stop, "the settling run")
    times = settle["time"]
    ref_edges = crossings(times, settle["v(ref)"], vdd / 2, hysteresis=0.1 * vdd)
    div_edges = crossings(times, settle["v(divclk)"], vdd / 2, hysteresis=0.1 * vdd)
    events = event_flags(ref_edges, times, [settle["v(cmp_hi)"], settle["v(cmp_lo)"]], vdd / 2, REF_PERIOD / 2)
    settled = judge_lock(ref_edges, div_edges, REF_PERIOD, events=events)
    print(f"settling_locked = {settled.locked}")
    print(f"settling_drift_ps = {settled.drift_ps:.2f}")
    print(f"phase_start_ps = {settled.offsets_ps[0]:.0f}")
    print(f"cycle_slips = {settled.slips}")
    print(f"divclk_error_pct = {settled.frequency_error_pct:.4f}")
    if not settled.locked:
        print("locked = 0")
        say("the settling run did not settle: no phase error and no transistor run")
        return
    print(f"settling_phase_error_ps = {settled.phase_error_ps:.1f}")
    print(f"settle_ns = {(settling_time(ref_edges, settled.offsets_ps, settled.phase_error_ps) - ref_start) * 1e9:.0f}")
    print(f"vcp_clear_cycles = {min(cycles_clear(bench, 'settle', levels), 1e6):.0f}")
    vi_end = quiet_level(times, settle["v(xpll.vi)"], ref_edges[-1])
    vcp_end = quiet_level(times, settle["v(xpll.vcp)"], ref_edges[-1])
    print(f"vi_creep_mv = {(vi_end - vi) * 1e3:.2f}")
    ranges = {"vcp": extremes(settle["v(xpll.vcp)"][times > ref_start]),
              "vp": extremes(settle["v(xpll.vp)"][times > ref_start])}
    dc_events = int(numpy.sum(events))

    # Ring timed in the open loop at the settled state. Its plates are those of the plate run's end, where the
    # behavioural ring started, so Vi takes back the drift that the behavioural ring ran up since.
    vi_drift = preset_hz * drift * stop / ki
    print(f"vi_drift_mv = {vi_drift * 1e3:.2f}")
    frequency, divclk_first, vi_end = open_loop(bench, band, round(vi_end + vi_drift, 5), levels, "handoff",
                                                nodeset, divclk_at=divclk_start, plates=plates, vcp=vcp_end)
    say(f"open loop at the settled state (VI = {vi_end:.5f} V, VCP = {vcp_end:.4f} V): {frequency / 1e6:.3f} MHz")
    print(f"handoff_error_pct = {(frequency / TARGET_HZ - 1) * 100:.4f}")

    # Transistor run: ten cycles in lock, then REF LEAD earlier
    edges = stepped_edges(divclk_first - settled.phase_error_ps * 1e-12 - REF_MIDPOINT, REF_PERIOD,
                          LOCK_CYCLES + STEP_CYCLES + 2, LOCK_CYCLES, -LEAD)
    stop = edges[-1] + REF_PERIOD / 2 + 1e-9
    print(f"lock_points_predicted = {density * stop:.0f}")
    enable_at = min(edges[0], divclk_first) - 1e-9
    started = time.time()
    log = bench.run("lock", loop_body(vdd, band, vi_end, levels, edges[0], enable_at, stop, closed=True,
                                      output="lock", nodeset=nodeset, plates=plates, vcp=vcp_end, ref_edges=edges))
    say(f"transistor run took {time.time() - started:.0f} s")
    table = finished_run(bench, "lock", log, stop, f"the transistor run at VI = {vi_end:.5f} V",
                         LOOP_SIGNALS + ["i(vdd)"])
    times = table["time"]
    ref_edges = crossings(times, table["v(ref)"], vdd / 2, hysteresis=0.1 * vdd)
    div_edges = crossings(times, table["v(divclk)"], vdd / 2, hysteresis=0.1 * vdd)
    if len(ref_edges) != len(edges):
        raise BenchError(f"the transistor run shows {len(ref_edges)} REF edges, {len(edges)} driven")
    offsets, _ = pair_offsets(ref_edges, div_edges, REF_PERIOD)
    offsets = offsets * 1e12
    events = event_flags(ref_edges, times, [table["v(cmp_hi)"], table["v(cmp_lo)"]], vdd / 2, REF_PERIOD / 2)
    handoff = judge_handoff(offsets, settled.phase_error_ps, LOCK_CYCLES)
    quiet = int(not numpy.any(events[:LOCK_CYCLES + 1]))
    right = handoff.count_ok and correction_right(offsets, LOCK_CYCLES, handoff.phase_error_ps, CORRECTION_SPAN)
    locked = int(settled.locked and handoff.count_ok and handoff.steady and quiet and right)
    print(f"lock_count_ok = {handoff.count_ok}")
    print(f"lock_drift_ps = {handoff.drift_ps:.2f}")
    print(f"handoff_ps = {handoff.handoff_ps:.1f}")
    print(f"correction_ok = {int(right)}")
    print(f"events_in_window = {1 - quiet}")
    print(f"locked = {locked}")
    if locked:
        print(f"phase_error_ps = {handoff.phase_error_ps:.1f}")
    else:
        say("the transistor run did not hold lock: no phase error is printed")

    # Same step in the model, from the state at the step
    step_edge = ref_edges[LOCK_CYCLES]
    if model_folder:
        measured = offsets[LOCK_CYCLES:]
        vcp_step = quiet_level(times, table["v(xpll.vcp)"], step_edge)
        vp_step = quiet_level(times, table["v(xpll.vp)"], step_edge)
        modelled = model_step(model_folder, bench.corner, band, vcp_step, vp_step, measured[0] * 1e-12,
                              STEP_CYCLES + 2)
        print(f"model_phase_start_ps = {modelled[0]:.0f}")
        step = measured[0] - handoff.phase_error_ps if handoff.count_ok else measured[0]
        print(f"agreement_pct = {agreement(measured, modelled, step, STEP_CYCLES):.1f}")

    # Power over the cycles in lock
    power = -window_mean(times, table["i(vdd)"] * vdd, step_edge - LOCK_CYCLES * REF_PERIOD + 2e-9, step_edge - 1e-9)
    print(f"power_mw = {power * 1e3:.3f}")

    # DC-control events and the pump nodes over both runs
    print(f"dc_events = {dc_events + int(numpy.sum(events))}")
    for node, key in (("vcp", "v(xpll.vcp)"), ("vp", "v(xpll.vp)")):
        low, high = extremes(table[key][times > edges[0]])
        low, high = min(low, ranges[node][0]), max(high, ranges[node][1])
        floor, ceiling = COMPLIANCE[node]
        print(f"{node}_min_v = {low:.4f}")
        print(f"{node}_max_v = {high:.4f}")
        print(f"{node}_headroom_mv = {headroom(low, high, floor, ceiling) * 1e3:.1f}")

    # Cost of both runs
    points, seconds = parse_rusage(log)
    settle_points, _ = parse_rusage(open(os.path.join(bench.folder, "settle.log")).read())
    if points is None or seconds is None or settle_points is None:
        raise BenchError("ngspice printed no transient time points or time")
    print(f"settle_points = {settle_points}")
    print(f"loop_points = {points}")
    print(f"loop_cpu_s = {bench.cpu:.0f}")
    print(f"cost_ms_per_point = {seconds / points * 1e3:.3f}")


def model_step(folder, corner, band, vcp, vp, lead, cycles):
    """Run the same phase step in the model with the corner's committed set, and return its offsets in ps."""
    os.makedirs(folder, exist_ok=True)
    params = os.path.join(MODEL_SETS, f"rcc_params_{corner}.svh")
    if not os.path.isfile(params):
        raise BenchError(f"no committed model set for corner {corner} at {params}")
    image = os.path.join(folder, "loop_step.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", image, f'-DRCC_PARAMS="{params}"',
                             os.path.join(ROOT, "model", "rcc_pll_model.sv"), MODEL_STEP_TB],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on the model step:\n{result.stdout}{result.stderr}")
    result = subprocess.run(["vvp", "-n", image, f"+band={band}", f"+vcp={vcp:.5f}", f"+vp={vp:.5f}",
                             f"+lead_ps={round(lead * 1e12)}", f"+cycles={cycles}", f"+nhalf={NHALF}"],
                            capture_output=True, text=True)
    with open(os.path.join(folder, "loop_step.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "loop_step: Vi" not in result.stdout:
        raise BenchError(f"the model step failed:\n{result.stdout[-2000:]}{result.stderr}")
    ref, div = [], []
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "edge":
            (ref if words[1] == "ref" else div).append(float(words[2]) * 1e-12)
        elif line.startswith("loop_step:"):
            say(f"model: {line[len('loop_step: '):]}")
    offsets, _ = pair_offsets(ref, div, REF_PERIOD)
    return offsets * 1e12


def parse_rusage(log):
    points = seconds = None
    for line in log.splitlines():
        words = line.replace("=", " ").split()
        if line.lower().startswith("transient timepoints"):
            points = int(float(words[-1]))
        elif line.lower().startswith("transient analysis time"):
            seconds = float(words[-1])
    return points, seconds


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--behavioural", default="", help="blocks to replace by bench/behavioural stand-ins")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--presets-only", action="store_true", help="stop after the presets, for diagnosis")
    parser.add_argument("--presets", default=PLATE_PRESETS, help="folder of the plates' committed levels")
    parser.add_argument("--no-presets", dest="presets", action="store_const", const=None,
                        help="settle the plates from the operating point")
    parser.add_argument("--no-agreement", dest="agreement", action="store_false",
                        help="leave out the model's phase step")
    parser.add_argument("--form", choices=("auto", "whole", "two-run"), default="auto",
                        help="whole transistor loop, the two-run form, or the two-run form when over the budget")
    parser.add_argument("--lead", type=float, default=LEAD,
                        help="REF ahead of the first DIVCLK edge in seconds; negative puts DIVCLK first")
    args = parser.parse_args()
    global MAX_STEP
    MAX_STEP = STEP_CAPS.get(args.corner, OTHER_CAP)

    folder = args.folder or os.path.join(ROOT, "build", "loop", args.corner + (
        "-beh-" + args.behavioural.replace(",", "-") if args.behavioural else ""))
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    if "SIGNOFF_HEADER" in os.environ:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        from header import CORNERS, header as make_header
        process, rescap, vdd, temp = CORNERS[args.corner]
        header = os.path.join(folder, "header.spice")
        with open(header, "w") as handle:
            handle.write(make_header(process, rescap, vdd, temp))
        netlist = None
    for path in (header, netlist):
        if path and not os.path.isfile(path):
            raise BenchError(f"missing {path}")

    # Assemble the cells, with any behavioural stand-ins
    swapped = [name if name.startswith("rcc_") else "rcc_" + name for name in args.behavioural.split(",") if name]
    for name in swapped:
        if name not in BLOCKS:
            raise BenchError(f"no block {name}")
    cells = os.path.join(folder, "blocks.spice")
    with open(cells, "w") as handle:
        for name in BLOCKS:
            if name in swapped:
                handle.write(f".include {os.path.join(ROOT, 'bench', 'behavioural', name + '.spice')}\n")
            elif netlist is None:
                handle.write(f".include {os.path.join(ROOT, 'ip', name + '.spice')}\n")
        if netlist is not None:
            if swapped:
                raise BenchError("behavioural stand-ins are for bring-up runs, not sign-off")
            handle.write(f".include {netlist}\n")
    bench = Bench(folder, header, cells, vdd, args.corner)
    say(f"corner {args.corner}, {vdd} V, in {folder}" + (f", behavioural: {', '.join(swapped)}" if swapped else ""))

    # Tuning curve and operating point
    band, vi, ki, levels = find_operating_point(bench)
    coarse, _ = measure_oscillator(bench, band, vi)
    fine, _ = measure_oscillator(bench, band, vi, step=FINE_STEP, name="osc_fine")
    say(f"band {band} at VI = {vi:.4f} V: {coarse / 1e6:.2f} MHz at a {MAX_STEP * 1e12:.0f} ps cap, "
        f"{fine / 1e6:.2f} MHz at {FINE_STEP * 1e12:.0f} ps")
    print(f"band = {band}")
    print(f"vi_preset_v = {vi:.4f}")
    print(f"ki_mhz_per_v = {ki / 1e6:.1f}")

    # Phase of DIVCLK from the presets, then the closed loop
    # Behavioural stand-ins have no plain operating point of their own (the oscillator integrates its phase).
    nodeset = "" if swapped else operating_point(bench, band, levels)
    print(f"step_error_pct = {(coarse / fine - 1) * 100:.3f}")

    # Bank plates, from their preset where one holds, else from the operating point
    nodes = bank_plates(netlist or os.path.join(ROOT, "ip", "rcc_vco.spice"))
    preset = plate_preset(args.presets, args.corner, band, nodes) if args.presets else None
    print(f"plates_from_preset = {int(preset is not None)}")
    if preset:
        vi = preset["vi"]
        plates, drift, tail = settle_plates(bench, band, vi, nodes, start=preset["levels"], stop=PLATE_CHECK_STOP)
        say(f"from their preset at VI = {vi:.4f} V the ring moved {drift * 100:.4f}% over "
            f"{PLATE_CHECK_STOP * 1e9:.0f} ns, {tail * 100:.4f}% in the last {PLATE_WINDOW * 1e9:.0f} ns")
        print(f"preset_drift_pct = {drift * 100:.4f}")
        if abs(drift) > PLATE_PRESET_DRIFT or abs(tail) > PLATE_TAIL:
            say("the preset plates still move: they settle for the whole plate run")
            plates, drift, tail = settle_plates(bench, band, vi, nodes, start=plates, name="plates_more")
    else:
        plates, drift, tail = settle_plates(bench, band, vi, nodes)
        say(f"the ring sped up {drift * 100:.3f}% while {len(plates)} bank plates settled, "
            f"{tail * 100:.4f}% in the last {PLATE_WINDOW * 1e9:.0f} ns")
        print(f"ring_drift_pct = {drift * 100:.3f}")
    print(f"ring_tail_pct = {tail * 100:.4f}")
    plates_vi = vi
    write_plates(folder, args.corner, band, plates_vi, plates)

    # The open loop with REF running: DIVCLK's phase, and the density of time points that predicts the whole loop
    quiet, divclk_at, vi = open_loop(bench, band, vi, levels, "phase0", nodeset, plates=plates)
    say(f"open loop, PFD off, at VI = {vi:.4f} V: {quiet / 1e6:.2f} MHz")
    opened = bench.table("phase0", ["v(divclk)"])["time"]
    density = numpy.count_nonzero(opened > opened[-1] - DENSITY_WINDOW) / DENSITY_WINDOW
    predicted = density * (divclk_at - args.lead + args.cycles * REF_PERIOD + 2e-9)
    minutes = predicted * COST_PER_POINT / 60
    print(f"loop_points_predicted = {predicted:.0f}")
    print(f"loop_minutes_predicted = {minutes:.0f}")
    model_folder = os.path.join(folder, "model") if args.agreement else None
    two_run = args.form == "two-run" or (args.form == "auto" and args.corner not in WHOLE_CORNERS
                                         and minutes > WHOLE_MINUTES)
    print(f"two_run = {int(two_run)}")
    if two_run:
        # Settle the plates again near the Vi of lock, from where the first plate run left them
        # The plates' levels follow Vi: at slow, plates settled 30 mV above the Vi of lock left the ring there
        # 0.22% slower than plates settled at it, and the ring still moved 0.014% in the last 100 ns of the
        # first run. The behavioural ring, the open-loop timing and the transistor run all take these plates.
        shifted = round(vi + (TARGET_HZ - quiet) / ki, 4)
        resettled = abs(shifted - plates_vi) > PLATE_VI_SHIFT or abs(tail) > PLATE_TAIL
        if resettled:
            plates, drift, tail = settle_plates(bench, band, shifted, nodes, start=plates,
                                                name="plates_settled")
            say(f"plates settled again at VI = {shifted:.4f} V: the ring sped up {drift * 100:.3f}%, "
                f"{tail * 100:.4f}% in the last {PLATE_WINDOW * 1e9:.0f} ns")
            print(f"ring_drift_settled_pct = {drift * 100:.3f}")
            print(f"ring_tail_settled_pct = {tail * 100:.4f}")
            vi = plates_vi = shifted
            write_plates(folder, args.corner, band, plates_vi, plates)

        # Fit the behavioural ring with the PFD running, where its pull on the ring is the closed loop's. The
        # transistor run starts from the settled Vi, so no corrected preset is needed.
        running, _, vi = open_loop(bench, band, vi, levels, "phase1", nodeset, divclk_at=divclk_at, plates=plates)
        say(f"open loop, PFD on, at VI = {vi:.4f} V: {running / 1e6:.2f} MHz")
        if not resettled:
            print(f"pfd_shift_pct = {(running / quiet - 1) * 100:.3f}")
        print(f"preset_error_pct = {(running / TARGET_HZ - 1) * 100:.3f}")
        if args.presets_only:
            return
        say(f"the whole loop would take about {minutes:.0f} minutes ({predicted:.0f} time points): the two-run form "
            "serves" if args.form == "auto" else "two-run form asked for")
        two_run_form(bench, band, vi, levels, nodeset, plates, divclk_at, running, density, model_folder,
                     tail / PLATE_WINDOW)
        return
    vi, preset_hz, divclk_start, shift = preset_in_loop(bench, band, vi, ki, levels, nodeset, plates, quiet, divclk_at)
    print(f"vi_loop_preset_v = {vi:.4f}")
    print(f"pfd_shift_pct = {shift * 100:.3f}")
    print(f"preset_error_pct = {(preset_hz / TARGET_HZ - 1) * 100:.3f}")
    if args.presets_only:
        return
    ref_start = divclk_start - args.lead
    stop = ref_start + args.cycles * REF_PERIOD + 2e-9
    enable_at = min(ref_start, divclk_start) - 1e-9
    say(f"REF starts at {ref_start * 1e9:.2f} ns, run to {stop * 1e6:.2f} us")
    # Closed loop, halted every few cycles once it may have settled, and stopped at the first settled check
    checks = [ref_start + cycles * REF_PERIOD + REF_PERIOD / 2 + 0.5e-9
              for cycles in range(min(FIRST_CHECK, args.cycles), args.cycles, CHECK_EVERY)] + [stop]
    started = time.time()
    log, stop = bench.run_until("loop", loop_body(vdd, band, vi, levels, ref_start, enable_at, stop, closed=True,
                                                  nodeset=nodeset, plates=plates, control=False),
                                loop_commands("loop", stop), checks, FINISH_COMMANDS + [wrdata_command("loop")],
                                lambda name: settled_run(bench, name))
    say(f"closed loop took {time.time() - started:.0f} s and ran to {stop * 1e6:.3f} us")
    table = finished_run(bench, "loop", log, stop, f"the closed loop at VI = {vi:.4f} V", LOOP_SIGNALS + ["i(vdd)"])
    times = table["time"]

    # Edges, DC-control events and lock by the settle rule
    ref_edges, div_edges, events = loop_edges(table, vdd)
    result = judge_lock(ref_edges, div_edges, REF_PERIOD, events=events)
    print(f"locked = {result.locked}")
    if result.locked:
        print(f"phase_error_ps = {result.phase_error_ps:.1f}")
    else:
        say("not settled: no phase error is printed")
    print(f"phase_drift_ps = {result.drift_ps:.2f}")
    print(f"events_in_window = {0 if result.quiet else 1}")
    print(f"divclk_error_pct = {result.frequency_error_pct:.4f}")
    print(f"cycle_slips = {result.slips}")
    print(f"phase_start_ps = {result.offsets_ps[0]:.0f}")
    if result.locked:
        settle = settling_time(ref_edges, result.offsets_ps, result.phase_error_ps)
        print(f"settle_ns = {(settle - ref_start) * 1e9:.0f}")

    # Vi at the end against its open-loop preset
    last = times > ref_edges[-21]
    print(f"vi_creep_mv = {(float(numpy.mean(table['v(xpll.vi)'][last])) - vi) * 1e3:.2f}")

    # Same step in the model, from the same presets
    if model_folder:
        modelled = model_step(model_folder, args.corner, band, levels["vh"] - VCP_BELOW_VH, levels["vpref"],
                              args.lead, args.cycles)
        measured = result.offsets_ps
        print(f"model_phase_start_ps = {modelled[0]:.0f}")
        print(f"agreement_pct = {agreement(measured, modelled, measured[0], AGREEMENT_CYCLES):.1f}")

    # Power over the last 200 ns
    power = -window_mean(times, table["i(vdd)"] * vdd, times[-1] - 200e-9, times[-1])
    print(f"power_mw = {power * 1e3:.3f}")

    # DC-control events and the pump nodes
    print(f"dc_events = {int(numpy.sum(events))}")
    for node, key in (("vcp", "v(xpll.vcp)"), ("vp", "v(xpll.vp)")):
        low, high = extremes(table[key][times > ref_start])
        floor, ceiling = COMPLIANCE[node]
        print(f"{node}_min_v = {low:.4f}")
        print(f"{node}_max_v = {high:.4f}")
        print(f"{node}_headroom_mv = {headroom(low, high, floor, ceiling) * 1e3:.1f}")

    # Cost of the run
    points, seconds = parse_rusage(log)
    if points is None or seconds is None:
        raise BenchError("ngspice printed no transient time points or time")
    print(f"loop_points = {points}")
    print(f"loop_cpu_s = {bench.cpu:.0f}")
    print(f"cost_ms_per_point = {seconds / points * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveformError) as error:
        print(f"loop: FAILED: {error}", file=sys.stderr)
        sys.exit(1)

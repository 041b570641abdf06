"""Model bench decks and ngspice runs"""
import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

from rcc.waveform import read_table

BLOCKS = ["rcc_bias", "rcc_pfd", "rcc_cp_prop", "rcc_cp_int", "rcc_filter", "rcc_dcctl",
          "rcc_vco", "rcc_div2", "rcc_count", "rcc_outbuf"]
REF_PERIOD = 20e-9
N_VALUES = [8, 10, 12, 14, 16]
SEARCH_VI = 0.9
WORKERS = 2

# The register table resets every entry to 0x88, IPC = IIC = 8 for every N and band group.
PUMP_CODES = {n: (8, 8) for n in N_VALUES}
PUMP_CODE_STEPS = [1, 2, 4, 8, 15]

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)(\s|$)")

# Nets of every block port, old and new names alike; a port not listed here stops the bench.
# The ring's power-down is tied low wherever the ring has one.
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
    "rcc_vco": {"VI": "VI", "VP": "VP", "VPREF": "VPREF", "PD": "0", "BAND5": "B5", "BAND4": "B4",
                "BAND3": "B3", "BAND2": "B2", "BAND1": "B1", "BAND0": "B0", "CKV": "CKV"},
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


def bias_lines(bench, taken=(), suffix=""):
    """Bias block as in the macro, its reference currents not taken by a block of the deck sunk by diodes.

    With a suffix every net of the instance carries it, so a deck can hold more than one bias block."""
    lines = [bench.instance("bias" + suffix, "rcc_bias", {"PD": "0"}, suffix)]
    for net in ("IB_CPP", "IB_CPI", "IB_DC"):
        if net not in taken:
            lines.append(f"xd{net.lower()}{suffix} {net}{suffix} {net}{suffix} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 "
                         f"ad=0.58 as=0.58 pd=4.58 ps=4.58")
    return "\n".join(lines)


def code_lines(names, value, vdd, prefix):
    """Constant code bits through the logic's 1 kOhm output."""
    lines = []
    for name, bit in zip(names, bits(value, len(names))):
        lines.append(f"v{prefix}{name.lower()} s{prefix}{name.lower()} 0 {vdd * bit:.4f}")
        lines.append(f"r{prefix}{name.lower()} s{prefix}{name.lower()} {name} 1k")
    return "\n".join(lines)


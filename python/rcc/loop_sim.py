"""ngspice runs of the loop bench."""
import os
import resource
import subprocess
import sys

from .waveform import read_table

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
PLL_TOP = os.path.join(ROOT, "ip", "rcc_pll.spice")

# Cap the step at 40 ps at tt, about 31 points a cycle at 800 MHz, and at 25 ps elsewhere. At fast a 40 ps
# cap needs about nine Newton iterations a point against five at 25 ps and costs more, while at tt it is the
# cheaper cap. Under trap the ring runs a little slow, so the Vi preset comes from an open-loop run of the whole
# PLL with the same cap and REF running, and the bench prints the error against a 10 ps step. KLU halves the
# time spent in the matrix; .noise is never run here.
STEP_CAPS = {"tt": 40e-12}
OTHER_CAP = 25e-12

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


class BenchError(Exception):
    """A run that failed or left no usable waveform."""


def say(message):
    print(f"loop: {message}", file=sys.stderr, flush=True)


def parse_rusage(log):
    points = seconds = None
    for line in log.splitlines():
        words = line.replace("=", " ").split()
        if line.lower().startswith("transient timepoints"):
            points = int(float(words[-1]))
        elif line.lower().startswith("transient analysis time"):
            seconds = float(words[-1])
    return points, seconds


def op_failed(log):
    """True when the stepping methods found no operating point under the presets."""
    return "Transient op started" in log


def check_log(name, code, log):
    """The text of a run's log, or BenchError where ngspice failed."""
    text = open(log).read()
    if code != 0 or "fatal" in text.lower() or "simulation(s) aborted" in text:
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"ngspice failed on {name} (exit {code}):\n{tail}")
    return text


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
    """A run folder at one corner, its decks and the CPU time that their runs took."""

    def __init__(self, folder, header, cells, vdd, corner):
        self.folder = folder
        self.header = header
        self.cells = cells
        self.vdd = vdd
        self.corner = corner
        self.max_step = STEP_CAPS.get(corner, OTHER_CAP)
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
            handle.write(f".include {top or PLL_TOP}\n")
            handle.write(body)
            handle.write("\n.end\n")
        return deck

    def table(self, name, signals):
        return read_table(os.path.join(self.folder, f"{name}.txt"), signals)

    def charge(self, before):
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    def run(self, name, body, top=None):
        """Run one deck in the bench folder and return its log."""
        deck = self.write_deck(name, body, top)
        log = os.path.join(self.folder, f"{name}.log")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, stdout=handle,
                                    stderr=subprocess.STDOUT)
        self.charge(before)
        return check_log(name, result.returncode, log)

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
        self.charge(before)
        return check_log(name, code, log), ended

"""Reading the output of the logic testbench runs."""
import re

CASE = re.compile(r"^CASE (\S+)$")
CHECK = re.compile(r"^(PASS|FAIL) (\S+): (.*)$")
END = re.compile(r"^END (\S+) failures (\d+)$")
UNKNOWNS = re.compile(r"^RESET unknowns (\d+)$")


class LogError(ValueError):
    """A run whose output can't be trusted: it crashed, stopped early or disagrees with itself."""


def read_run(text):
    """Return (case, checks) from one run, where checks is a list of (name, passed)."""
    case = None
    checks = []
    ended = None
    for line in text.splitlines():
        line = line.rstrip()
        if line.startswith(("PASS", "FAIL")):
            match = CHECK.match(line)
            if not match:
                raise LogError(f"unreadable check line: {line!r}")
            checks.append((match.group(2), match.group(1) == "PASS"))
            continue
        match = CASE.match(line)
        if match:
            if case is not None:
                raise LogError(f"two cases in one run: {case} and {match.group(1)}")
            case = match.group(1)
            continue
        match = END.match(line)
        if match:
            ended = (match.group(1), int(match.group(2)))
    if case is None:
        raise LogError("the run never named its case")
    if ended is None:
        raise LogError(f"case {case} stopped before its end line")
    if ended[0] != case:
        raise LogError(f"case {case} ended as {ended[0]}")
    failed = sum(1 for _, passed in checks if not passed)
    if failed != ended[1]:
        raise LogError(f"case {case} printed {failed} failed checks but counted {ended[1]}")
    if not checks:
        raise LogError(f"case {case} made no check")
    return case, checks


def failures(text):
    """Number of failed checks in one run."""
    _, checks = read_run(text)
    return sum(1 for _, passed in checks if not passed)


def reset_unknowns(text):
    """Number of outputs the reset test found at X or Z."""
    read_run(text)
    counts = [int(match.group(1)) for match in map(UNKNOWNS.match, text.splitlines()) if match]
    if len(counts) != 1:
        raise LogError("the reset test must print exactly one unknowns line")
    return counts[0]

"""Running ngspice decks from the project's command benches and reading back what they wrote."""

import atexit
import os
import re
import resource
import subprocess
import threading
import time
from pathlib import Path

import numpy as np

from mallard import cores

ROOT = Path(__file__).resolve().parent.parent

# ASAP7 runs can abort and still exit 0, so the log is read for these as well.
FAILURES = re.compile(
    r"^\s*(Error\b(?!\s*=)|ERROR\b|Fatal\b|error:)|Timestep too small|simulation\(s\) aborted|"
    r"interrupted due to error|no such vector|Unable to find definition|Undefined parameter|"
    r"Unable to open input file|doAnalyses: |is not a valid .* line|Too (few|many) parameters",
    re.MULTILINE)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.MULTILINE)


class SimulationError(RuntimeError):
    """An ngspice run that failed, or whose log shows that its results are worthless."""


class Log(str):
    """An ngspice log, with the CPU seconds of the run that wrote it."""

    cpu = 0.0


class StartError(SimulationError):
    """A transient that failed before its initial solution was found."""


_share = None
_tally = {"seconds": 0.0}
_tally_lock = threading.Lock()


def spent():
    """CPU seconds of every ngspice run this process has made so far."""
    with _tally_lock:
        return _tally["seconds"]


def share(count, bench=None):
    """Let at most count ngspice runs of this process go on at once, whatever threads start them,
    each once the machine has a core free; bench names the bench for the urgency of its runs."""
    global _share
    _share = cores.Share(count, cores.URGENCY.get(bench, cores.DEFAULT_URGENCY))


def bench_cpu():
    """CPU seconds of this process and of every child it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def progress(text):
    """A line in the bench's log as it goes, with the corner and any row settings that signoff gave."""
    where = os.environ.get("SIGNOFF_CORNER", "no corner")
    settings = " ".join(f"{key[8:].lower()}={os.environ[key]}" for key in sorted(os.environ)
                        if key[8:].lower() in PROGRESS_SETTINGS and key.startswith("SIGNOFF_"))
    print(f"progress: {time.strftime('%H:%M:%S')} {where}{' ' + settings if settings else ''}: {text}", flush=True)


# the settings of rows' at = {...} that the project's benches read, named in each progress line
PROGRESS_SETTINGS = ("temp", "ripple_hz", "vdctl", "vosp", "vosn", "rscale", "cscale", "band")


def note_bench_cpu():
    print(f"note: CPU of the bench {bench_cpu():.1f} s, {spent():.1f} s of it in ngspice runs", flush=True)


_noted = threading.Lock()


def environment():
    """Header and cell netlist given by signoff to a command bench, whose CPU is noted when it ends."""
    try:
        found = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set: run this through signoff") from None
    if _noted.acquire(blocking=False):
        atexit.register(note_bench_cpu)
    return found


def run(body, folder, name, header, netlist, includes=()):
    """Run one deck and return its log. The deck is header, cells, includes, then body."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* {name}", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / include}" for include in includes]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n" + body.strip() + "\n.end\n")
    # The run's own CPU time is read from its exit status, since runs go on side by side.
    with _tally_lock:
        if _share is None:
            share(cores.machine_cores())
    with _share.slot() as start, (folder / f"{name}.log").open("w+") as output:
        child = start(lambda: subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                               stderr=subprocess.STDOUT))
        progress(f"ngspice run {name} starts")
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
        output.seek(0)
        log = Log(output.read())
    log.cpu = usage.ru_utime + usage.ru_stime
    with _tally_lock:
        _tally["seconds"] += log.cpu
    progress(f"ngspice run {name} ends, exit code {child.returncode}, {log.cpu:.0f} s of CPU")
    found = [whole_line(log, match) for match in FAILURES.finditer(log)]
    if child.returncode != 0 or found:
        reason = found[0] if found else f"exit code {child.returncode}"
        # A run with uic prints no initial solution, so it never fails in its start.
        solves = re.search(r"(?m)^\.tran\b(?!.*\buic\b)", body)
        failure = StartError if solves and "Initial Transient Solution" not in log else SimulationError
        raise failure(f"{name}: ngspice failed ({reason}); see {folder / (name + '.log')}")
    return log


def whole_line(text, match):
    end = text.find("\n", match.end())
    return text[text.rfind("\n", 0, match.start()) + 1:end if end >= 0 else len(text)].strip()


def values(log, names):
    """The last value printed under each name; a name that is missing or not finite is an error."""
    found = {}
    for name, number in VALUE.findall(log):
        found[name.lower()] = float(number)
    result = {}
    for name in names:
        value = found.get(name.lower())
        if value is None or not np.isfinite(value):
            raise SimulationError(f"the run printed no finite value for {name}")
        result[name] = value
    return result


def table(path, columns):
    """Columns written by wrdata with wr_singlescale and wr_vecnames, as arrays by name."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"the run wrote no {path.name}")
    with path.open() as handle:
        header = handle.readline().split()
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path.name} holds a row that is not numbers: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise SimulationError(f"{path.name} holds {data.shape[0]} rows of {data.shape[1]} columns under {len(header)} names")
    named = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [column for column in columns if column.lower() not in named]
    if missing:
        raise SimulationError(f"{path.name} lacks {', '.join(missing)}")
    broken = [column for column in columns if not np.all(np.isfinite(named[column.lower()]))]
    if broken:
        raise SimulationError(f"{path.name} holds a value that is not finite in {', '.join(broken)}")
    return {column: named[column.lower()] for column in columns}


def first_point(path):
    """Node voltages at the first time point of an ASCII raw file, without device-internal nodes."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"the run wrote no {path.name}")
    lines = path.read_text().split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names = [lines[lines.index("Variables:") + 1 + index].split()[1] for index in range(count)]
        start = lines.index("Values:") + 1
        numbers = [float(lines[start].split()[1])] + [float(lines[start + index].strip()) for index in range(1, count)]
    except (StopIteration, ValueError, IndexError) as error:
        raise SimulationError(f"{path.name} is not an ASCII raw file with one point or more: {error}") from None
    return {name: value for name, value in zip(names, numbers)
            if name.startswith("v(") and "#" not in name and np.isfinite(value)}


# The operating point of bias, regulator and a held ring converges or not on small details, so a
# few fixed ways of holding the ring are tried in turn. At ss_cold only a ring held at all three
# nodes converged, so that way goes first.
RING_PINS = (
    {"ph1": 0.3, "ph2": 0.35, "ph3": 0.3},
    {"ph1": 0.3},
    {"ph1": 0.25, "ph2": 0.4, "ph3": 0.3},
    {"ph1": 0.35, "ph2": 0.3, "ph3": 0.4},
)


# A band capacitor whose switch is open hangs on leakage alone. At ss_cold that leaves the
# operating point singular once a ring node is held, so these plates are held too, between the
# rail of their switch and mid-swing, where they sit when the operating point is found unheld.
OPEN_PLATES = {"b": 0.2, "c": 0.4}


def open_plates(band):
    """Holds for the bottom plates of the band capacitors that the band code leaves open."""
    return {f"xring.xn{node}.{plate}{bit}": value for node in (1, 2, 3) for bit in range(3) if band >> bit & 1
            for plate, value in OPEN_PLATES.items()}


def operating_state(make_body, folder, name, header, netlist, prefix="", nodesets=("",), band=0):
    """The first point of a short run whose operating point holds the ring at one of RING_PINS.

    make_body takes the .ic text for the ring and a node set, and returns a deck body that writes
    state.raw. Each node set is tried with every ring hold before the next."""
    reasons = []
    ways = [(nodeset, pins) for nodeset in nodesets for pins in RING_PINS]
    for index, (nodeset, pins) in enumerate(ways):
        held = {**pins, **open_plates(band)}
        conditions = " ".join(f"v({prefix}{node})={value}" for node, value in held.items())
        try:
            run(make_body(conditions, nodeset), folder, f"{name}{index}", header, netlist)
        except SimulationError as error:
            reasons.append(str(error))
            continue
        return first_point(Path(folder) / "state.raw"), pins
    raise SimulationError("no operating point with any node set and ring hold: " + "; ".join(reasons))

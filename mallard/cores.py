"""The machine's cores, shared by the ngspice runs of every command bench."""

import contextlib
import fcntl
import os
import tempfile
import threading
import time
from pathlib import Path

# signoff hands each bench one core and runs its own decks beside the command benches, which
# start several runs of their own. A run therefore starts only while fewer of these programs
# run on the machine than it has cores, whoever started them, so the longest runs are never
# left a fraction of a core. A waiting run of a more urgent bench goes first.
BUSY = frozenset({"ngspice", "openroad", "yosys", "yosys-abc", "iverilog", "vvp", "klayout"})
PLACE = Path(tempfile.gettempdir()) / "mallard-cores"
POLL = 0.2

# urgency of each bench's runs, most urgent first; the loop bench holds the longest chain
URGENCY = {"loop": 0, "mismatch": 1, "ripple": 1, "model": 2}
DEFAULT_URGENCY = 3


def machine_cores():
    return len(os.sched_getaffinity(0))


def busy(proc=Path("/proc")):
    """Processes of the programs in BUSY that run on the machine now."""
    count = 0
    for entry in proc.iterdir():
        if entry.name.isdigit():
            with contextlib.suppress(OSError):
                count += (entry / "comm").read_text().strip() in BUSY
    return count


def started(pid, proc=Path("/proc")):
    """Start time of a process in clock ticks since boot, or None if it has ended."""
    try:
        text = (proc / str(pid) / "stat").read_text()
    except OSError:
        return None
    return int(text[text.rindex(")") + 2:].split()[19])


def waiting_ahead(urgency, place=PLACE):
    """Whether a run of a more urgent bench is waiting. A ticket left by a process that was killed
    is ignored, even once its number has gone to another process, since the start times differ."""
    for ticket in place.glob("wait-*"):
        try:
            level, pid, start = (int(word) for word in ticket.name.split("-")[1:4])
        except ValueError:
            continue
        if level < urgency and started(pid) == start:
            return True
    return False


class Share:
    """Starts runs when the machine has a core free, with at most limit of this process's at once."""

    def __init__(self, limit, urgency=DEFAULT_URGENCY, cores=None, place=PLACE):
        if limit < 1:
            raise ValueError("at least one run must be allowed")
        self.urgency = urgency
        self.cores = cores or machine_cores()
        self.place = Path(place)
        self.own = threading.BoundedSemaphore(limit)
        self.counter = 0
        self.counting = threading.Lock()

    def ticket(self):
        with self.counting:
            self.counter += 1
            return self.place / f"wait-{self.urgency}-{os.getpid()}-{started(os.getpid())}-{self.counter}"

    @contextlib.contextmanager
    def machine(self):
        self.place.mkdir(parents=True, exist_ok=True)
        with open(self.place / "lock", "a") as handle:
            fcntl.flock(handle, fcntl.LOCK_EX)
            try:
                yield
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)

    @contextlib.contextmanager
    def slot(self):
        """A context in which start(launch) returns launch(), called once a core is free."""
        with self.own:
            yield self.start

    def start(self, launch):
        ticket = self.ticket()
        try:
            while True:
                with self.machine():
                    # The new process is started under the lock, so the next count sees it.
                    if busy() < self.cores and not waiting_ahead(self.urgency, self.place):
                        return launch()
                    ticket.touch()
                time.sleep(POLL)
        finally:
            ticket.unlink(missing_ok=True)

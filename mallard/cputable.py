"""CPU minutes per bench and corner of a sign-off run and its planted faults, from the processes' own rusage."""

import argparse
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
BENCHES = Path(__file__).resolve().parent.parent / "bench" / "benches.toml"
# signoff's time-out of a run whose bench gives no minutes
DEFAULT_MINUTES = 30
# A deck notes its ngspice process's CPU (bench/cputime.sh), and a command bench notes its own
# and that of every child it waited for.
DECK = re.compile(r"^note: ngspice CPU ([0-9.]+) s\s*$", re.M)
COMMAND = re.compile(r"^note: CPU of the bench ([0-9.]+) s\b", re.M)


class TableError(ValueError):
    """A run folder whose time can't be read."""


def run_seconds(folder):
    """CPU seconds of one run, from its deck's note or its command's."""
    folder = Path(folder)
    for log, pattern in ((folder / "run.log", DECK), (folder / "command.log", COMMAND)):
        if log.exists():
            found = pattern.findall(log.read_text(errors="replace"))
            if len(found) != 1:
                raise TableError(f"{log} notes {len(found)} CPU times, not one")
            return float(found[0])
    raise TableError(f"{folder} holds neither run.log nor command.log")


def wall_minutes(folder):
    """Wall time of one run, from the command line signoff writes as it starts it to the log's last line."""
    folder = Path(folder)
    for log in (folder / "run.log", folder / "command.log"):
        started = log.with_name(log.name + ".cmd")
        if log.exists() and started.exists():
            return (log.stat().st_mtime - started.stat().st_mtime) / 60
    raise TableError(f"{folder} holds no log with the command line that started it")


def allowances(path=BENCHES):
    """Each bench's time-out in minutes."""
    return {bench["name"]: bench.get("minutes", DEFAULT_MINUTES) for bench in tomllib.loads(Path(path).read_text())["bench"]}


def longest(spec, given):
    """The longest wall time of one run of each bench, with its allowance and their ratio."""
    lines = ["| Bench | Longest run (min) | Allowance (min) | Ratio |", "|---|---|---|---|"]
    worst = {}
    for bench in sorted(path for path in Path(spec).iterdir() if path.is_dir()):
        worst[bench.name] = max(wall_minutes(run) for run in bench.iterdir() if run.is_dir())
    for name in sorted(worst, key=lambda name: -worst[name]):
        if name not in given:
            raise TableError(f"bench {name} is not in {BENCHES.name}")
        lines.append(f"| {name} | {worst[name]:.1f} | {given[name]} | {given[name] / worst[name]:.1f} |")
    return "\n".join(lines)


def corner_of(run):
    """The corner of a run folder named CORNER or CORNER_NAME_VALUE..."""
    for corner in CORNERS:
        if run == corner or run.startswith(corner + "_"):
            return corner
    raise TableError(f"run folder {run} names no corner")


def runs(folder):
    """Every run folder of a spec check under folder, as (bench, run folder). A fault's own
    run.log, signoff's log of the check in its copy, is not a run."""
    found = sorted({log.parent for name in ("run.log", "command.log") for log in Path(folder).rglob(name)
                    if log.parent.parent.parent.name == "spec"})
    return [(run.parent.name, run) for run in found]


def table(spec):
    """Minutes by bench and corner, from build/signoff/NAME/spec."""
    spec = Path(spec)
    benches = sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []
    if not benches:
        raise TableError(f"{spec} holds no bench folders")
    minutes = defaultdict(lambda: defaultdict(float))
    for bench in benches:
        found = [path for path in bench.iterdir() if path.is_dir()]
        if not found:
            raise TableError(f"{bench} holds no runs")
        for run in found:
            minutes[bench.name][corner_of(run.name)] += run_seconds(run) / 60
    return minutes


def fault_table(faults):
    """Minutes by planted fault and corner, from build/signoff/NAME/faults."""
    minutes = defaultdict(lambda: defaultdict(float))
    for fault in sorted(path for path in Path(faults).iterdir() if path.is_dir()):
        found = runs(fault)
        if not found:
            raise TableError(f"{fault} holds no runs")
        for _, run in found:
            minutes[f"fault {fault.name}"][corner_of(run.name)] += run_seconds(run) / 60
    return minutes


def markdown(minutes):
    lines = ["| Bench | " + " | ".join(CORNERS) + " | All |", "|---" * (len(CORNERS) + 2) + "|"]
    total = defaultdict(float)
    for bench in sorted(minutes, key=lambda name: -sum(minutes[name].values())):
        row = minutes[bench]
        cells = [f"{row[corner]:.1f}" if corner in row else "" for corner in CORNERS]
        lines.append(f"| {bench} | " + " | ".join(cells) + f" | {sum(row.values()):.1f} |")
        for corner, value in row.items():
            total[corner] += value
    lines.append("| all | " + " | ".join(f"{total[corner]:.1f}" for corner in CORNERS) + f" | {sum(total.values()):.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the folder of a whole run, such as build/signoff/mallard")
    args = parser.parse_args(argv)
    run = Path(args.run)
    print(markdown(table(run / "spec")))
    if (run / "faults").is_dir():
        print()
        print(markdown(fault_table(run / "faults")))
    print()
    print(longest(run / "spec", allowances()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TableError as error:
        print(f"cputable: {error}", file=sys.stderr)
        sys.exit(1)

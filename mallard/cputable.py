"""CPU minutes per bench and corner of a sign-off run, from the logs its runs left (ngspice CPU, or a bench's own)."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
DECK = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)
COMMAND = re.compile(r"([0-9.]+) s of ngspice CPU")
# A bench's own total, where it notes one, holds runs that it notes no time for.
TOTAL = re.compile(r"^note: ngspice CPU(?: of the bench:)? ([0-9.]+) min", re.M)
# A bench that runs no ngspice prints its whole CPU as a figure (the logic bench) or notes the
# flow's (the flow bench, whose timing runs after it are not counted).
OWN = re.compile(r"^(?:cpu_seconds = |note: flow wall [0-9.]+ s, CPU )([0-9.]+)", re.M)


class TableError(ValueError):
    """A run folder whose time can't be read."""


def run_seconds(folder):
    """ngspice CPU seconds of one run: a deck's own analysis time, or the sum a command bench noted."""
    folder = Path(folder)
    deck, command = folder / "run.log", folder / "command.log"
    if deck.exists():
        found = DECK.findall(deck.read_text(errors="replace"))
        if len(found) != 1:
            raise TableError(f"{deck} holds {len(found)} analysis times, not one")
        return float(found[0])
    if command.exists():
        text = command.read_text(errors="replace")
        total = TOTAL.findall(text)
        if len(total) > 1:
            raise TableError(f"{command} notes {len(total)} totals of ngspice CPU, not one")
        if total:
            return 60 * float(total[0])
        found = COMMAND.findall(text) or OWN.findall(text)
        if not found:
            raise TableError(f"{command} notes no ngspice CPU and prints no cpu_seconds")
        return sum(float(seconds) for seconds in found)
    raise TableError(f"{folder} holds neither run.log nor command.log")


def corner_of(run):
    """The corner of a run folder named CORNER or CORNER_NAME_VALUE..."""
    for corner in CORNERS:
        if run == corner or run.startswith(corner + "_"):
            return corner
    raise TableError(f"run folder {run} names no corner")


def table(spec):
    """Minutes by bench and corner, from build/signoff/NAME/spec."""
    spec = Path(spec)
    benches = sorted(path for path in spec.iterdir() if path.is_dir())
    if not benches:
        raise TableError(f"{spec} holds no bench folders")
    minutes = defaultdict(lambda: defaultdict(float))
    for bench in benches:
        runs = [path for path in bench.iterdir() if path.is_dir()]
        if not runs:
            raise TableError(f"{bench} holds no runs")
        for run in runs:
            minutes[bench.name][corner_of(run.name)] += run_seconds(run) / 60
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
    parser.add_argument("spec", help="the spec folder of a run, such as build/signoff/mallard/spec")
    args = parser.parse_args(argv)
    print(markdown(table(args.spec)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TableError as error:
        print(f"cputable: {error}", file=sys.stderr)
        sys.exit(1)

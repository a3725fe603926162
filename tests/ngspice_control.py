"""Just enough of ngspice's control language to run the ring benches' measurements on known edges."""

import math
import re

import numpy as np

MEAS = re.compile(r"meas tran (\w+) (when|avg) .*?(?:rise=(\S+) )?from=(\S+) to=(\S+)$")


def control_lines(body):
    lines = [line.strip() for line in body.split("\n")]
    start = lines.index(".control")
    return lines[start + 1:lines.index(".endc", start)]


def clock_edges(segments, stop):
    """Rising edges of a clock whose frequency holds within each (start, frequency) segment."""
    bounds = [start for start, _ in segments[1:]] + [stop]
    edges = [np.arange(start + 0.3 / frequency, end, 1 / frequency) for (start, frequency), end in zip(segments, bounds)]
    return np.concatenate(edges)


def run(lines, edges, averages):
    """The values that the print lines show. A meas of an edge reads the edges inside its window,
    and one that finds too few leaves its vector as it was, as ngspice does. A meas of an average
    takes averages(name)."""
    vectors, shown, skipping = {}, {}, False

    def value(text):
        text = re.sub(r"\$&(\w+)", lambda match: repr(vectors[match.group(1)]), text)
        return eval(text, {"__builtins__": {}, "floor": math.floor}, dict(vectors))

    for line in lines:
        if line == "end":
            skipping = False
        elif skipping:
            continue
        elif line.startswith("if "):
            skipping = not value(line[3:])
        elif line.startswith("let ") and "v(" not in line:
            name, text = line[4:].split("=", 1)
            vectors[name.strip()] = float(value(text))
        elif line.startswith("meas "):
            name, kind, rise, begin, end = MEAS.match(line).groups()
            if kind == "avg":
                vectors[name] = averages(name)
                continue
            inside = edges[(edges >= value(begin)) & (edges <= value(end))]
            count = int(value(rise))
            if count <= inside.size:
                vectors[name] = float(inside[count - 1])
        elif line.startswith("print "):
            shown.update({name: vectors[name] for name in line.split()[1:]})
    return shown


def log(shown):
    return "".join(f"{name} = {float(value)!r}\n" for name, value in shown.items())

"""Table of the regulator's grid from the run folders of `make grid` (signoff sim on the ripple bench at every
corner of grid/mallard-grid.toml): each point's rails against their targets, the amplifiers' output margins, the
pass devices' drain-source voltages and the ring's frequency change for a 1% DC step on each rail."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "grid" / "mallard-grid.toml"
# what each run must print, in the table's order
FIGURES = ("vp_mv", "vp_target_mv", "vn_mv", "vn_target_mv", "po_top_mv", "po_bottom_mv", "no_top_mv",
           "no_bottom_mv", "vp_pass_vds_mv", "vn_pass_vds_mv", "vdd_pct", "gnd_pct")
VALUE = re.compile(r"(?m)^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
# the specification's ripple limit and the plan's pass-device headroom
RIPPLE_LIMIT = 0.2
HEADROOM = 80.0


class GridError(ValueError):
    """A run folder that can't be read, or a point that is missing."""


def corners(config=CONFIG):
    """Each corner of the grid configuration by name: process, vdd, temperature and passive scale."""
    found = {}
    for corner in tomllib.loads(Path(config).read_text()).get("corner", []):
        params = corner.get("params", {})
        if params.get("rscale") != params.get("cscale"):
            raise GridError(f"corner {corner['name']} scales R and C apart")
        found[corner["name"]] = (corner["process"], float(corner["vdd"]), float(corner["temp"]), float(params["rscale"]))
    if not found:
        raise GridError(f"{config} holds no corner")
    return found


def figures(text, source):
    """Every figure a run printed, the last value under each name; a missing or non-finite one is an error."""
    found = {name: value for name, value in VALUE.findall(text)}
    result = {}
    for name in FIGURES:
        if name not in found:
            raise GridError(f"{source} printed no {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise GridError(f"{source}: {name} = {found[name]!r} is not a number") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise GridError(f"{source}: {name} is not finite")
        result[name] = value
    return result


def point(folder, known):
    """(corner, vd) and figures of one run folder, the point read from the header that signoff wrote there."""
    header, log = folder / "header.spice", folder / "command.log"
    for path in (header, log):
        if not path.exists():
            raise GridError(f"{path} is missing")
    first = header.read_text().split("\n", 1)[0].split()
    if len(first) < 2 or first[0] != "*" or first[1] not in known:
        raise GridError(f"{header} names no corner of the grid")
    settings = dict(word.split("=", 1) for word in first[2:] if "=" in word)
    if "vdctl" not in settings:
        raise GridError(f"{header} names no vdctl")
    return (first[1], float(settings["vdctl"])), figures(log.read_text(), log)


def collect(folder, known):
    """Figures of every point and control end; every corner must hold both ends of the control."""
    runs = {}
    for sub in sorted(Path(folder).iterdir()):
        if sub.is_dir():
            key, found = point(sub, known)
            if key in runs:
                raise GridError(f"two runs at {key[0]}, vd {key[1]:+g} V")
            runs[key] = found
    controls = sorted({vd for _, vd in runs})
    missing = [(name, vd) for name in known for vd in controls if (name, vd) not in runs]
    if not runs or missing:
        raise GridError(f"no run at {missing[:3]}" if runs else f"{folder} holds no run")
    return runs


def worst(runs):
    """The point of each rail's largest step response and least pass-device voltage, and of each amplifier's
    least output margin, as (what, value, corner, vd)."""
    picks = [("largest step on VDD (%)", "vdd_pct", max), ("largest step on ground (%)", "gnd_pct", max),
             ("least vdd - VP (mV)", "vp_pass_vds_mv", min), ("least VN (mV)", "vn_pass_vds_mv", min),
             ("least room above po (mV)", "po_top_mv", min), ("least room below po (mV)", "po_bottom_mv", min),
             ("least room above no (mV)", "no_top_mv", min), ("least room below no (mV)", "no_bottom_mv", min)]
    found = []
    for what, name, pick in picks:
        key = pick(runs, key=lambda key: runs[key][name])
        found.append((what, runs[key][name], *key))
    # The control moves each rail on purpose, by as much down at one end as up at the other, so a rail's
    # regulation error is the middle of its two control ends less its target.
    points = sorted({corner for corner, _ in runs})
    for what, name, target in (("VP's middle furthest from its target (mV)", "vp_mv", "vp_target_mv"),
                               ("VN's middle furthest from its target (mV)", "vn_mv", "vn_target_mv")):
        errors = {}
        for corner in points:
            ends = [runs[key] for key in runs if key[0] == corner]
            errors[corner] = sum(end[name] - end[target] for end in ends) / len(ends)
        corner = max(errors, key=lambda corner: abs(errors[corner]))
        found.append((what, errors[corner], corner, None))
    return found


def table(runs, known, name, command):
    """The note's section: the command and run, the worst points, then every point."""
    lines = [f"Generated by `python3 -m mallard.grid` from run {name} (`{command}`, schematic). Every figure is "
             "from the ripple bench at a 1% DC step, band 5; the operating point is read over the 6 ns before the "
             "step. A rail's target is its value at vd = 0 (VP = vrefp over the divider's k/vp, VN = m/vp of that plus vosn), "
             "so the control's own share, G vd on VP and -0.27 G vd on VN, lies on top of it by design. A figure "
             "outside the ripple limit or under 80 mV of pass-device headroom is marked *.", "",
             "| Worst | Figure | Point | vd (V) |", "|---|---|---|---|"]
    for what, value, corner, vd in worst(runs):
        lines.append(f"| {what} | {value:.3f} | {corner} | {'both ends' if vd is None else f'{vd:+.1f}'} |")
    lines += ["", "| Point | Process | vdd (V) | T (C) | R, C | vd (V) | VP (target) mV | VN (target) mV | "
              "po above, below mV | no above, below mV | vdd-VP mV | VN mV | step VDD % | step gnd % |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for (corner, vd) in sorted(runs, key=lambda key: (list(known).index(key[0]), key[1])):
        process, vdd, temp, scale = known[corner]
        f = runs[corner, vd]

        def mark(value, bad):
            return f"{value:.3f}*" if bad else f"{value:.3f}"

        lines.append(
            f"| {corner} | {process} | {vdd:.3f} | {temp:g} | x{scale:g} | {vd:+.1f} | "
            f"{f['vp_mv']:.1f} ({f['vp_target_mv']:.1f}) | {f['vn_mv']:.1f} ({f['vn_target_mv']:.1f}) | "
            f"{f['po_top_mv']:.0f}, {f['po_bottom_mv']:.0f} | {f['no_top_mv']:.0f}, {f['no_bottom_mv']:.0f} | "
            f"{mark(f['vp_pass_vds_mv'], f['vp_pass_vds_mv'] < HEADROOM)} | "
            f"{mark(f['vn_pass_vds_mv'], f['vn_pass_vds_mv'] < HEADROOM)} | "
            f"{mark(f['vdd_pct'], f['vdd_pct'] > RIPPLE_LIMIT)} | {mark(f['gnd_pct'], f['gnd_pct'] > RIPPLE_LIMIT)} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", type=Path, help="the ripple bench's run folders, build/signoff/mallard-grid.sim.ripple/spec/ripple")
    parser.add_argument("--name", required=True, help="name of the grid run, printed with its table")
    parser.add_argument("--command", default="make grid", help="the command that made the run")
    args = parser.parse_args(argv)
    known = corners()
    sys.stdout.write(table(collect(args.folder, known), known, args.name, args.command))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except GridError as error:
        print(f"grid: {error}", file=sys.stderr)
        sys.exit(1)

"""Spread of the ring's swing VP-VN under device mismatch in mr_bias and mr_reg, and its effect on frequency."""

import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from mallard import spice
from mallard.sweep import sweep
from mallard.loop import Setup

ALLOWANCES = Path(__file__).resolve().parent.parent / "bench" / "allowances.toml"
SEEDS = range(1, 17)
SIGMA_VT = 0.015
BLOCKS = ("mr_bias", "mr_reg")
WORKERS = 2
# A resistor stands in for the ring at DC: 0.36 V at 0.6 mA.
RING_LOAD = 600
# The two controls are 30 mV apart, a small step for the regulator.
SETTLE = 4e-9
# The range's ends: the top of band 7 at ss and -40 C, and the bottom of band 0 at ff and 125 C,
# where the vco bench finds the range narrowest.
# The ring's gain there is read between these two controls.
ENDS = {
    "top": dict(process="SS", vdd=0.665, temp=-40, scale=1.2, band=7, controls=(0.17, 0.2)),
    "bottom": dict(process="FF", vdd=0.735, temp=125, scale=0.8, band=0, controls=(-0.2, -0.17)),
}

SAMPLE = """
vsupply vdd 0 pwl(0 0 1n {{vdd}})
ven en 0 pwl(0 0 1n {{vdd}})
vpreset preset 0 0
xbias vdd 0 en preset vcm vref0 nbias vtap0 vtap1 vtap2 vtap3 vtap4 vtap5 vtap6 vtap7 mr_bias
ecp vcp 0 vcm 0 1
ecn vcn 0 vcm 0 1
xreg vdd 0 vcp vcn vref0 vcm nbias en vp vn mr_reg
rring vp vn {load}
.tran 20p 150n 0 50p uic
.control
run
meas tran reference avg v(vref0) from=130n to=150n
meas tran top avg v(vp) from=130n to=150n
meas tran bottom avg v(vn) from=130n to=150n
let swing = top - bottom
print reference top bottom swing
.endc
"""


def with_mismatch(netlist, blocks=BLOCKS, sigma=SIGMA_VT):
    """The netlist with a threshold offset of its own on every transistor of the given blocks.

    Subcircuits whose names start with a block's name (its own helpers too) are covered; every
    instance of a subcircuit draws its own offsets."""
    lines, inside, changed = [], None, 0
    for line in netlist.split("\n"):
        opening = re.match(r"\s*\.subckt\s+(\S+)", line, re.I)
        if opening:
            inside = opening.group(1)
        elif re.match(r"\s*\.ends\b", line, re.I):
            inside = None
        elif inside and inside.lower().startswith(tuple(block.lower() for block in blocks)) and re.match(r"\s*N\S*\s", line):
            line = f"{line.split(';')[0].rstrip()} delvtrand={{agauss(0,{sigma},1)}}"
            changed += 1
        lines.append(line)
    if changed == 0:
        raise spice.SimulationError(f"the netlist holds no transistor in {', '.join(blocks)}")
    return "\n".join(lines), changed


def seeded(header, seed):
    """The header with its mismatch seed replaced."""
    text, found = re.subn(r"(?m)^\.option seed=\S+", f".option seed={seed}", header)
    if found != 1:
        raise spice.SimulationError(f"the header holds {found} seed options, not one")
    return text


def at_corner(header, process, vdd, temp, scale):
    """The header with another process, supply, temperature and passive scale."""
    replacements = [(r"7nm_(TT|SS|FF)\.pm", f"7nm_{process}.pm"), (r"(?m)^\.temp\s+\S+", f".temp {temp}"),
                    (r"(?m)^\.param vdd=\S+", f".param vdd={vdd}"), (r"(?m)^\.param rscale=\S+", f".param rscale={scale}"),
                    (r"(?m)^\.param cscale=\S+", f".param cscale={scale}")]
    for pattern, value in replacements:
        header, found = re.subn(pattern, value, header)
        if found != 1:
            raise spice.SimulationError(f"the header matches {pattern} {found} times, not once")
    return header


def ring_gain(frequencies, swings):
    """(1/f) df/dS between two points, at their mean frequency."""
    (f1, f2), (s1, s2) = frequencies, swings
    if not s2 > s1 or not f2 > f1 > 0:
        raise ValueError(f"frequency {f1:.4g} to {f2:.4g} Hz over swing {s1:.4g} to {s2:.4g} V does not rise")
    return (f2 - f1) / (s2 - s1) / (0.5 * (f1 + f2))


def spread(values):
    """Mean and sample standard deviation; every sample must be there."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("a spread needs two finite samples or more")
    return float(values.mean()), float(values.std(ddof=1))


def sample(folder, header, netlist, seed):
    name = f"seed{seed}"
    (folder / f"{name}.header.spice").write_text(header)
    log = spice.run(SAMPLE.format(load=RING_LOAD), folder, name, folder / f"{name}.header.spice", netlist)
    found = spice.values(log, ["reference", "top", "bottom", "swing"])
    return found["reference"], found["top"], found["bottom"], found["swing"], log.cpu


def gain_at(header, netlist, folder, end, point):
    """The nominal ring's gain at one end of the range, from the regulator and ring on transistors."""
    copy = folder / f"{end}.header.spice"
    copy.write_text(at_corner(header, point["process"], point["vdd"], point["temp"], point["scale"]))
    setup = Setup(copy, netlist, folder / end, point["vdd"], end)
    setup.folder.mkdir(exist_ok=True)
    results = sweep(setup, "gain", [(point["band"], control) for control in point["controls"]], SETTLE)
    frequencies = [result[0] for result in results]
    swings = [result[1] for result in results]
    gain = ring_gain(frequencies, swings)
    print(f"note: {end} of the range (band {point['band']}, {point['process']}, {point['vdd']} V, {point['temp']} C): "
          f"{frequencies[0] / 1e9:.4f} to {frequencies[1] / 1e9:.4f} GHz over VP-VN {swings[0] * 1e3:.1f} to "
          f"{swings[1] * 1e3:.1f} mV, ring gain {gain:.2f} /V")
    return gain


def main():
    header, netlist, folder = spice.environment()
    base = header.read_text()
    mismatched, devices = with_mismatch(netlist.read_text())
    netlist_copy = folder / "mismatch.cells.spice"
    netlist_copy.write_text(mismatched)
    print(f"note: every one of {devices} transistor lines of {' and '.join(BLOCKS)} draws its own threshold offset, "
          f"{SIGMA_VT * 1e3:.0f} mV sigma, in each of {len(SEEDS)} fixed seeds")

    with ThreadPoolExecutor(WORKERS) as pool:
        samples = list(pool.map(lambda seed: sample(folder, seeded(base, seed), netlist_copy, seed), SEEDS))
        gains = dict(zip(ENDS, pool.map(lambda end: gain_at(base, netlist, folder, end, ENDS[end]), ENDS)))
    allowances = tomllib.loads(ALLOWANCES.read_text())
    references, tops, bottoms, swings, seconds = zip(*samples)
    print(f"note: {len(SEEDS)} mismatch samples in {sum(seconds):.0f} s of ngspice CPU")
    reference_mean, reference_sigma = spread(references)
    swing_mean, swing_sigma = spread(swings)
    top_mean, top_sigma = spread(tops)
    bottom_mean, bottom_sigma = spread(bottoms)
    print(f"note: VP {top_mean * 1e3:.1f} mV mean, {top_sigma * 1e3:.2f} mV sigma; VN {bottom_mean * 1e3:.1f} mV mean, "
          f"{bottom_sigma * 1e3:.2f} mV sigma; allowances {allowances['vp_mv']} and {allowances['vn_mv']} mV")
    print(f"note: V0 {reference_mean * 1e3:.1f} mV mean, {reference_sigma * 1e3:.2f} mV sigma; VP-VN {swing_mean * 1e3:.1f} mV "
          f"mean, {swing_sigma * 1e3:.2f} mV sigma, over seeds {SEEDS[0]} to {SEEDS[-1]}")
    print(f"v0_sigma_mv = {reference_sigma * 1e3:.3f}")
    print(f"swing_sigma_mv = {swing_sigma * 1e3:.3f}")
    print(f"vp_sigma_mv = {top_sigma * 1e3:.3f}")
    print(f"vn_sigma_mv = {bottom_sigma * 1e3:.3f}")
    print(f"vp_3sigma_mv = {3 * top_sigma * 1e3:.3f}")
    print(f"vn_3sigma_mv = {3 * bottom_sigma * 1e3:.3f}")
    for end, gain in gains.items():
        print(f"freq_3sigma_{end}_pct = {300 * gain * swing_sigma:.3f}")
    print(f"freq_3sigma_pct = {300 * max(gains.values()) * swing_sigma:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"spread bench failed: {error}", file=sys.stderr)
        sys.exit(1)

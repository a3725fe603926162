"""Band hold from one end of the temperature range to the other, at one corner's process and supply."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from mallard import spice, vco
from mallard.decks import RATIOS, REFERENCE_HZ
from mallard.loop import Setup

TEMPERATURES = (-40, 125)
CONTROLS = (-0.2, 0.0, 0.2)
WORKERS = 4


def at_temperature(header, folder, temperature):
    """A copy of the corner's header with its temperature replaced."""
    text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temperature}", Path(header).read_text())
    if count != 1:
        raise spice.SimulationError(f"{header} holds {count} .temp lines, not one")
    folder = Path(folder) / f"t{temperature:+d}"
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "header.spice"
    copy.write_text(text)
    return copy, folder


def sweep_all(header, netlist, folder, temperature):
    """Frequency of every band at each control, at one temperature."""
    header, folder = at_temperature(header, folder, temperature)
    setup = Setup(header, netlist, folder, float(os.environ["SIGNOFF_VDD"]), f"{temperature:+d} C")
    state = vco.operating_state(setup, 0)
    with ThreadPoolExecutor(WORKERS) as pool:
        rows = list(pool.map(lambda band: vco.measure_segments(setup, f"band{band}", band, CONTROLS, state), range(8)))
    table = np.array([[point[0] for point in row] for row in rows])
    for band, frequencies in enumerate(table):
        print(f"note: {temperature:+d} C band {band}: " + ", ".join(
            f"{frequency / 1e9:.4f} GHz at vd {control * 1e3:+.0f} mV" for control, frequency in zip(CONTROLS, frequencies)))
    return table


def margin(frequencies, target):
    """Distance of the target inside a band's range, as a fraction of its span (negative: outside)."""
    low, high = frequencies[0], frequencies[-1]
    if not high > low:
        raise ValueError(f"the band runs {low / 1e9:.4f} to {high / 1e9:.4f} GHz over the control, not upwards")
    return min(target - low, high - target) / (high - low)


def main():
    header, netlist, folder = spice.environment()
    with ThreadPoolExecutor(len(TEMPERATURES)) as pool:
        tables = dict(zip(TEMPERATURES, pool.map(lambda temperature: sweep_all(header, netlist, folder, temperature),
                                                 TEMPERATURES)))
    middle = CONTROLS.index(0.0)
    worst = np.inf
    for ratio in sorted(RATIOS):
        target = ratio * REFERENCE_HZ
        for chosen, other in (TEMPERATURES, TEMPERATURES[::-1]):
            band = int(np.argmin(np.abs(tables[chosen][:, middle] - target)))
            here, there = margin(tables[chosen][band], target), margin(tables[other][band], target)
            worst = min(worst, there)
            print(f"note: N={ratio}, {target / 1e9:.4f} GHz: band {band} chosen at {chosen:+d} C holds the target "
                  f"{here:+.2f} of its span inside at {chosen:+d} C and {there:+.2f} at {other:+d} C")
    print(f"band_hold_margin = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

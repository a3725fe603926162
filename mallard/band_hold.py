"""Band hold: a band chosen at one end of the temperature range, held at the other end."""

import os
import re
import sys
from pathlib import Path

from mallard import spice
from mallard.sweep import sweep
from mallard.decks import RATIOS, REFERENCE_HZ
from mallard.loop import Setup

TEMPERATURES = (-40, 125)
BANDS = range(8)
# The band search counts clk/2 for 32 reference cycles at each of taps 3 and 4, whose controls
# are -1 and +1 ladder steps, and keeps the band whose sum of the two counts lies nearest the
# target's. A ladder step is 23.8 ohm of the 582.6 ohm ladder (mr_bias), about 28.6 mV at 0.7 V.
WINDOW = 32
TAPS = (3, 4)
LADDER_STEP = 23.8 / 582.6
CONTROL_ENDS = (-0.2, 0.2)


def tap_control(tap, vdd):
    """vd with vcp on ladder tap k and vcn on tap 7 - k."""
    return (2 * tap - 7) * LADDER_STEP * vdd


def count(frequency):
    """What the calibration counter holds after one window: clk/2 edges in 32 reference cycles."""
    if not frequency > 0:
        raise ValueError(f"no count for a frequency of {frequency}")
    return round(frequency / 2 * WINDOW / REFERENCE_HZ)


def choose(counts, ratio):
    """The band whose summed tap counts lie nearest the target's; the slower band on a tie.

    Each count is 16 N at the target, so the two sum to 32 N."""
    if not counts:
        raise ValueError("no band was counted")
    target = ratio * WINDOW
    return min(sorted(counts), key=lambda band: abs(sum(counts[band]) - target))


def margin(low, high, target):
    """Distance of the target inside a band's range, as a share of its span (negative: outside)."""
    if not high > low:
        raise ValueError(f"the band runs {low / 1e9:.4f} to {high / 1e9:.4f} GHz over the control, not upwards")
    return min(target - low, high - target) / (high - low)


def at_temperature(header, folder, temperature):
    """A copy of the corner's header with its temperature replaced."""
    text, count_found = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temperature}", Path(header).read_text())
    if count_found != 1:
        raise spice.SimulationError(f"{header} holds {count_found} .temp lines, not one")
    folder = Path(folder) / f"t{temperature:+d}"
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "header.spice"
    copy.write_text(text)
    return copy, folder


def setup_at(header, netlist, folder, temperature, vdd):
    header, folder = at_temperature(header, folder, temperature)
    return Setup(header, netlist, folder, vdd, f"{temperature:+d} C")


def tap_counts(setup):
    """Counts of every band at both taps, visited so that the control only steps by one tap pair."""
    points = []
    for band in BANDS:
        taps = TAPS if band % 2 == 0 else TAPS[::-1]
        points += [(band, tap_control(tap, setup.vdd)) for tap in taps]
    counts = {}
    for (band, control), (frequency, _) in zip(points, sweep(setup, "taps", points, 4e-9)):
        counts.setdefault(band, {})[control] = count(frequency)
        print(f"note: {setup.corner} band {band} at vd {control * 1e3:+.1f} mV: {frequency / 1e9:.4f} GHz, "
              f"count {counts[band][control]}")
    return {band: [by_control[key] for key in sorted(by_control)] for band, by_control in counts.items()}


def control_ends(setup, bands):
    """Frequency of each band at both ends of the control."""
    points = []
    for index, band in enumerate(bands):
        ends = CONTROL_ENDS if index % 2 == 0 else CONTROL_ENDS[::-1]
        points += [(band, control) for control in ends]
    ends = {}
    for (band, control), (frequency, _) in zip(points, sweep(setup, "ends", points, 7e-9)):
        ends.setdefault(band, {})[control] = frequency
        print(f"note: {setup.corner} band {band} at vd {control * 1e3:+.0f} mV: {frequency / 1e9:.4f} GHz")
    return {band: [by_control[key] for key in sorted(by_control)] for band, by_control in ends.items()}


def main():
    header, netlist, folder = spice.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    chosen_at = round(float(os.environ["SIGNOFF_TEMP"]))
    if chosen_at not in TEMPERATURES:
        raise spice.SimulationError(f"band hold runs at {TEMPERATURES[0]} or {TEMPERATURES[1]} C, not {chosen_at} C")
    held_at = TEMPERATURES[1 - TEMPERATURES.index(chosen_at)]

    counts = tap_counts(setup_at(header, netlist, folder, chosen_at, vdd))
    choice = {ratio: choose(counts, ratio) for ratio in sorted(RATIOS)}
    ends = control_ends(setup_at(header, netlist, folder, held_at, vdd), sorted(set(choice.values())))

    for ratio, band in choice.items():
        target = ratio * REFERENCE_HZ
        share = margin(*ends[band], target)
        print(f"note: N={ratio}, {target / 1e9:.4f} GHz: band {band} chosen at {chosen_at:+d} C from counts "
              f"{counts[band]} against {ratio * WINDOW} in all, holds the target {share:+.3f} of its span inside "
              f"at {held_at:+d} C")
        print(f"band_hold_margin = {share:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"band hold bench failed: {error}", file=sys.stderr)
        sys.exit(1)

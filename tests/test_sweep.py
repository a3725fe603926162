import re
from pathlib import Path

import pytest

from mallard import spice
from mallard.loop import Setup
from mallard.sweep import LEAD, MEASURE, pwl, sweep, sweep_deck
from tests import ngspice_control


def test_pwl_holds_each_value_until_the_next_time():
    assert pwl([0.0, 1e-9, 2e-9], ["a", "b", "c"]) == "0 a 1.0000e-09 a 1.1000e-09 b 2.0000e-09 b 2.1000e-09 c"


def test_deck_steps_control_and_band_bits_at_each_segment():
    deck = sweep_deck([(0, -0.2), (5, 0.2), (6, -0.028)], 4e-9)
    segment = 4e-9 + MEASURE
    control = re.search(r"^vvd vd 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    assert control[:2] == ["0", "-0.20000"]
    assert float(control[2]) == pytest.approx(LEAD + segment) and control[5] == "0.20000"
    assert float(control[6]) == pytest.approx(LEAD + 2 * segment) and control[9] == "-0.02800"
    bit0 = re.search(r"^vband0 band0 0 pwl\((.*)\)$", deck, re.M).group(1)
    bit2 = re.search(r"^vband2 band2 0 pwl\((.*)\)$", deck, re.M).group(1)
    assert bit0.split()[1] == "{0*vdd}" and bit0.split()[5] == "{1*vdd}" and bit0.split()[9] == "{0*vdd}"
    assert bit2.split()[1] == "{0*vdd}" and bit2.split()[5] == "{1*vdd}" and bit2.split()[9] == "{1*vdd}"


def test_each_window_opens_after_its_settling_and_a_short_one_gives_no_frequency():
    deck = sweep_deck([(0, -0.2), (1, 0.0)], 7e-9)
    opening = [float(time) for time in re.findall(r"meas tran first\d when .* from=(\S+) to=", deck)]
    assert opening == pytest.approx([LEAD + 7e-9, LEAD + 7e-9 + MEASURE + 7e-9])
    assert deck.count("let frequency0 = -1") == 1 and "cycles1 < 8" in deck
    assert re.search(r"\.tran 5p (\S+) 0 5p uic", deck).group(1) == f"{LEAD + 2 * (7e-9 + MEASURE):.4e}"


# frequency meas lines, run on known edges

def window_run(monkeypatch, points, frequencies, settle):
    segment = settle + MEASURE
    starts = [LEAD + index * segment for index in range(len(points))]
    edges = ngspice_control.clock_edges(list(zip(starts, frequencies)), starts[-1] + segment)
    swings = {f"swing{index}": 0.36 + 0.01 * index for index in range(len(points))}

    def run(body, folder, name, header, netlist):
        lines = ngspice_control.control_lines(body)
        return spice.Log(ngspice_control.log(ngspice_control.run(lines, edges, swings.get)))

    monkeypatch.setattr(spice, "run", run)
    return sweep(Setup(None, None, Path("."), 0.7, "tt"), "gain", points, settle)


def test_each_window_reads_its_own_frequency(monkeypatch):
    frequencies = [4.1e9, 5.3e9, 4.7e9]
    found = window_run(monkeypatch, [(0, -0.2), (5, 0.2), (6, -0.028)], frequencies, 4e-9)
    assert [frequency for frequency, _ in found] == pytest.approx(frequencies, rel=1e-9)
    assert [swing for _, swing in found] == pytest.approx([0.36, 0.37, 0.38])


def test_a_window_of_fewer_than_eight_cycles_fails(monkeypatch):
    # 2 GHz leaves five whole cycles in the 3 ns window
    with pytest.raises(spice.SimulationError):
        window_run(monkeypatch, [(0, -0.2), (1, 0.0)], [4.5e9, 2.0e9], 4e-9)

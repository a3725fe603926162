import re

import numpy as np
import pytest

from mallard import spice, vco
from mallard.loop import Setup
from tests import ngspice_control


def test_one_band_is_static():
    text = vco.band_sources(5)
    assert re.findall(r"(?m)^vband(\d) band\d 0 \{(\d)\*vdd\}$", text) == [("0", "1"), ("1", "0"), ("2", "1")]


def test_stepped_bands_follow_their_segments():
    text = vco.band_sources([1, 2, 4], [0.0, 10e-9, 20e-9])
    levels = {}
    for bit, points in re.findall(r"(?m)^vband(\d) band\d 0 pwl\((.*)\)$", text):
        words = points.split()
        levels[int(bit)] = [(float(time), word) for time, word in zip(words[::2], words[1::2])]
    # band 1 until 10 ns, band 2 until 20 ns, then band 4, each change over 100 ps
    assert [word for _, word in levels[0]] == ["{1*vdd}", "{1*vdd}", "{0*vdd}", "{0*vdd}", "{0*vdd}"]
    assert [word for _, word in levels[1]] == ["{0*vdd}", "{0*vdd}", "{1*vdd}", "{1*vdd}", "{0*vdd}"]
    assert [word for _, word in levels[2]] == ["{0*vdd}", "{0*vdd}", "{0*vdd}", "{0*vdd}", "{1*vdd}"]
    assert [time for time, _ in levels[0]] == pytest.approx([0.0, 10e-9, 10.1e-9, 20e-9, 20.1e-9])


def sweep_results(middle, span=0.08):
    """A band whose frequency and swing rise with the control about its middle."""
    return [(middle * (1 + span * control / 0.2), 0.46 + 0.13 * control, 6e-4 + 3e-3 * 0.13 * control, 0.35)
            for control in vco.CONTROLS]


@pytest.fixture
def fitted(monkeypatch, tmp_path):
    middles = [3.9e9, 4.2e9, 4.5e9, 4.8e9, 5.1e9, 5.4e9, 5.7e9, 6.0e9]
    runs = []

    def measure_points(setup, name, points, state, segment=vco.SEGMENT, cycles=vco.CYCLES, step="2p"):
        assert step == vco.FIT_STEP
        runs.append((name, points))
        if len({band for band, _ in points}) > 1 or len(points) == 1:
            return [(middles[band], 0.46, 6e-4, 0.35) for band, _ in points]
        return sweep_results(middles[points[0][0]])

    monkeypatch.setattr(vco, "operating_state", lambda setup, band: {"v(vref0)": 0.45, "v(vp)": 0.56})
    monkeypatch.setattr(vco, "measure_points", measure_points)
    return Setup(None, None, tmp_path, 0.7, "tt"), runs


def test_each_target_takes_the_band_nearest_its_middle(fitted):
    setup, runs = fitted
    locks = vco.fit(setup, [4.375e9, 4.6875e9, 5.0e9])
    assert {target: lock.band for target, lock in locks.items()} == {4.375e9: 2, 4.6875e9: 3, 5.0e9: 4}
    assert sorted(name for name, _ in runs if "sweep" in name) == ["vco_b2_sweep", "vco_b3_sweep", "vco_b4_sweep"]
    lock = locks[4.6875e9]
    assert np.interp(lock.vd, lock.controls, lock.frequencies) == pytest.approx(4.6875e9)
    assert lock.references == {"vref0": 0.45, "vp": 0.56}


@pytest.mark.parametrize("targets", [[4.40e9, 4.62e9], [4.62e9, 4.40e9]])
def test_targets_in_one_band_share_its_sweep(fitted, targets):
    setup, runs = fitted
    locks = vco.fit(setup, targets)
    assert {lock.band for lock in locks.values()} == {2}
    assert [name for name, _ in runs if "sweep" in name] == ["vco_b2_sweep"]


def test_a_target_outside_its_band_fails(fitted):
    setup, _ = fitted
    with pytest.raises(spice.SimulationError):
        vco.fit(setup, [7.0e9])


# frequency meas lines, run on known edges

AVERAGES = {"swing": 0.46, "ring": 6e-4, "common": 0.35}


@pytest.mark.parametrize("segment, cycles", [(vco.SEGMENT, vco.CYCLES), (vco.SCAN_SEGMENT, vco.SCAN_CYCLES)])
def test_each_segment_reads_its_own_frequency(monkeypatch, tmp_path, segment, cycles):
    points = [(3, -0.2), (3, 0.0), (5, 0.2)]
    frequencies = [4.41e9, 4.6875e9, 5.23e9]
    starts = [vco.LEAD + index * segment for index in range(len(points))]
    edges = ngspice_control.clock_edges(list(zip(starts, frequencies)), starts[-1] + segment)

    def run(body, folder, name, header, netlist):
        lines = ngspice_control.control_lines(body)
        return spice.Log(ngspice_control.log(ngspice_control.run(lines, edges, lambda vector: AVERAGES[vector[:-1]])))

    monkeypatch.setattr(spice, "run", run)
    rows = vco.measure_points(Setup(None, None, tmp_path, 0.7, "tt"), "vco_test", points, {"v(vp)": 0.55}, segment, cycles)
    assert [row[0] for row in rows] == pytest.approx(frequencies, rel=1e-9)
    assert rows[2][1:] == (0.46, 6e-4, 0.35)

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mallard import cosim, logic, model

CASES = "tests/cases/logic_tt.json"
PERIOD = 3.2e-9


@pytest.fixture(scope="module")
def figures():
    return cosim.load_figures(CASES)


# calibration rules

def test_trim_code_examples():
    assert cosim.trim_code(79, 15) == (8, False)
    assert cosim.trim_code(52, 15) == (15, False)
    assert cosim.trim_code(115, 15) == (2, False)
    assert cosim.trim_code(50, 15) == (15, True)
    assert cosim.trim_code(200, 15) == (0, True)


def test_trim_window_fits_the_codes_at_every_ratio():
    # D for the plan's Kvco window of 1.4 to 2.8 GHz/V: Kvco x 0.4 V over 64 cycles of clk/2
    for ratio in (14, 15, 16):
        for kvco in (1.4e9, 2.8e9):
            span = kvco * 0.4 * 64 / (2 * 312.5e6)
            _, limited = cosim.trim_code(span, ratio)
            assert not limited


def rtl_boundaries():
    text = Path("rtl/mr_kvco_trim.sv").read_text()
    found = re.findall(r"row = \{10'd(\d+), 10'd(\d+), 10'd(\d+)\};", text)
    assert len(found) == 17
    return [tuple(int(value) for value in row) for row in found]


def test_trim_code_matches_the_rtl_boundaries():
    # first D of each code at N = 14, 15 and 16, as tabled in mr_kvco_trim
    for column, ratio in enumerate((14, 15, 16)):
        for index, row in enumerate(rtl_boundaries()):
            boundary = row[column]
            below, _ = cosim.trim_code(boundary - 1, ratio)
            at, _ = cosim.trim_code(boundary, ratio)
            assert (below, at) == (min(16 - index, 15), max(15 - index, 0))


def test_rtl_trim_rows_are_as_generated():
    result = subprocess.run([sys.executable, "rtl/trim_table.py", "--check"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_nearest_band_prefers_the_slower_on_a_tie():
    assert cosim.nearest_band([400, 470, 490, 520], 15) == 1
    assert cosim.nearest_band([400, 470, 485], 15) == 2
    assert cosim.nearest_band([500, 510], 14) == 0
    assert cosim.nearest_band([100, 200], 16) == 1


def test_release_tap_rounds_half_up():
    assert cosim.release_tap(438, 530, 15) == 3
    assert cosim.release_tap(440, 510, 15) == 4
    assert cosim.release_tap(470, 484, 15) == 5


def test_taps():
    assert cosim.tap_vd(0) == pytest.approx(-0.2002)
    assert cosim.tap_vd(7) == pytest.approx(0.2002)
    assert cosim.tap_vd(3) == pytest.approx(-0.0286)


# ring

def test_ring_follows_the_table(figures):
    ring = cosim.make_ring(figures)
    # The band list and the band-4 sweep differ by 0.16% at vd = 0, and the band list sets the level.
    assert ring.frequency(4, 0.0) == pytest.approx(4.7595e9)
    assert ring.frequency(4, 0.1) == pytest.approx(4.7595e9 * 4.9776 / 4.767)
    assert ring.frequency(0, 0.0) == pytest.approx(3.7678e9)
    assert ring.frequency(6, -0.2) == pytest.approx(5.4196e9 * 4.2894 / 4.767)


def test_ring_slope_sets_the_secant_kvco(figures):
    ring = cosim.make_ring(figures)
    for kvco in (1.4e9, 2.8e9):
        ring.slope = ring.slope_for(5, kvco)
        assert ring.kvco(5) == pytest.approx(kvco)
        assert ring.frequency(5, 0.0) == pytest.approx(5.0374e9)


def test_ring_gain_is_its_derivative(figures):
    ring = cosim.make_ring(figures, slope=0.7, scale=1.1)
    for vd in (-0.25, -0.15, 0.03, 0.18, 0.3):
        numeric = (ring.frequency(2, vd + 1e-6) - ring.frequency(2, vd - 1e-6)) / 2e-6
        assert ring.gain(2, vd) == pytest.approx(numeric, rel=1e-4)


def test_typical_calibration(figures):
    ring = cosim.make_ring(figures)
    bands = [cosim.expected_calibration(ring, ratio, PERIOD)["band"] for ratio in (14, 15, 16)]
    assert bands == [3, 4, 5]


# preset and counter

def test_settled_window_counts_the_ring(figures):
    ring = cosim.make_ring(figures)
    preset = cosim.Preset(ring, figures["preset_tau"])
    preset.vd = preset.zd = cosim.tap_vd(7)
    for _ in range(64):
        count = preset.cycle(PERIOD, True, 7, 4, True, False)
    assert count == math.floor(cosim.window_count(ring, 4, 7, 64, PERIOD))
    assert preset.cycle(PERIOD, True, 7, 4, False, True) == 0


def test_preset_relaxes_with_its_time_constant(figures):
    ring = cosim.make_ring(figures)
    preset = cosim.Preset(ring, 8e-9)
    preset.cycle(8e-9, True, 0, 4, False, True)
    assert preset.vd == pytest.approx(cosim.tap_vd(0) * (1 - math.exp(-1)))
    assert preset.zd == preset.vd


# stepped loop

def test_stepper_matches_simulate(figures):
    ring = cosim.make_ring(figures)
    params = cosim.loop_parameters(figures, ring, 4, 15, 7)
    references = PERIOD * np.arange(1, 61)
    start = -0.03
    stepper = cosim.LoopStepper(params, 0.0, start, start)
    edges = []
    for reference in references:
        edges.extend(stepper.advance(reference))
    stepped = cosim.phase_errors(references, edges)

    # simulate starts its divider from the phase error that the pump-off ring would give
    first = 15 / ring.frequency(4, start) + params.divider_delay - references[0]
    trace = model.simulate(params, references, start, first)
    assert np.max(np.abs(trace.error - stepped)) < 1e-14


def test_rail_holds_the_ring(figures):
    ring = cosim.make_ring(figures, rail=0.1)
    params = cosim.loop_parameters(figures, ring, 4, 15, 7)
    high = params.v0 + params.gain * 0.15
    assert params.ring(high) == pytest.approx(ring.frequency(4, 0.1))
    assert params.ring_slope(high) == 0.0


def test_phase_errors_pair_nearest_edges():
    errors = cosim.phase_errors([1.0, 2.0, 3.0], [0.9, 2.05, 3.4, 3.5])
    assert errors == pytest.approx([-0.1, 0.05, 0.4])


# command bench

def test_results_file(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite><testcase name="a"/><testcase name="b"><failure/></testcase>'
                    '</testsuite></testsuites>')
    assert logic.results(path) == {"a": True, "b": False}


def test_case_names_are_unique():
    names = logic.case_names()
    assert len(names) == len(set(names)) >= 30

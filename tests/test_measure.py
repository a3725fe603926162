import math

import numpy as np
import pytest

from mallard import measure
from mallard.measure import MeasureError


def square(frequency, duration, step, delay=0.0, low=0.0, high=0.7):
    time = np.arange(0, duration, step)
    value = np.where(np.sin(2 * math.pi * frequency * (time - delay)) > 0, high, low)
    return time, value


# frequency from crossings

def test_frequency_of_known_square():
    time, value = square(4.6875e9, 10e-9, 1e-12)
    assert measure.frequency(time, value, 0.35) == pytest.approx(4.6875e9, rel=1e-3)


def test_frequency_tells_factor_of_two():
    time, value = square(2.5e9, 10e-9, 1e-12)
    assert measure.frequency(time, value, 0.35) == pytest.approx(2.5e9, rel=1e-3)
    assert abs(measure.frequency(time, value, 0.35) - 5e9) > 1e9


def test_crossing_interpolates_and_keeps_edge_sense():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(time, value, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, value, 0.25, "fall") == pytest.approx([1.75])


def test_frequency_needs_three_crossings():
    time, value = square(1e9, 1.5e-9, 1e-12)
    with pytest.raises(MeasureError):
        measure.frequency(time, value, 0.35)


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
])
def test_garbled_waveform_fails(time, value):
    with pytest.raises(MeasureError):
        measure.crossings(time, value, 0.5)


def test_unknown_edge_fails():
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")


# phase error from edges

def test_phase_error_sign_and_size():
    reference = np.arange(10) * 3.2e-9 + 1e-9
    lagging = reference + 12e-12
    leading = reference - 12e-12
    assert measure.phase_errors(reference, lagging) == pytest.approx(np.full(10, 12e-12))
    assert measure.phase_errors(reference, leading) == pytest.approx(np.full(10, -12e-12))


def test_phase_error_pairs_each_edge_with_its_nearest():
    reference = np.arange(5) * 3.2e-9
    feedback = np.array([-1.0e-12, 3.2e-9 + 2e-12, 6.4e-9 + 3e-12, 9.6e-9 - 4e-12, 12.8e-9 + 5e-12])
    assert measure.phase_errors(reference, feedback) == pytest.approx([-1e-12, 2e-12, 3e-12, -4e-12, 5e-12])


def test_phase_error_out_of_lock_fails():
    reference = np.arange(5) * 3.2e-9
    feedback = np.array([0.0, 3.2e-9, 8.1e-9])
    with pytest.raises(MeasureError):
        measure.phase_errors(reference, feedback)


@pytest.mark.parametrize("which", ["reference", "feedback"])
def test_phase_error_with_an_edge_that_is_not_finite_fails(which):
    edges = {"reference": np.arange(5) * 3.2e-9, "feedback": np.arange(5) * 3.2e-9 + 2e-12}
    edges[which][3] = np.nan
    with pytest.raises(MeasureError):
        measure.phase_errors(edges["reference"], edges["feedback"])


def test_phase_error_needs_edges():
    with pytest.raises(MeasureError):
        measure.phase_errors([1e-9], [1e-9])
    with pytest.raises(MeasureError):
        measure.phase_errors([1e-9, 2e-9], [])


# tone and spur

def test_tone_amplitude_of_known_sine_any_phase():
    time = np.linspace(0, 32e-9, 20001)
    for phase in (0.0, 0.7, 1.6):
        value = 0.35 + 2e-3 * np.sin(2 * math.pi * 312.5e6 * time + phase) + 5e-3 * np.sin(2 * math.pi * 4.6875e9 * time)
        assert measure.tone_amplitude(time, value, 312.5e6) == pytest.approx(2e-3, rel=1e-2)


def test_tone_amplitude_needs_a_whole_period():
    time = np.linspace(0, 2e-9, 101)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(time, np.sin(time), 312.5e6)


def test_sine_amplitude_ignores_phase_and_offset():
    time = np.linspace(0, 1e-6, 5001)
    for phase in (0.0, math.pi / 2, 2.0):
        value = 4.7e9 + 3e6 * np.sin(2 * math.pi * 1e6 * time + phase)
        assert measure.sine_amplitude(time, value, 1e6) == pytest.approx(3e6, rel=1e-6)


@pytest.mark.parametrize("amplitude", [measure.tone_amplitude, measure.sine_amplitude])
def test_tone_and_sine_of_a_garbled_wave_fail(amplitude):
    time = np.linspace(0, 1e-6, 5001)
    value = np.sin(2 * math.pi * 1e6 * time)
    value[2500] = np.nan
    with pytest.raises(MeasureError):
        amplitude(time, value, 1e6)
    with pytest.raises(MeasureError):
        amplitude(time, value[:-1], 1e6)
    with pytest.raises(MeasureError):
        amplitude(time[::-1], np.sin(2 * math.pi * 1e6 * time), 1e6)


def test_spur_from_ripple_and_gain():
    # 1 mV at 2 GHz/V is 2 MHz of deviation, an index of 6.4e-3 at 312.5 MHz, so -49.9 dBc
    assert measure.spur_dbc(1e-3, 2e9, 312.5e6) == pytest.approx(20 * math.log10(6.4e-3 / 2), abs=1e-9)
    assert measure.spur_dbc(2e-3, 2e9, 312.5e6) - measure.spur_dbc(1e-3, 2e9, 312.5e6) == pytest.approx(6.0206, abs=1e-3)


def test_spur_rejects_bad_input():
    with pytest.raises(MeasureError):
        measure.spur_dbc(-1e-3, 2e9, 312.5e6)
    with pytest.raises(MeasureError):
        measure.spur_dbc(1e-3, 0.0, 312.5e6)


# picking a worst

@pytest.mark.parametrize("values", [[1.0, 3.0], [3.0, 1.0]])
def test_worst_in_both_orders(values):
    assert measure.worst(values, "max") == 3.0
    assert measure.worst(values, "min") == 1.0


@pytest.mark.parametrize("values", [[-5.0, 2.0], [2.0, -5.0]])
def test_worst_farthest_from_zero(values):
    assert measure.worst(values, "abs") == -5.0


def test_worst_rejects_empty_and_nan():
    with pytest.raises(MeasureError):
        measure.worst([], "max")
    with pytest.raises(MeasureError):
        measure.worst([1.0, float("nan")], "max")
    with pytest.raises(MeasureError):
        measure.worst([1.0], "mean")

import math

import numpy as np
import pytest

from mallard import blocks, spice


def test_filter_fit_recovers_its_elements():
    frequencies = np.geomspace(blocks.FILTER_LOW, blocks.FILTER_HIGH, 51)
    impedance = blocks.filter_impedance(2j * np.pi * frequencies, 6.5e3, 23.1e-12, 0.96e-12)
    r, c1, c2, worst = blocks.fit_filter(frequencies, impedance)
    assert (r, c1, c2) == pytest.approx((6.5e3, 23.1e-12, 0.96e-12), rel=1e-6)
    assert worst < 1e-6


def test_filter_fit_sees_a_resistor_at_a_tenth():
    frequencies = np.geomspace(blocks.FILTER_LOW, blocks.FILTER_HIGH, 51)
    impedance = blocks.filter_impedance(2j * np.pi * frequencies, 650.0, 23.1e-12, 0.96e-12)
    r, _, _, _ = blocks.fit_filter(frequencies, impedance)
    assert r == pytest.approx(650.0, rel=1e-6)


def test_filter_fit_reports_a_misfit():
    # a leak across C1 that the three elements can't show
    frequencies = np.geomspace(blocks.FILTER_LOW, blocks.FILTER_HIGH, 51)
    s = 2j * np.pi * frequencies
    leaky = 1 / (s * 23.1e-12 + 1 / 1e6)
    series = 6.5e3 + leaky
    impedance = 2 * series / (1 + s * 0.96e-12 * series)
    *_, worst = blocks.fit_filter(frequencies, impedance)
    assert worst > blocks.FILTER_FIT_LIMIT


def test_pole_fit_recovers_a_time_constant_through_ring_ripple():
    step = 3e-12
    period = 210e-12
    time = np.arange(0, 12e-9, step)
    drive = np.where(time < 1.5e-9, 0.0, 0.02)
    drive = np.where(time < 7.5e-9, drive, -0.02)
    tau = 0.4e-9
    settled = blocks.first_order(time, drive, tau)
    swing = 0.368 + 0.0975 * settled + 0.03 * np.sin(2 * np.pi * time / period)
    found, gain = blocks.fit_pole(time, drive, swing, period, shortest=2 * period / 10, longest=6e-9)
    assert found == pytest.approx(tau, rel=0.01)
    assert gain == pytest.approx(0.0975, rel=0.01)


def test_pole_fit_fails_at_its_bound():
    time = np.arange(0, 6e-9, 3e-12)
    drive = np.where(time < 1e-9, 0.0, 0.02)
    swing = 0.368 + 0.0975 * blocks.first_order(time, drive, 20e-9)
    with pytest.raises(spice.SimulationError):
        blocks.fit_pole(time, drive, swing, 210e-12, shortest=42e-12, longest=6e-9)


def test_first_order_settles_on_a_step():
    time = np.linspace(0, 10e-9, 10001)
    response = blocks.first_order(time, np.ones_like(time), 1e-9)
    assert response[-1] == pytest.approx(1.0)
    stepped = blocks.first_order(time, np.where(time < 1e-9, 0.0, 1.0), 1e-9)
    assert np.interp(2e-9, time, stepped) == pytest.approx(1 - math.exp(-1), abs=2e-3)


def test_time_constant_of_an_exponential():
    time = np.linspace(0, 50e-9, 5001)
    error = np.where(time < 1e-9, 1.0, np.exp(-(time - 1e-9) / 4.8e-9))
    assert blocks.time_constant(time, error) == pytest.approx(4.8e-9, rel=1e-3)


def test_time_constant_needs_a_settled_move():
    time = np.linspace(0, 5e-9, 501)
    with pytest.raises(spice.SimulationError):
        blocks.time_constant(time, np.exp(-time / 4.8e-9))


def test_moving_average_removes_whole_periods():
    time = np.arange(0, 5e-9, 1e-12)
    wave = 0.4 + 0.05 * np.sin(2 * np.pi * time / 200e-12)
    averaged = blocks.moving_average(time, wave, 200e-12)
    inner = (time > 200e-12) & (time < 4.8e-9)
    assert np.max(np.abs(averaged[inner] - 0.4)) < 1e-6


def test_detector_overlap():
    time = np.linspace(0, 1e-9, 1001)
    up = np.where((time > 0.50e-9) & (time < 0.55e-9), 0.7, 0.0)
    down = np.where((time > 0.51e-9) & (time < 0.56e-9), 0.7, 0.0)
    assert blocks.overlap(time, up, down, 0.35, 0.45e-9) == pytest.approx(40e-12, abs=2e-12)


def test_buffer_delay_pairs_each_ring_edge_with_the_next_clock_edge():
    time = np.arange(0, 3e-9, 1e-12)
    ph1 = 0.18 * np.sin(2 * np.pi * time / 200e-12)
    clock = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * (time - 30e-12) / 200e-12))
    delay, spread, count = blocks.buffer_delay(time, ph1, np.zeros_like(time), clock, 0.35, 0.5e-9)
    assert delay == pytest.approx(30e-12, abs=1.5e-12)
    assert count >= 10


def test_edge_delay():
    time = np.linspace(0, 1e-9, 1001)
    clock = np.where((time % 200e-12) < 100e-12, 0.0, 0.7)
    feedback = np.where(time > 512e-12, 0.7, 0.0)
    assert blocks.edge_delay(time, clock, feedback, 0.35) == pytest.approx(12e-12, abs=1.5e-12)


def test_control_waves_step_about_mid_rail():
    positive, negative = blocks.control_waves([0.0, 6e-9], [0.0, 0.02])
    assert positive.split() == ["0.0000e+00", "{vdd/2+0.00000}", "6.0000e-09", "{vdd/2+0.00000}",
                                "6.0200e-09", "{vdd/2+0.01000}"]
    assert negative.split()[-1] == "{vdd/2-0.01000}"


def test_figures_print_one_line_a_figure():
    figures = blocks.Figures(reset_delay=5e-11, icp=np.full(16, 2e-5), mismatch=0.0, r=6.5e3, c1=2.31e-11, c2=9.6e-13,
                             preset_tau=4.9e-9, gain=0.0975, regulator_pole=3e8, v0=0.368, v0_tau=4.5e-9,
                             divider_delay=4e-11)
    lines = figures.lines()
    assert len(lines) == 16 + 11
    assert all(spice.VALUE.fullmatch(line) for line in lines)

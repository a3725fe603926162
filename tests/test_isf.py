import math

import numpy as np
import pytest

from mallard import isf, spice
from mallard.measure import MeasureError

PERIOD = 214e-12
MIDDLE = 0.32
SWING = 0.18


def sine(time, phase):
    return MIDDLE + SWING * np.sin(2 * math.pi * time / PERIOD + phase)


def stepped(time, steps):
    """Phase of a sine that jumps by each (time, radians) step."""
    phase = np.zeros_like(time)
    for when, jump in steps:
        phase += np.where(time >= when, jump, 0.0)
    return phase


def test_kick_shift_reads_a_delay_and_an_advance():
    time = np.arange(0, 10 * PERIOD, 1e-12)
    kick = 4.3 * PERIOD
    for jump in (0.05, -0.08):
        wave = sine(time, stepped(time, [(kick, jump)]))
        shift, spread = isf.kick_shift(time, wave, MIDDLE, kick, PERIOD, 1.6 * PERIOD, (1.4 * PERIOD, 3 * PERIOD))
        assert shift == pytest.approx(-jump * PERIOD / (2 * math.pi), rel=0.01)
        assert spread < 10e-15


def test_kick_phase_counts_from_the_rising_crossing():
    time = np.arange(0, 6 * PERIOD, 1e-12)
    wave = sine(time, 0.0)
    assert isf.kick_phase(time, wave, MIDDLE, 3.25 * PERIOD, PERIOD) == pytest.approx(0.5 * math.pi, abs=0.01)
    assert isf.kick_phase(time, wave, MIDDLE, 3.8 * PERIOD, PERIOD) == pytest.approx(1.6 * math.pi, abs=0.01)


def test_kick_without_crossings_after_it_fails():
    time = np.arange(0, 10 * PERIOD, 1e-12)
    kick = 4.3 * PERIOD
    wave = np.where(time < kick, sine(time, 0.0), MIDDLE + SWING)
    with pytest.raises(MeasureError):
        isf.kick_shift(time, wave, MIDDLE, kick, PERIOD, 1.6 * PERIOD, (1.4 * PERIOD, 3 * PERIOD))


def synthetic_run(h, charge=1e-15, offset=0.7):
    """Waveforms of a ring whose ph1 phase jumps by h(x) q at each kick, with the kicks and their phases."""
    start = isf.RESTART + isf.CLEAN * PERIOD
    kicks = isf.schedule(start, PERIOD)
    charges = charge * isf.signs()
    steps, phases, total = [], [], offset
    for kick, signed in zip(kicks, charges):
        x = (2 * math.pi * kick / PERIOD + total) % (2 * math.pi)
        jump = h(x) * signed
        steps.append((kick, jump))
        phases.append(x)
        total += jump
    time = np.arange(0, kicks[-1] + (isf.SPACING + isf.CLEAN + 1) * PERIOD, 1e-12)
    phase = offset + stepped(time, steps)
    data = {"time": time, "v(ph1)": sine(time, phase), "v(ph2)": sine(time, phase - 2 * math.pi / 3),
            "v(ph3)": sine(time, phase - 4 * math.pi / 3), "v(vpload)": np.full_like(time, 0.5),
            "v(vn)": np.full_like(time, 0.14)}
    return data, kicks, charges, np.array(phases)


def test_isf_is_read_back_from_alternating_kicks():
    def h(x):
        return 0.01e15 + 0.06e15 * math.cos(x)

    data, kicks, charges, phases = synthetic_run(h)
    found, early, late, spread, bias = isf.read_isf(data, "ph1", kicks, PERIOD, charges)
    assert early == pytest.approx(PERIOD, rel=1e-4)
    assert late == pytest.approx(PERIOD, rel=1e-4)
    assert found.phases == pytest.approx(np.sort(phases), abs=0.01)
    expected = np.array([h(x) for x in found.phases])
    assert np.max(np.abs(found.h - expected)) < 0.02 * 0.07e15
    assert found.rms == pytest.approx(math.sqrt(0.01 ** 2 + 0.06 ** 2 / 2) * 1e15, rel=0.02)
    # bias points step through ph1's own cycle from its rising crossing
    assert bias["ph1"] == pytest.approx(sine(np.arange(isf.POINTS) / isf.POINTS * PERIOD, 0.0), abs=2e-3)
    assert bias["ph3"] == pytest.approx(sine(np.arange(isf.POINTS) / isf.POINTS * PERIOD, -4 * math.pi / 3), abs=2e-3)


def test_isf_follows_the_sign_of_the_charge():
    data, kicks, charges, _ = synthetic_run(lambda x: 0.05e15)
    found, *_ = isf.read_isf(data, "ph1", kicks, PERIOD, charges)
    assert found.h == pytest.approx(np.full(isf.KICKS, 0.05e15), rel=0.02)
    found, *_ = isf.read_isf(data, "ph1", kicks, PERIOD, -charges)
    assert found.h == pytest.approx(np.full(isf.KICKS, -0.05e15), rel=0.02)


def test_isf_fails_on_a_garbled_waveform():
    data, kicks, charges, _ = synthetic_run(lambda x: 0.05e15)
    data["v(ph1)"][len(data["time"]) // 2] = np.nan
    with pytest.raises(MeasureError):
        isf.read_isf(data, "ph1", kicks, PERIOD, charges)


def flat_ring(h, white, flicker, frequency=4.7e9, points=16, kicks=24):
    """A ring whose three nodes share a constant or given ISF and constant current noise."""
    phases = 2 * math.pi * (np.arange(kicks) + 0.5) / kicks
    values = np.array([h(x) for x in phases]) if callable(h) else np.full(kicks, h)
    bias = 2 * math.pi * np.arange(points) / points
    return isf.RingNoise(frequency, {node: isf.Isf(phases, values) for node in isf.NODES},
                         {node: bias for node in isf.NODES}, {node: np.full(points, white) for node in isf.NODES},
                         {node: {device: np.full(points, psd) for device, psd in flicker.items()} for node in isf.NODES})


def test_white_noise_on_a_constant_isf_is_a_random_walk():
    h, white = 0.05e15, 6.7e-23
    offsets = np.array([1e6, 1e7, 1e8])
    noise = flat_ring(h, white, {"np": 0.0}).phase_noise(offsets)
    # one-sided S_phi = h^2 S_i / (2 pi f)^2 on each node, three nodes
    assert noise["thermal"] == pytest.approx(3 * h ** 2 * white / (2 * math.pi * offsets) ** 2, rel=1e-9)
    assert noise["flicker"] == pytest.approx(np.zeros(3), abs=1e-30)
    assert noise["thermal"].shape == offsets.shape


def test_flicker_of_independent_devices_adds_in_power():
    h, psd = 0.05e15, 2e-22
    offsets = np.array([1e5, 1e6])
    one = flat_ring(h, 1e-23, {"np": psd}).phase_noise(offsets)["flicker"]
    two = flat_ring(h, 1e-23, {"np": psd, "nn": psd}).phase_noise(offsets)["flicker"]
    expected = 3 * (h * math.sqrt(psd)) ** 2 * isf.FLICKER_HZ / offsets / (2 * math.pi * offsets) ** 2
    assert one == pytest.approx(expected, rel=1e-9)
    assert two == pytest.approx(2 * expected, rel=1e-9)


def test_flicker_cancels_on_an_isf_without_dc():
    noise = flat_ring(lambda x: 0.05e15 * math.sin(x), 1e-23, {"np": 2e-22}).phase_noise(np.array([1e6]))
    assert noise["flicker"][0] < 1e-6 * noise["thermal"][0]
    assert noise["thermal"][0] == pytest.approx(3 * 0.5 * 0.05e15 ** 2 * 1e-23 / (2 * math.pi * 1e6) ** 2, rel=0.02)


def test_flicker_that_follows_half_the_cycle_upconverts():
    # NMOS noise only while the node falls, where the ISF is negative, so sin and a half-cycle source give 1/pi
    ring = flat_ring(lambda x: 0.05e15 * math.sin(x), 1e-23, {"nn": 0.0}, points=64)
    bias = ring.bias_phases["ph1"]
    for node in isf.NODES:
        ring.flicker[node]["nn"] = np.where(np.sin(bias) < 0, 2e-22, 0.0)
    thermal, flicker = ring.coefficients()
    expected = 3 * (0.05e15 * math.sqrt(2e-22) / math.pi) ** 2 * isf.FLICKER_HZ
    assert flicker == pytest.approx(expected, rel=0.05)


def test_jitter_matches_the_integrated_phase_noise():
    ring = flat_ring(0.05e15, 6.7e-23, {"np": 2e-22})
    offsets = np.geomspace(isf.JITTER_LOW, isf.JITTER_HIGH, 20001)
    noise = ring.phase_noise(offsets)
    total = noise["thermal"] + noise["flicker"]
    variance = np.sum(0.5 * (total[1:] + total[:-1]) * np.diff(offsets))
    assert isf.rms_jitter(ring) == pytest.approx(math.sqrt(variance) / (2 * math.pi * ring.frequency), rel=1e-3)


def test_phase_noise_refuses_bad_offsets():
    ring = flat_ring(0.05e15, 6.7e-23, {"np": 2e-22})
    for offsets in ([], [0.0, 1e6], [np.nan]):
        with pytest.raises(ValueError):
            ring.phase_noise(np.array(offsets))


def noise_table(total_white=4e-12, flicker_at_1mhz=1e-12):
    frequency = np.array([1e5, 1e6, 1e7, 1e8, 1e9])
    flicker = flicker_at_1mhz * np.sqrt(1e6 / frequency)
    table = {"frequency": frequency}
    for name in isf.device_vectors():
        table[name] = np.zeros(5)
        table[f"{name}_1overf"] = np.zeros(5)
    table["onoise_n.xstage.np_1overf"] = flicker
    table["onoise_n.xstage.nn_1overf"] = 0.5 * flicker
    table["onoise_spectrum"] = np.sqrt(total_white ** 2 + 1.25 * flicker ** 2)
    return table


def test_noise_splits_into_white_and_each_device_flicker():
    white, flicker = isf.split_noise(noise_table())
    assert white == pytest.approx(16e-24, rel=1e-9)
    assert flicker["np"] == pytest.approx(1e-24, rel=1e-9)
    assert flicker["nn"] == pytest.approx(0.25e-24, rel=1e-9)
    assert set(flicker) == set(isf.STAGE_DEVICES + isf.NODE_DEVICES)


def test_noise_without_its_frequencies_or_white_part_fails():
    table = noise_table()
    table["frequency"] = table["frequency"] * 2
    with pytest.raises(spice.SimulationError):
        isf.split_noise(table)
    table = noise_table()
    table["onoise_spectrum"] = np.zeros(5)
    with pytest.raises(spice.SimulationError):
        isf.split_noise(table)


def test_noise_deck_runs_each_point_in_the_sparse_solver():
    deck = isf.noise_deck(5, [(0.3, 0.2, 0.5, 0.14), (0.1, 0.4, 0.5, 0.14)])
    assert ".options sparse" in deck
    assert deck.count("\nnoise v(sense) vin") == 2
    assert "setplot noise1\n" in deck and "setplot noise3\n" in deck
    assert "alter vhold dc=0.400000" in deck
    # band 5 opens the switches of bits 0 and 2
    assert "vs0 s0 0 {0*vdd}" in deck and "vs1 s1 0 {1*vdd}" in deck and "vt2 t2 0 {1*vdd}" in deck

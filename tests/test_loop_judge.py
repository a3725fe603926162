import argparse
import math

import numpy as np
import pytest

from mallard import loop, measure, spice
from mallard.decks import Stimulus
from mallard.loop import PERIOD, Run, Setup
from mallard.vco import Lock

VDD = 0.7
STEP = 1e-12


def edges_wave(time, edges, width):
    """A 0/vdd square wave high for width after each edge, with 10 ps ramps."""
    value = np.zeros_like(time)
    for edge in edges:
        value = np.maximum(value, np.clip((time - edge) / 10e-12, 0, 1) * np.clip((edge + width - time) / 10e-12, 0, 1))
    return VDD * value


def make_run(name, cycles, phase, ratio=15, vd_slope=0.0, ripple=0.0, clock=True):
    """A run whose fb lags the reference by phase(k) at reference edge k."""
    time = np.arange(0, (cycles + 0.5) * PERIOD, STEP)
    ref = np.arange(cycles) * PERIOD + 0.2e-9
    fb = ref + np.array([phase(k) for k in range(cycles)])
    vd = 0.06 + vd_slope * time
    swing = 0.47 + ripple * np.sin(2 * math.pi * time / PERIOD)
    clk = None
    if clock:
        # clkp edges come a divider delay ahead of the fb edge they make
        bounds = np.append(fb, fb[-1] + PERIOD) - 12e-12
        clock_edges = np.concatenate([start + np.arange(ratio) * (stop - start) / ratio for start, stop in zip(bounds[:-1], bounds[1:])])
        clk = edges_wave(time, clock_edges, 0.4 * PERIOD / ratio)
    return Run(name, time, edges_wave(time, ref, PERIOD / 2), edges_wave(time, fb, PERIOD / 2),
               0.35 + vd / 2, 0.35 - vd / 2, 0.35 + swing / 2, 0.35 - swing / 2, np.full_like(time, 1e-3), clk)


@pytest.fixture
def setup(tmp_path):
    return Setup(None, None, tmp_path, VDD, "tt")


def lock():
    controls = np.array([-0.2, -0.1, 0.0, 0.1, 0.2])
    return Lock(3, 0.06, 0.35, 0.46 + 0.13 * controls, 4.6875e9 + 2e9 * controls, controls, 6e-4, 3e-3)


def test_settling_run_settled_with_its_static_error(setup):
    run = make_run("settle", 40, lambda k: 3e-12 + 50e-12 * math.exp(-k / 2), clock=False)
    settled, spe, spur, errors = loop.judge_settling(setup, run, lock())
    assert settled
    assert spe == pytest.approx(3e-12, abs=0.2e-12)
    assert errors[0] == pytest.approx(53e-12, abs=0.5e-12)


def test_settling_run_still_moving_is_not_settled(setup):
    run = make_run("settle", 40, lambda k: 50e-12 * math.exp(-k / 40), clock=False)
    settled, _, _, _ = loop.judge_settling(setup, run, lock())
    assert not settled


def test_spur_follows_ripple(setup):
    quiet = make_run("settle", 40, lambda k: 1e-12, ripple=1e-5, clock=False)
    loud = make_run("settle", 40, lambda k: 1e-12, ripple=2e-5, clock=False)
    _, _, spur_quiet, _ = loop.judge_settling(setup, quiet, lock())
    _, _, spur_loud, _ = loop.judge_settling(setup, loud, lock())
    gain = lock().ring_gain
    assert spur_quiet == pytest.approx(measure.spur_dbc(1e-5, gain, 1 / PERIOD), abs=0.1)
    assert spur_loud - spur_quiet == pytest.approx(6.02, abs=0.1)


def test_too_short_a_settling_run_fails(setup):
    run = make_run("settle", 12, lambda k: 1e-12, clock=False)
    with pytest.raises(measure.MeasureError):
        loop.judge_settling(setup, run, lock())


def test_count_and_sign_of_correction(setup):
    drift = 1.5e-12
    lagging = make_run("lag", 11, lambda k: 50e-12 + (drift - 2e-12) * k, vd_slope=+2e3)
    leading = make_run("lead", 11, lambda k: -50e-12 + (drift + 2e-12) * k, vd_slope=-1e3)
    assert loop.judge_transistors(setup, lagging, leading, 15) == (True, True)


def test_swapped_runs_give_the_wrong_sign(setup):
    lagging = make_run("lag", 11, lambda k: 50e-12 - 2e-12 * k, vd_slope=+2e3)
    leading = make_run("lead", 11, lambda k: -50e-12 + 2e-12 * k, vd_slope=-1e3)
    assert loop.judge_transistors(setup, leading, lagging, 15) == (True, False)


def test_wrong_divide_count_fails(setup):
    lagging = make_run("lag", 11, lambda k: 50e-12, ratio=14)
    leading = make_run("lead", 11, lambda k: -50e-12, ratio=14)
    count_ok, _ = loop.judge_transistors(setup, lagging, leading, 15)
    assert not count_ok


# stepping and its fallback

def fake_transient(outcomes, calls):
    def transient(setup, name, blocks, stepping, stimulus, initial, stop, capture=False):
        calls.append(stepping)
        outcome = outcomes.pop(0)
        if isinstance(outcome, Exception):
            raise outcome
        time = np.linspace(0, stop, 11)
        columns = ["v(ref)", "v(fb)", "v(xpll.vcp)", "v(xpll.vcn)", "v(xpll.vp)", "v(xpll.vn)", "i(vsupply)"]
        return spice.Log(""), {"time": time, **{column: np.zeros_like(time) for column in columns}}
    return transient


def test_an_aborted_run_is_made_again_at_the_fallback(setup, monkeypatch):
    calls = []
    monkeypatch.setattr(loop, "transient", fake_transient(
        [spice.SimulationError("settle15: ngspice failed (doAnalyses: TRAN:  Timestep too small; time = 8e-09)"), None], calls))
    blocks = loop.Blocks(stepping=loop.EDGES)
    loop.simulate(setup, "settle15", blocks, Stimulus(band=4), {}, 1e-9)
    assert calls == [loop.EDGES, loop.EDGES.fallback]
    assert any("made again" in note for note in setup.notes)


@pytest.mark.parametrize("error", [
    spice.SimulationError("settle15: ngspice failed (Error: no such vector v(fb))"),
    spice.StartError("settle15: no initial solution with any node set: Timestep too small; initial timepoint"),
])
def test_other_failures_are_not_made_again(setup, monkeypatch, error):
    calls = []
    monkeypatch.setattr(loop, "transient", fake_transient([error, None], calls))
    with pytest.raises(type(error)):
        loop.simulate(setup, "settle15", loop.Blocks(stepping=loop.EDGES), Stimulus(band=4), {}, 1e-9)
    assert calls == [loop.EDGES]


def test_a_fixed_step_has_no_fallback(setup, monkeypatch):
    calls = []
    monkeypatch.setattr(loop, "transient", fake_transient([spice.SimulationError("Timestep too small"), None], calls))
    with pytest.raises(spice.SimulationError):
        loop.simulate(setup, "settle15_ring", loop.Blocks(stepping=loop.RING_RATE), Stimulus(band=4), {}, 1e-9)
    assert calls == [loop.RING_RATE]


def test_pacing_heralds_each_reference_edge():
    lines = loop.pacing(Stimulus(band=4, reference_delay=2.0e-9))
    herald = next(line for line in lines if line.startswith("vrefherald"))
    delay, rise, fall, width, period = (float(word.rstrip(")").replace("p", "e-12")) for word in herald.split()[5:10])
    assert delay == pytest.approx(2.0e-9 - loop.HERALD)
    assert period == pytest.approx(PERIOD)
    assert delay + rise + width + fall == pytest.approx(2.0e-9 - loop.HERALD + PERIOD / 2 + 25e-12)
    start = next(line for line in lines if line.startswith("vpace"))
    times = start.split("pwl(")[1].rstrip(")").split()[::2]
    assert len(times) == 101 and times[-1] == "500p"


@pytest.mark.parametrize("text, expected", [("16,14", (14, 16)), ("15", (15,)), ("14,15,16,15", (14, 15, 16))])
def test_ratio_lists(text, expected):
    assert loop.ratios(text) == expected


@pytest.mark.parametrize("text", ["", "13", "14,17", "fifteen"])
def test_bad_ratio_lists_fail(text):
    with pytest.raises((ValueError, argparse.ArgumentTypeError)):
        loop.ratios(text)


def test_edge_stepping_sets_its_tolerance_and_its_fallback_keeps_ngspice_own():
    from mallard import loop
    assert loop.EDGES.controls == ("set xtrtol=7",)
    assert loop.EDGES.fallback.controls == ()
    assert "trtol 7" in loop.EDGES.describe() and "trtol 1" in loop.EDGES.fallback.describe()
    assert loop.TRANSISTORS.describe() == "a fixed 2ps step with KLU"
    assert loop.TRANSISTORS.fallback.describe() == "a fixed 2ps step"


def test_step_error_is_the_largest_difference_as_a_share_of_the_step():
    measured = 50e-12 * np.exp(-np.arange(60) / 10.0)
    modelled = measured.copy()
    assert loop.step_error_pct(measured, modelled, 50e-12) == 0.0
    modelled[7] += 5e-12
    modelled[30] -= 2e-12
    assert loop.step_error_pct(measured, modelled, 50e-12) == pytest.approx(10.0)
    assert loop.step_error_pct(measured, modelled, -50e-12) == pytest.approx(10.0)


def test_step_error_needs_the_settled_window():
    with pytest.raises(measure.MeasureError):
        loop.step_error_pct(np.zeros(20), np.zeros(20), 50e-12)


class Figures:
    reset_delay = 33e-12
    icp = 20e-6 * 1.05965 ** (np.arange(16) - 8)
    mismatch = 0.0
    r, c1, c2 = 6.5e3, 23.1e-12, 0.96e-12
    preset_tau = 8e-9
    regulator_pole = 300e6
    v0_tau = 20e-9
    divider_delay = 40e-12


def test_model_locks_where_the_settling_run_does():
    controls = np.array([-0.2, -0.1, 0.0, 0.1, 0.2])
    found = Lock(3, 0.06, 0.35, 0.46 + 0.13 * controls, 4.6875e9 + 2e9 * (controls - 0.06), controls, 6e-4, 3e-3)
    found.swing_offset = 1.2e-3
    params = loop.model_parameters(found, Figures, 15, 8)
    assert params.lock_vd == pytest.approx(found.vd, abs=1e-4)
    assert params.lock_swing == pytest.approx(found.swing - found.swing_offset, abs=1e-6)
    assert params.gain == pytest.approx(0.13)


def test_model_step_response_agrees_with_itself_and_not_with_a_slower_loop():
    params = loop.model_parameters(lock(), Figures, 15, 8)
    response = loop.model.step_response(params, loop.PHASE_STEP, 80).error
    assert loop.step_error_pct(response, response, loop.PHASE_STEP) == 0.0
    weaker = loop.model_parameters(lock(), Figures, 15, 0)
    slower = loop.model.step_response(weaker, loop.PHASE_STEP, 80).error
    assert loop.step_error_pct(response, slower, loop.PHASE_STEP) > 5


def test_start_offset_is_the_start_less_the_settled_control():
    run = make_run("settle", 40, lambda k: 1e-12, vd_slope=0.0, clock=False)
    run.vcp = run.vcp + np.where(run.time < 5 * PERIOD, 1e-3, 0.0) / 2
    run.vcn = run.vcn - np.where(run.time < 5 * PERIOD, 1e-3, 0.0) / 2
    assert loop.start_offset(run, Setup(None, None, None, VDD, "tt")) == pytest.approx(1e-3)


def test_a_start_off_lock_moves_the_response_as_a_frequency_step_would():
    params = loop.model_parameters(lock(), Figures, 15, 8)
    locked = loop.model.step_response(params, loop.PHASE_STEP, 300).error
    below = loop.model.step_response(params, loop.PHASE_STEP, 300, offset=-2e-3).error
    # a control below lock runs the ring slow, so fb falls further behind at first
    assert below[5] > locked[5]
    assert abs(below[-1] - locked[-1]) < 0.5e-12


# supply power

def test_power_is_the_mean_supply_over_the_last_eight_cycles(setup):
    run = make_run("cycles_lag", 12, lambda k: 0.0, clock=False)
    start = run.time[-1] - 8 * PERIOD
    # 3 mA before the window, and 1.2 mA with ripple of whole periods inside it
    run.supply = np.where(run.time < start, 3e-3, 1.2e-3 + 0.4e-3 * np.sin(2 * math.pi * (run.time - start) / PERIOD))
    assert loop.power_mw(setup, run) == pytest.approx(1.2e-3 * VDD * 1e3, rel=1e-4)


def test_power_of_a_supply_that_is_not_finite_fails(setup):
    run = make_run("cycles_lag", 12, lambda k: 0.0, clock=False)
    run.supply[-100] = np.nan
    with pytest.raises(spice.SimulationError):
        loop.power_mw(setup, run)

import argparse

import numpy as np
import pytest

from mallard import loop, spice
from mallard.loop import PERIOD, RESET_RELEASE, Run, Setup
from mallard.vco import Lock

VDD = 0.7
STEP = 1e-12
FEEDBACK_EDGE = RESET_RELEASE + 0.285e-9
DRIVER_DELAY = 23e-12


def wave(time, edges, width):
    """0 to vdd, high for width after each edge, with 10 ps ramps centred on the edge."""
    value = np.zeros_like(time)
    for edge in edges:
        value = np.maximum(value, np.clip((time - edge) / 10e-12 + 0.5, 0, 1) * np.clip((edge + width - time) / 10e-12 + 0.5, 0, 1))
    return VDD * value


def make_run(name, stop, fb_edges, ref_edges):
    time = np.arange(0, stop, STEP)
    flat = np.full_like(time, 0.35)
    return Run(name, time, wave(time, ref_edges, PERIOD / 2), wave(time, fb_edges, PERIOD / 2),
               flat, flat, flat, flat, np.full_like(time, 1e-3), wave(time, [], 0))


@pytest.fixture
def setup(tmp_path):
    return Setup(None, None, tmp_path, VDD, "tt")


def test_feedback_edge_and_driver_delay_from_one_run(setup):
    source = RESET_RELEASE + PERIOD / 2
    run = make_run("cycles_feedback", source + 0.1e-9, [0.27e-9, FEEDBACK_EDGE], [source + DRIVER_DELAY])
    edge, late = loop.feedback_and_drivers(setup, run, RESET_RELEASE, source)
    assert edge == pytest.approx(FEEDBACK_EDGE, abs=0.1e-12)
    assert late == pytest.approx(DRIVER_DELAY, abs=0.1e-12)


def test_an_fb_edge_only_after_the_reference_fails(setup):
    source = RESET_RELEASE + PERIOD / 2
    run = make_run("cycles_feedback", source + 0.1e-9, [source + 40e-12], [source + DRIVER_DELAY])
    with pytest.raises(spice.SimulationError):
        loop.feedback_and_drivers(setup, run, RESET_RELEASE, source)


def test_a_reference_that_never_arrives_fails(setup):
    source = RESET_RELEASE + PERIOD / 2
    run = make_run("cycles_feedback", source + 0.1e-9, [FEEDBACK_EDGE], [])
    with pytest.raises(spice.SimulationError):
        loop.feedback_and_drivers(setup, run, RESET_RELEASE, source)


def test_each_phase_step_moves_only_the_source_edge(setup, monkeypatch):
    made = []

    def simulate(setup, name, blocks, stimulus, initial, stop):
        made.append((name, stimulus.reference_delay, stop, blocks.stepping))
        source = stimulus.reference_delay
        return make_run(name, min(stop, 8e-9), [FEEDBACK_EDGE], [source + DRIVER_DELAY])

    monkeypatch.setattr(loop, "simulate", simulate)
    monkeypatch.setattr(loop, "transistor_state", lambda setup, lock, stimulus: {})
    controls = np.array([-0.1, 0.0, 0.1])
    lock = Lock(4, -0.038, 0.35, 0.46 + 0.13 * controls, 4.6875e9 + 2e9 * controls, controls, 6e-4, 3e-3)
    args = argparse.Namespace(ratio=15)
    loop.transistor_runs(setup, args, lock, 10, (loop.PHASE_STEP, -loop.PHASE_STEP))

    names = [name for name, _, _, _ in made]
    assert sorted(names) == ["cycles_feedback", "cycles_lag", "cycles_lead"]
    assert names[0] == "cycles_feedback"
    delays = {name: delay for name, delay, _, _ in made}
    assert delays["cycles_feedback"] > FEEDBACK_EDGE
    # the reference reaches the detector 50 ps ahead of fb when fb lags, 50 ps after it when fb leads
    assert delays["cycles_lag"] + DRIVER_DELAY == pytest.approx(FEEDBACK_EDGE - 50e-12, abs=0.1e-12)
    assert delays["cycles_lead"] + DRIVER_DELAY == pytest.approx(FEEDBACK_EDGE + 50e-12, abs=0.1e-12)
    stops = {name: stop for name, _, stop, _ in made}
    assert stops["cycles_lag"] == pytest.approx(delays["cycles_lag"] + 10 * PERIOD + 0.2e-9)
    assert all(stepping is loop.TRANSISTORS for _, _, _, stepping in made)


def test_an_aborted_transistor_run_is_made_again_without_klu(setup, monkeypatch):
    calls = []

    def transient(setup, name, blocks, stepping, stimulus, initial, stop, capture=False):
        calls.append(stepping)
        if len(calls) == 1:
            raise spice.SimulationError(f"{name}: ngspice failed (doAnalyses: TRAN:  Timestep too small; time = 7.3e-09)")
        time = np.linspace(0, stop, 11)
        columns = ["v(ref)", "v(fb)", "v(xpll.vcp)", "v(xpll.vcn)", "v(xpll.vp)", "v(xpll.vn)", "i(vsupply)", "v(clkp)"]
        return spice.Log(""), {"time": time, **{column: np.zeros_like(time) for column in columns}}

    monkeypatch.setattr(loop, "transient", transient)
    loop.simulate(setup, "cycles_lag", loop.Blocks(stepping=loop.TRANSISTORS, clock=True), loop.Stimulus(band=4), {}, 1e-9)
    assert calls == [loop.TRANSISTORS, loop.TRANSISTORS.fallback]
    assert "klu" in loop.TRANSISTORS.options[0].split()
    assert loop.TRANSISTORS.fallback.options == (".option abstol=1e-10",)
    assert calls[1].step == calls[1].ceiling == "2p"
    assert calls[1].fallback is None

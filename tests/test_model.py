import dataclasses
import math

import numpy as np
import pytest

from mallard import model, vco

F_REF = 312.5e6
RATIO = 15
SWINGS = np.array([0.40, 0.425, 0.45, 0.475, 0.50])


def ring_table(curvature=0.0):
    """A band about 4.6875 GHz whose relative gain is 3 per volt at a 0.45 V swing."""
    offset = SWINGS - 0.45
    return SWINGS, RATIO * F_REF * (1 + 3 * offset + curvature * offset ** 2)


def second_order(**changes):
    """A loop near 1 MHz with C2 and the regulator pole left out, far below the reference."""
    swings, frequencies = ring_table()
    figures = dict(f_ref=F_REF, ratio=RATIO, reset_delay=30e-12, icp=np.full(16, 30e-6), icp_code=8, mismatch=0.0,
                   r=1.2e3, c1=180e-12, c2=0.0, preset_tau=8e-9, gain=0.13, regulator_pole=math.inf, v0=0.45,
                   v0_tau=0.0, swings=swings, frequencies=frequencies, divider_delay=40e-12)
    figures.update(changes)
    return model.LoopParameters(**figures)


def third_order(**changes):
    """A loop with the filter of mr_lf at tt, the regulator pole and a curved ring."""
    swings, frequencies = ring_table(curvature=2.0)
    figures = dict(f_ref=F_REF, ratio=RATIO, reset_delay=35e-12, icp=12e-6 * 1.06 ** np.arange(16), icp_code=8,
                   mismatch=0.0, r=6.5e3, c1=23.1e-12, c2=0.96e-12, preset_tau=8e-9, gain=0.13, regulator_pole=300e6,
                   v0=0.45, v0_tau=20e-9, swings=swings, frequencies=frequencies, divider_delay=40e-12)
    figures.update(changes)
    return model.LoopParameters(**figures)


def textbook(params):
    """Natural frequency (rad/s) and damping of the second-order loop.

    Seen from vd, the two series arms make one arm of 2R and C1/2, which the pump's current
    crosses from vcp to vcn."""
    resistance, capacitance = 2 * params.r, 0.5 * params.c1
    natural = math.sqrt(params.pump * params.kvco / (params.ratio * capacitance))
    damping = 0.5 * resistance * capacitance * natural
    return natural, damping


def textbook_bandwidth(natural, damping):
    spread = 1 + 2 * damping ** 2
    return natural * math.sqrt(spread + math.sqrt(spread ** 2 + 1)) / (2 * math.pi)


def textbook_step(natural, damping, step, time):
    """Phase error after a reference step, the inverse transform of step s / (s^2 + 2 zeta wn s + wn^2)."""
    decay = damping * natural
    ringing = natural * math.sqrt(1 - damping ** 2)
    return step * np.exp(-decay * time) * (np.cos(ringing * time) - decay / ringing * np.sin(ringing * time))


# linear loop

def slow_second_order(**changes):
    """The second-order loop a quarter as fast at the same damping, so that its delays hardly move the bandwidth."""
    return second_order(r=300.0, c1=2.88e-9, **changes)


def test_second_order_matches_the_textbook():
    params = slow_second_order()
    natural, damping = textbook(params)
    assert 0.6 < damping < 0.8

    crossing = natural * math.sqrt(2 * damping ** 2 + math.sqrt(4 * damping ** 4 + 1))
    margin = math.degrees(math.atan(2 * damping * crossing / natural))
    assert model.crossover(params) == pytest.approx(crossing / (2 * math.pi), rel=1e-3)
    assert model.bandwidth(params) == pytest.approx(textbook_bandwidth(natural, damping), rel=0.005)

    # The half-cycle sampling delay and the divider's own delay take their phase from the margin.
    delay = math.degrees(crossing * (0.5 / F_REF + params.divider_delay))
    assert 0.1 < delay < 0.5
    assert model.phase_margin(params) == pytest.approx(margin - delay, abs=0.01)


def test_third_order_margin_follows_the_netlist_filter():
    params = third_order()
    crossing = 2 * math.pi * model.crossover(params)

    # zero of R C1, third pole of R and C1 in series with C2, each per side
    zero = params.r * params.c1
    pole = params.r * params.c1 * params.c2 / (params.c1 + params.c2)
    margin = (math.atan(crossing * zero) - math.atan(crossing * pole)
              - math.atan(crossing / (2 * math.pi * params.regulator_pole))
              - crossing * (0.5 / F_REF + params.divider_delay))
    assert model.phase_margin(params) == pytest.approx(math.degrees(margin), abs=1e-6)
    assert abs(model.open_loop(params, 1j * crossing)) == pytest.approx(1.0, rel=1e-9)


def test_double_pump_current_moves_the_bandwidth_as_the_textbook():
    params = slow_second_order()
    doubled = dataclasses.replace(params, icp=2 * params.icp)
    natural, damping = textbook(params)
    expected = textbook_bandwidth(natural * math.sqrt(2), damping * math.sqrt(2)) / textbook_bandwidth(natural, damping)
    ratio = model.bandwidth(doubled) / model.bandwidth(params)
    assert 1.5 < expected < 1.9
    assert ratio == pytest.approx(expected, rel=0.005)


def test_lock_point_from_a_vco_fit():
    lock = vco.nominal(RATIO * F_REF)
    params = model.LoopParameters.from_lock(
        lock, f_ref=F_REF, ratio=RATIO, reset_delay=30e-12, icp=np.full(16, 20e-6), icp_code=0, mismatch=0.0,
        r=6.5e3, c1=23.1e-12, c2=0.96e-12, preset_tau=8e-9, gain=0.13, regulator_pole=300e6, v0=0.45, v0_tau=0.0)
    assert params.lock_vd == pytest.approx(lock.vd, abs=1e-9)
    assert params.kvco == pytest.approx(lock.kvco, rel=1e-6)
    assert params.divider_delay == lock.divider_delay


# edge-by-edge model

@pytest.mark.parametrize("changes", [{}, {"c2": 0.1e-12, "regulator_pole": 50e9}], ids=["ideal", "tiny pole"])
def test_phase_step_matches_the_second_order_response(changes):
    params = second_order(**changes)
    step = 20e-12
    trace = model.step_response(params, step, 400)
    natural, damping = textbook(second_order())
    elapsed = trace.ref - trace.ref[0]
    expected = textbook_step(natural, damping, step, elapsed)
    assert np.max(np.abs(trace.error - expected)) < 0.03 * step

    # undershoot, against the response on a fine grid
    fine = np.linspace(0, elapsed[-1], 100001)
    smooth = textbook_step(natural, damping, step, fine)
    assert trace.error.min() == pytest.approx(smooth.min(), abs=0.01 * step)
    assert smooth.min() < -0.15 * step
    assert elapsed[np.argmin(trace.error)] == pytest.approx(fine[np.argmin(smooth)], rel=0.03)


@pytest.mark.parametrize("sign", [1, -1])
def test_late_feedback_raises_the_control(sign):
    params = third_order()
    trace = model.step_response(params, sign * 30e-12, 4)
    assert trace.error[0] == pytest.approx(sign * 30e-12, abs=1e-15)
    assert sign * (trace.vd[1] - trace.vd[0]) > 0
    assert sign * (trace.frequency[1] - trace.frequency[0]) > 0
    assert sign * (trace.error[2] - trace.error[0]) < 0


def test_lock_holds_without_mismatch():
    params = third_order()
    trace = model.step_response(params, 0.0, 200)
    assert np.max(np.abs(trace.error)) < 1e-15
    assert np.ptp(trace.vd) < 1e-9
    assert trace.frequency == pytest.approx(RATIO * F_REF, rel=1e-9)


@pytest.mark.parametrize("mismatch", [0.05, -0.08])
def test_mismatch_gives_the_charge_balance_error(mismatch):
    params = third_order(mismatch=mismatch)
    trace = model.simulate(params, model.reference_edges(params, 300), params.lock_vd, 0.0)

    # A stronger up current must be cancelled by the dn pulse lasting longer, so fb leads.
    up, down = params.pump * (1 + 0.5 * mismatch), params.pump * (1 - 0.5 * mismatch)
    expected = -params.reset_delay * (up - down) / (down if up > down else up)
    assert np.sign(expected) == -np.sign(mismatch)
    assert abs(expected) > 1e-12
    assert np.mean(trace.error[-30:]) == pytest.approx(expected, rel=0.01)
    assert model.static_phase_error(params) == pytest.approx(expected, rel=1e-12)


def test_frequency_step_relocks_without_phase_error():
    params = third_order()
    trace = model.frequency_step(params, 1e-3, 300)
    assert trace.error[-1] == pytest.approx(0.0, abs=0.1e-12)
    assert np.max(trace.error) > 10e-12
    assert trace.frequency[-1] == pytest.approx(RATIO * F_REF * 1.001, rel=1e-6)


def test_settling_from_a_preset():
    params = third_order()
    assert model.settle(params, params.lock_vd, 0.0) == pytest.approx(params.period)

    # 1% slow with fb 50 ps late, as the logic leaves the loop at release
    slow = params.lock_vd - 0.01 * RATIO * F_REF / params.kvco
    settled = model.settle(params, slow, 50e-12)
    assert 0.1e-6 < settled < 1e-6

    # A preset held for many time constants leaves nothing of where it started.
    assert model.settle(params, slow, 50e-12, preset_from=0.2, preset_time=40 * params.preset_tau) == settled
    assert model.settle(params, slow, 50e-12, cycles=60) == math.inf

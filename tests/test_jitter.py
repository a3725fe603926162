import math

import numpy as np
import pytest

from mallard import jitter
from tests.test_model import second_order, third_order

# Far above a loop near 1 MHz, where the loop neither tracks nor corrects
HIGH = (2e9, 4e9)


def open_loop_params(**changes):
    return second_order(icp=np.full(16, 1e-12), **changes)


def single(params, kind, psd, band):
    shares, total = jitter.budget(params, {"source": (kind, psd)}, band=band, points=4000)
    return shares[0].jitter_ps, total


def random_walk_ps(level, band, f_out):
    # sqrt of the integral of level / f^2, as seconds of timing
    return math.sqrt(level * (1 / band[0] - 1 / band[1])) / (2 * math.pi * f_out) * 1e12


def test_ring_random_walk():
    params = open_loop_params()
    f_out = params.ratio * params.f_ref
    found, total = single(params, "ring", lambda f: 1e-2 / f ** 2, HIGH)
    assert found == pytest.approx(random_walk_ps(1e-2, HIGH, f_out), rel=1e-3)
    assert total == pytest.approx(found)


def test_swing_and_vd_take_the_ring_gain():
    params = open_loop_params()
    f_out = params.ratio * params.f_ref
    slope = params.ring_slope(params.lock_swing)
    swing, _ = single(params, "swing", lambda f: np.full_like(f, 1e-16), HIGH)
    control, _ = single(params, "vd", lambda f: np.full_like(f, 1e-16), HIGH)
    assert swing == pytest.approx(random_walk_ps(slope ** 2 * 1e-16, HIGH, f_out), rel=1e-3)
    assert control == pytest.approx(params.gain * swing, rel=1e-3)


def test_regulator_pole_lowers_vd_noise():
    slow = open_loop_params(regulator_pole=HIGH[0] / 10)
    fast = open_loop_params()
    white = lambda f: np.full_like(f, 1e-16)
    assert single(slow, "vd", white, HIGH)[0] < 0.2 * single(fast, "vd", white, HIGH)[0]


def test_output_timing_noise_is_white():
    params = open_loop_params()
    level = 2 * (10e-15) ** 2 / (params.ratio * params.f_ref)
    found, _ = single(params, "timing_out", lambda f: np.full_like(f, level), HIGH)
    assert found == pytest.approx(math.sqrt(level * (HIGH[1] - HIGH[0])) * 1e12, rel=1e-3)


def test_input_timing_noise_is_tracked_inside_the_band():
    level = 1e-30
    params = second_order()
    low = (1e3, 1e4)
    found, _ = single(params, "timing_in", lambda f: np.full_like(f, level), low)
    assert found == pytest.approx(math.sqrt(level * (low[1] - low[0])) * 1e12, rel=1e-2)
    assert single(open_loop_params(), "timing_in", lambda f: np.full_like(f, level), HIGH)[0] < 1e-6


def test_loop_corrects_ring_noise_inside_the_band():
    params = third_order()
    walk = lambda f: 1e-2 / f ** 2
    inside, _ = single(params, "ring", walk, (1e4, 1e5))
    f_out = params.ratio * params.f_ref
    assert inside < 0.05 * random_walk_ps(1e-2, (1e4, 1e5), f_out)


def test_total_is_the_sum_in_quadrature():
    params = third_order()
    sources = {"one": ("ring", lambda f: 1e-2 / f ** 2), "two": ("timing_out", lambda f: np.full_like(f, 1e-33))}
    shares, total = jitter.budget(params, sources)
    assert total == pytest.approx(math.hypot(shares[0].jitter_ps, shares[1].jitter_ps))
    assert shares[0].jitter_ps != pytest.approx(shares[1].jitter_ps, rel=0.1)


def test_bad_sources_fail():
    params = third_order()
    with pytest.raises(ValueError):
        jitter.budget(params, {})
    with pytest.raises(ValueError):
        jitter.budget(params, {"x": ("phase", lambda f: np.ones_like(f))})
    with pytest.raises(ValueError):
        jitter.budget(params, {"x": ("ring", lambda f: np.full_like(f, np.nan))})
    with pytest.raises(ValueError):
        jitter.budget(params, {"x": ("ring", lambda f: -np.ones_like(f))})
    with pytest.raises(ValueError):
        jitter.budget(params, {"x": ("ring", lambda f: np.ones(3))})


def write_run(root, totals):
    for corner, total in totals.items():
        folder = root / "spec" / "model" / corner
        folder.mkdir(parents=True)
        shares = {"ring, thermal": 0.6 * total, "output buffer": 0.8 * total}
        entry = {"f_out_hz": 4.6875e9, "total_ps": total, "shares": shares,
                 "kinds": {"ring, thermal": "ring", "output buffer": "timing_out"}, "details": {},
                 "frequencies": [1e6, 1e7], "phase": {name: [1e-10, 1e-12] for name in shares}}
        (folder / "jitter.json").write_text(jitter.json.dumps({"ratios": {"15": entry}}))


@pytest.mark.parametrize("totals", [{"tt": 1.0, "ss_cold": 3.0, "ff_hot": 2.0}, {"tt": 3.0, "ss_cold": 1.0, "ff_hot": 2.0}])
def test_budget_names_the_worst_corner(tmp_path, totals):
    write_run(tmp_path, totals)
    corners = jitter.load_corners(tmp_path)
    worst = max(totals, key=totals.get)
    assert jitter.worst_case(corners) == (worst, "15")
    text = jitter.budget_text(corners, "run-x")
    assert f"The worst case is {worst} at ratio 15" in text
    assert "| sum in quadrature | | 3.000 |" in text
    assert "run-x" in text


def test_budget_needs_every_corner(tmp_path):
    write_run(tmp_path, {"tt": 1.0, "ss_cold": 2.0})
    with pytest.raises(ValueError):
        jitter.load_corners(tmp_path)


OFFSET_RATIOS = {
    "14": {"f_out_hz": 4.375e9, "total_ps": 6.0, "shares": {"ring, thermal": 2.0, "regulator and V0": 5.5}},
    "15": {"f_out_hz": 4.6875e9, "total_ps": 5.0, "shares": {"ring, thermal": 2.0, "regulator and V0": 4.5}},
    "16": {"f_out_hz": 5.0e9, "total_ps": 4.0, "shares": {"ring, thermal": 3.5, "regulator and V0": 1.5}}}


@pytest.mark.parametrize("order", [["14", "15", "16"], ["16", "14", "15"], ["15", "16", "14"]])
def test_the_offset_section_names_the_worst_ratio_and_its_sources(order):
    data = {"corner": "ss_cold", "ratios": {key: OFFSET_RATIOS[key] for key in order}}
    text = jitter.offset_text(data, "run-x", "VP 30 mV low")
    assert "worst at ratio 14 (4.3750 GHz), with 6.000 ps" in text.replace("\n", " ")
    sources = text[text.index("| Source at the worst ratio"):]
    assert sources.index("| regulator and V0 | 5.500 |") < sources.index("| ring, thermal | 2.000 |")
    assert "| 15 | 4.6875 | 5.000 |" in text

import re

import pytest

from mallard.sweep import LEAD, MEASURE, pwl, sweep_deck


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

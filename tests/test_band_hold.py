import re

import pytest

from mallard import band_hold
from mallard.band_hold import choose, count, margin, tap_control
from mallard.decks import RATIOS, REFERENCE_HZ


def test_margin_inside_is_the_nearer_end():
    assert margin(4.0e9, 4.6e9, 4.45e9) == pytest.approx(0.25)
    assert margin(4.0e9, 4.6e9, 4.15e9) == pytest.approx(0.25)


def test_margin_outside_is_negative_on_either_side():
    assert margin(4.0e9, 4.6e9, 4.9e9) == pytest.approx(-0.5)
    assert margin(4.0e9, 4.6e9, 3.7e9) == pytest.approx(-0.5)


def test_margin_of_a_falling_band_fails():
    with pytest.raises(ValueError):
        margin(4.6e9, 4.0e9, 4.3e9)


def test_taps_three_and_four_sit_one_step_either_side_of_zero():
    assert tap_control(3, 0.7) == pytest.approx(-0.0286, abs=1e-4)
    assert tap_control(4, 0.7) == pytest.approx(0.0286, abs=1e-4)
    assert tap_control(0, 0.7) == pytest.approx(-0.2, abs=1e-3)


def test_count_is_sixteen_n_at_the_target():
    assert count(15 * 312.5e6) == 240
    assert count(14 * 312.5e6) == 224
    assert count(2 * 15 * 312.5e6) == 480


def test_count_of_no_frequency_fails():
    with pytest.raises(ValueError):
        count(0.0)
    with pytest.raises(ValueError):
        count(float("nan"))


def test_choice_is_the_nearest_sum_whichever_side():
    counts = {3: [228, 236], 4: [236, 246], 5: [247, 257]}
    assert choose(counts, 15) == 4
    assert choose({5: [247, 257], 3: [228, 236]}, 15) == 3
    assert choose({4: [230, 236], 5: [238, 244]}, 15) == 5


def test_choice_on_a_tie_takes_the_slower_band():
    assert choose({2: [230, 240], 6: [240, 250]}, 15) == 2
    assert choose({6: [240, 250], 2: [230, 240]}, 15) == 2


def test_choice_with_no_counts_fails():
    with pytest.raises(ValueError):
        choose({}, 15)



# the bench on a ring whose frequency moves with temperature

def ring(band, vd, temperature):
    """A ring 6% faster at -40 C than at 125 C."""
    return (3.9e9 + 0.3e9 * band) * (1 + 0.4 * vd) * (1 - 3.6e-4 * (temperature - 40))


@pytest.mark.parametrize("chosen, held", [(-40, 125), (125, -40)])
def test_the_band_is_held_at_the_other_end(monkeypatch, tmp_path, capsys, chosen, held):
    (tmp_path / "header.spice").write_text(".include corner.spice\n.temp 25\n")
    for name, value in {"HEADER": str(tmp_path / "header.spice"), "NETLIST": str(tmp_path / "cells.spice"),
                        "DIR": str(tmp_path), "VDD": "0.7", "TEMP": f"{chosen}.0"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    runs = []

    def sweep(setup, name, points, settle):
        temperature = int(re.search(r"(?m)^\.temp (\S+)$", setup.header.read_text()).group(1))
        runs.append((name, temperature))
        return [(ring(band, vd, temperature), 0.45) for band, vd in points]

    monkeypatch.setattr(band_hold, "sweep", sweep)
    assert band_hold.main() == 0
    assert runs == [("taps", chosen), ("ends", held)]

    expected = []
    for ratio in sorted(RATIOS):
        counts = {band: [count(ring(band, tap_control(tap, 0.7), chosen)) for tap in (3, 4)] for band in range(8)}
        band = choose(counts, ratio)
        low, high = (ring(band, vd, held) for vd in band_hold.CONTROL_ENDS)
        expected.append(round(margin(low, high, ratio * REFERENCE_HZ), 4))
    printed = [float(value) for value in re.findall(r"(?m)^band_hold_margin = (\S+)$", capsys.readouterr().out)]
    assert printed == pytest.approx(expected, abs=1e-9)

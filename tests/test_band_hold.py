import numpy as np
import pytest

from mallard.band_hold import margin


def test_margin_inside_is_the_nearer_end():
    assert margin(np.array([4.0e9, 4.3e9, 4.6e9]), 4.45e9) == pytest.approx(0.25)
    assert margin(np.array([4.0e9, 4.3e9, 4.6e9]), 4.15e9) == pytest.approx(0.25)


def test_margin_outside_is_negative_on_either_side():
    assert margin(np.array([4.0e9, 4.3e9, 4.6e9]), 4.9e9) == pytest.approx(-0.5)
    assert margin(np.array([4.0e9, 4.3e9, 4.6e9]), 3.7e9) == pytest.approx(-0.5)


def test_margin_of_a_falling_band_fails():
    with pytest.raises(ValueError):
        margin(np.array([4.6e9, 4.3e9, 4.0e9]), 4.3e9)

import math

import numpy as np
import pytest

from fintank import leeson


# PUSHING NOISE
def test_pushing_noise_by_hand():
    # (1e10)^2 1e-20 / (2 (1e6)^2) = 5e-13, -123.01 dBc/Hz
    assert leeson.pushing_noise(1e6, 1e10, 1e-20) == pytest.approx(5e-13, rel=1e-12)
    assert leeson.pushing_noise_dbc(1e6, 1e10, 1e-20) == pytest.approx(-123.0103, abs=1e-3)


def test_pushing_noise_scales_with_the_square_of_the_pushing():
    # twice the pushing is 6.02 dB, twice the density 3.01 dB
    base = leeson.pushing_noise_dbc(1e6, 1e10, 1e-20)
    assert leeson.pushing_noise_dbc(1e6, 2e10, 1e-20) - base == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert leeson.pushing_noise_dbc(1e6, 1e10, 2e-20) - base == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_falling_frequency_pushes_as_much():
    assert leeson.pushing_noise(1e6, -3e10, 1e-20) == leeson.pushing_noise(1e6, 3e10, 1e-20)


def test_flicker_density_gives_thirty_db_a_decade():
    offsets = np.array([1e5, 1e6])
    values = leeson.pushing_noise_dbc(offsets, 1e10, 1e-20 * 1e6 / offsets)
    assert values[0] - values[1] == pytest.approx(30.0, abs=1e-9)
    assert values[1] == pytest.approx(-123.0103, abs=1e-3)


# CORNER
def test_corner_by_hand():
    # pushing 5e-13 on a white 5e-12 at 1 MHz is a 100 kHz corner, +0.414 dB
    corner = leeson.pushing_corner(1e6, 5e-13, 5e-12)
    assert corner == pytest.approx(1e5, rel=1e-12)


def test_corner_adds_the_pushing_to_the_white_estimate():
    # white -124.17 dBc/Hz (f0 2.2 GHz, Q 8, 0.6 V on 220 ohm, F 2) plus -123.01 from the pushing
    power = leeson.tank_power(0.6, 220.0)
    white = leeson.phase_noise_dbc(1e6, 2.2e9, 8.0, power, 2.0)
    pushed = leeson.pushing_noise(1e6, 1e10, 1e-20)
    corner = leeson.pushing_corner(1e6, pushed, 10 ** (white / 10))
    total = leeson.phase_noise_dbc(1e6, 2.2e9, 8.0, power, 2.0, flicker_corner_hz=corner)
    assert corner == pytest.approx(1.3060e6, rel=1e-3)
    assert total == pytest.approx(10 * math.log10(10 ** (-124.1696 / 10) + 5e-13), abs=0.01)
    assert total == pytest.approx(-120.54, abs=0.01)


# REFUSED INPUTS
@pytest.mark.parametrize("pushing", [0.0, math.nan, math.inf])
def test_pushing_without_a_slope_is_refused(pushing):
    with pytest.raises(ValueError, match="pushing"):
        leeson.pushing_noise(1e6, pushing, 1e-20)


@pytest.mark.parametrize("density", [0.0, -1e-20, math.nan])
def test_density_that_is_not_positive_is_refused(density):
    with pytest.raises(ValueError, match="density"):
        leeson.pushing_noise(1e6, 1e10, density)


def test_one_bad_point_of_a_spectrum_is_refused():
    with pytest.raises(ValueError, match="density"):
        leeson.pushing_noise(np.array([1e5, 1e6]), 1e10, np.array([1e-19, 0.0]))


@pytest.mark.parametrize("offset", [0.0, -1e6])
def test_offset_that_is_not_positive_is_refused(offset):
    with pytest.raises(ValueError, match="offset"):
        leeson.pushing_noise(offset, 1e10, 1e-20)


@pytest.mark.parametrize("arguments", [(1e6, 0.0, 5e-12), (1e6, -5e-13, 5e-12), (1e6, 5e-13, 0.0),
                                       (1e6, 5e-13, -5e-12), (0.0, 5e-13, 5e-12)])
def test_corner_from_a_value_that_is_not_positive_is_refused(arguments):
    with pytest.raises(ValueError):
        leeson.pushing_corner(*arguments)

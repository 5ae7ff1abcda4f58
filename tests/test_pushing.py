import math
import sys
from pathlib import Path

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


# CURRENT NOISE OF THE TAIL
def tail_sweep():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import pn
    tail, bias, pair = ("onoise.m.xcore.x12.msky130_fd_pr__nfet_01v8", "onoise.m.xbias.xtailp.msky130_fd_pr__nfet_01v8",
                        "onoise.m.xcore.x14.msky130_fd_pr__nfet_01v8")
    core = {"pair": ["xcore.x14", "xcore.x15"], "pairs": ["xcore.x14", "xcore.x15"], "tail": "xcore.x12",
            "tails": ["xcore.x12", "xcore.x33"], "varactors": []}
    sweep = []
    for frequency, scale in ((1e5, 2.0), (1e7, 0.5)):
        # inoise over onoise refers an output density to the tail node by 2e-3
        devices = {tail: 1e-8 * scale, bias: 5e-8 * scale, pair: 1e-7}
        parts = {tail: {"1overf": 0.6e-8 * scale, "id": 0.8e-8 * scale},
                 bias: {"1overf": 3e-8 * scale, "id": 4e-8 * scale}}
        sweep.append(leeson.NoisePrint(frequency, 2e-9, 1e-6, devices, parts))
    return pn, pn.tail_current_noise(sweep, core)


def test_tail_current_noise_holds_the_tail_and_the_bias_but_not_the_pair():
    # at 100 kHz: tail (2e-8 2e-3)^2 = 1.6e-21, bias (1e-7 2e-3)^2 = 4e-20, 36 % of each flicker
    _, spectrum = tail_sweep()
    assert spectrum["tail_device"][0] == pytest.approx(1.6e-21)
    assert spectrum["bias"][0] == pytest.approx(4e-20)
    assert spectrum["total"][0] == pytest.approx(4.16e-20)
    assert spectrum["flicker"][0] == pytest.approx(0.36 * 4.16e-20)


def test_spectrum_between_its_points_is_log_log():
    # 16 times lower over two decades is 4 times lower at the middle one
    pn, spectrum = tail_sweep()
    assert pn.at_offset(spectrum, "total", 1e6) == pytest.approx(4.16e-20 / 4)
    with pytest.raises(ValueError, match="outside"):
        pn.at_offset(spectrum, "total", 1e8)

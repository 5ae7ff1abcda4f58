import math
from pathlib import Path

import numpy as np
import pytest

from fintank import leeson, measure

CASES = Path(__file__).resolve().parent / "cases"
ROOM_K = 300.15


def case_resistance():
    frequency, (magnitude, _) = measure.read_wrdata(CASES / "noise_tank_ac.txt", 2)
    return float(np.max(magnitude))


def case_print():
    return (CASES / "noise_tank_print.txt").read_text()


# NOISE FACTOR OF THE STORED CASE
def test_case_resistance_is_the_tank_loss():
    assert case_resistance() == pytest.approx(1000.0, rel=1e-3)


def test_case_noise_factor():
    # (1/1000 + 1/500) / (1/1000)
    noise = leeson.read_noise_print(case_print())
    assert leeson.noise_factor(noise.inoise, case_resistance(), ROOM_K) == pytest.approx(3.0, rel=0.005)


def test_one_entry_a_device():
    noise = leeson.read_noise_print(case_print())
    assert sorted(noise.devices) == ["onoise_ractive", "onoise_rloss"]
    assert sorted(noise.parts["onoise_rloss"]) == ["1overf", "thermal"]


def test_sum_over_every_entry_doubles_the_noise():
    noise = leeson.read_noise_print(case_print())
    every = sum(float(line.split("=")[1]) ** 2 for line in case_print().splitlines()
                if line.startswith("onoise") and not line.startswith("onoise_spectrum"))
    doubled = leeson.noise_factor(noise.input_referred(math.sqrt(every)), case_resistance(), ROOM_K)
    assert doubled == pytest.approx(6.0, rel=0.005)
    assert leeson.noise_factor(noise.inoise, case_resistance(), ROOM_K) < doubled / 1.9


def test_part_renamed_as_a_device_is_refused():
    text = case_print().replace("onoise_rloss_thermal", "onoise_rlossthermal")
    with pytest.raises(ValueError, match="add up"):
        leeson.read_noise_print(text)


def test_unknown_part_is_refused():
    text = case_print().replace("onoise_rloss_1overf", "onoise_rloss_shot")
    with pytest.raises(ValueError, match="unknown noise part"):
        leeson.read_noise_print(text)


def test_bsim4_parts():
    text = "\n".join([
        "frequency = 1.0e+09",
        "inoise_spectrum = 1.0e-12",
        "onoise.m.x1.mn = 5.0e-09",
        "onoise.m.x1.mn.1overf = 3.0e-09",
        "onoise.m.x1.mn.id = 4.0e-09",
        "onoise.m.x1.mn.rd = 0.0e+00",
        "onoise_spectrum = 5.0e-09",
    ])
    noise = leeson.read_noise_print(text)
    assert noise.devices == {"onoise.m.x1.mn": 5.0e-09}
    assert noise.parts["onoise.m.x1.mn"] == {"1overf": 3.0e-09, "id": 4.0e-09, "rd": 0.0}


@pytest.mark.parametrize("name", ["noise_tank_truncated.txt", "noise_tank_garbled.txt", "empty.txt"])
def test_bad_print_is_refused(name):
    with pytest.raises(ValueError):
        leeson.read_noise_print((CASES / name).read_text())


def test_print_without_its_last_lines_is_refused():
    lines = case_print().splitlines()
    for cut in range(1, len(lines)):
        with pytest.raises(ValueError):
            leeson.read_noise_print("\n".join(lines[:cut]))


def test_sweep_gives_the_same_factor_at_every_point():
    sweep = leeson.read_noise_sweep((CASES / "noise_tank_sweep.txt").read_text())
    assert len(sweep) == 16
    assert sweep[0].frequency_hz == pytest.approx(1e7)
    for noise in sweep:
        assert leeson.noise_factor(noise.inoise, case_resistance(), ROOM_K) == pytest.approx(3.0, rel=0.005)


def test_truncated_sweep_is_refused():
    text = (CASES / "noise_tank_sweep.txt").read_text()
    with pytest.raises(ValueError):
        leeson.read_noise_sweep(text[:len(text) // 2])
    with pytest.raises(ValueError):
        leeson.read_noise_sweep("")


# TAIL TERM AND FLICKER CORNER
def test_tail_term():
    # 18 mS on a 200 ohm differential tank: (4/9) 18e-3 100
    assert leeson.tail_noise_factor(18e-3, 200.0) == pytest.approx(0.8)


def test_flicker_corner_of_a_known_spectrum():
    frequency = np.logspace(3, 8, 51)
    white = np.full_like(frequency, 2e-22)
    flicker = 2e-22 * 3e5 / frequency
    assert leeson.flicker_corner(frequency, flicker, white) == pytest.approx(3e5, rel=1e-9)


def test_flicker_corner_with_a_steeper_slope():
    frequency = np.logspace(3, 8, 51)
    flicker = (4e6 / frequency) ** 1.3
    assert leeson.flicker_corner(frequency, flicker, np.ones_like(frequency)) == pytest.approx(4e6, rel=1e-9)


@pytest.mark.parametrize("corner", [1e2, 1e9])
def test_flicker_corner_outside_the_sweep_is_refused(corner):
    frequency = np.logspace(3, 8, 51)
    with pytest.raises(ValueError, match="no flicker corner"):
        leeson.flicker_corner(frequency, corner / frequency, np.ones_like(frequency))

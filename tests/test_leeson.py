import math

import numpy as np
import pytest

from fintank import leeson


def test_tank_power():
    # 0.6 V peak on 220 ohm: 0.36 / 440
    assert leeson.tank_power(0.6, 220.0) == pytest.approx(8.181818e-4, rel=1e-6)


def test_phase_noise_by_hand():
    # f0 2.2 GHz, Q 8, 1 MHz, Ps 8.181818e-4 W, F 2, 300 K
    # 2 F k T / Ps = 1.6567788e-20 / 8.181818e-4 = 2.0249519e-17
    # 1 + (2.2e9 / (2 * 8 * 1e6))^2 = 1 + 137.5^2 = 18907.25
    # 10 log10(2.0249519e-17 * 18907.25) = -124.1696 dBc/Hz
    value = leeson.phase_noise_dbc(1e6, 2.2e9, 8.0, 8.181818e-4, 2.0)
    assert value == pytest.approx(-124.1696, abs=0.01)


def test_flicker_corner_adds_its_factor():
    # a 100 kHz corner at 1 MHz multiplies by 1.1, +0.4139 dB
    plain = leeson.phase_noise_dbc(1e6, 2.2e9, 8.0, 8.181818e-4, 2.0)
    corner = leeson.phase_noise_dbc(1e6, 2.2e9, 8.0, 8.181818e-4, 2.0, flicker_corner_hz=1e5)
    assert corner - plain == pytest.approx(10 * math.log10(1.1), abs=1e-6)


def test_offsets_as_array():
    # -124.1696 at 1 MHz and -144.1469 at 10 MHz, where 1 + 13.75^2 = 190.0625
    values = leeson.phase_noise_dbc(np.array([1e6, 1e7]), 2.2e9, 8.0, 8.181818e-4, 2.0)
    assert values == pytest.approx([-124.1696, -144.1469], abs=0.01)


def test_noise_factor_from_db():
    assert leeson.noise_factor_from_db(3.0103) == pytest.approx(2.0, rel=1e-4)


@pytest.mark.parametrize("argument", ["offset_hz", "q_loaded", "signal_power_w", "noise_factor"])
def test_refuses_non_positive(argument):
    values = dict(offset_hz=1e6, carrier_hz=2.2e9, q_loaded=8.0, signal_power_w=8e-4, noise_factor=2.0)
    values[argument] = 0.0
    with pytest.raises(ValueError):
        leeson.phase_noise_dbc(**values)


def test_flicker_corner_at_the_offset_doubles_the_noise():
    plain = leeson.phase_noise_dbc(1e6, 2.2e9, 8.0, 8.181818e-4, 2.0)
    corner = leeson.phase_noise_dbc(1e6, 2.2e9, 8.0, 8.181818e-4, 2.0, flicker_corner_hz=1e6)
    assert corner - plain == pytest.approx(10 * math.log10(2.0), abs=1e-6)


def test_thirty_db_a_decade_below_the_corner():
    # 1 + 137.5^2 at 1 MHz and 1 + 1375^2 at 100 kHz, with (1 + 50) and (1 + 500) for a 50 MHz corner
    values = leeson.phase_noise_dbc(np.array([1e5, 1e6]), 2.2e9, 8.0, 8.181818e-4, 2.0, flicker_corner_hz=5e7)
    expected = 10 * math.log10((1 + 1375.0 ** 2) * 501 / ((1 + 137.5 ** 2) * 51))
    assert values[0] - values[1] == pytest.approx(expected, abs=1e-6)
    assert expected == pytest.approx(29.92, abs=0.01)


# ESTIMATE FROM A RUNNING OSCILLATOR
def running_tank(stop):
    # 2.2 GHz at 0.6 V peak, as in the estimate by hand above
    time = np.linspace(0.0, stop, int(round(stop / 2e-12)) + 1)
    return time, 0.6 * np.sin(2 * math.pi * 2.2e9 * time + 0.4)


def test_running_estimate_reads_the_carrier():
    time, tank = running_tank(45e-9)
    estimate = leeson.running_estimate(time, tank, 30e-9, 45e-9, 220.0, 8.0, 2.0, 1e6, amplitude_start=35e-9)
    assert estimate.frequency_hz == pytest.approx(2.2e9, rel=1e-5)
    assert estimate.amplitude_v == pytest.approx(0.6, rel=1e-3)
    assert estimate.signal_power_w == pytest.approx(8.181818e-4, rel=2e-3)
    assert estimate.phase_noise_dbc == pytest.approx(-124.1696, abs=0.01)


def test_running_estimate_refuses_truncated_waveform():
    time, tank = running_tank(40e-9)
    with pytest.raises(ValueError, match="after the record ends"):
        leeson.running_estimate(time, tank, 30e-9, 45e-9, 220.0, 8.0, 2.0, 1e6, amplitude_start=35e-9)


def test_running_estimate_refuses_empty_waveform():
    with pytest.raises(ValueError, match="empty"):
        leeson.running_estimate(np.array([]), np.array([]), 30e-9, 45e-9, 220.0, 8.0, 2.0, 1e6)

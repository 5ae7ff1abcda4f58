import math
from pathlib import Path

import numpy as np
import pytest

from fintank import measure

CASES = Path(__file__).parent / "cases"


def uneven_time(stop, smallest, largest, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(smallest, largest, size=int(2 * stop / smallest))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def run_time(stop):
    # ngspice's points in the run decks: 5 ps steps, cut to 0.5 ps at each breakpoint of the reference
    # clock's edges and doubled back up
    edges = np.sort(np.concatenate([np.arange(3e-9, stop, 10e-9), np.arange(3.2e-9, stop, 10e-9)]))
    pieces = []
    for begin, end in zip(np.append(0.0, edges), np.append(edges, stop)):
        ramp = begin + np.array([0.0, 0.5e-12, 1.5e-12, 3.5e-12, 7.5e-12])
        pieces += [ramp, np.arange(ramp[-1] + 5e-12, end - 1e-13, 5e-12)]
    pieces.append([stop])
    return np.concatenate(pieces)


# FREQUENCY

def test_frequency_of_uneven_sine():
    time = uneven_time(60e-9, 0.5e-12, 3e-12)
    signal = 0.4 * np.sin(2 * math.pi * 2.2e9 * time + 0.3)
    assert measure.frequency(time, signal) == pytest.approx(2.2e9, rel=1e-3)


def test_frequency_in_interval():
    time = uneven_time(60e-9, 0.5e-12, 3e-12)
    signal = np.where(time < 30e-9, np.sin(2 * math.pi * 2.2e9 * time), np.sin(2 * math.pi * 3.3e9 * time))
    assert measure.frequency(time, signal, start=31e-9, stop=59e-9) == pytest.approx(3.3e9, rel=1e-3)


def test_rising_crossings_not_falling():
    time = np.linspace(0.0, 5e-9, 50001)
    signal = np.sin(2 * math.pi * 1e9 * time + 0.5)
    crossings = measure.rising_crossings(time, signal)
    expected = (np.arange(1, 6) - 0.5 / (2 * math.pi)) * 1e-9
    assert crossings == pytest.approx(expected, abs=1e-13)


def truncated_run(frequency_hz=3.2e9):
    # a run that ends at 300 ns, measured over the run benches' 105 to 530 ns
    time = run_time(300e-9)
    return time, 0.4 * np.sin(2 * math.pi * frequency_hz * time)


def test_frequency_refuses_truncated_record():
    time, signal = truncated_run()
    with pytest.raises(ValueError, match="after the record ends"):
        measure.frequency(time, signal, start=105e-9, stop=530e-9)


def test_frequency_refuses_empty_waveform():
    with pytest.raises(ValueError, match="empty"):
        measure.frequency(np.array([]), np.array([]), start=105e-9, stop=530e-9)
    with pytest.raises(ValueError, match="empty"):
        measure.frequency(np.array([]), np.array([]))


def test_interval_may_not_start_before_the_record():
    time = np.linspace(10e-9, 60e-9, 50001)
    signal = np.sin(2 * math.pi * 2.2e9 * time)
    with pytest.raises(ValueError, match="before the record begins"):
        measure.frequency(time, signal, start=5e-9, stop=60e-9)
    with pytest.raises(ValueError, match="before the record begins"):
        measure.amplitude(time, signal, start=5e-9)


def test_interval_takes_a_stop_rounded_within_the_last_step():
    time = run_time(60e-9)
    signal = np.sin(2 * math.pi * 2.2e9 * time)
    assert measure.frequency(time, signal, start=10e-9, stop=60e-9 + 1e-16) == pytest.approx(2.2e9, rel=1e-4)
    with pytest.raises(ValueError):
        measure.frequency(time, signal, start=10e-9, stop=60e-9 + 1e-12)


def test_frequency_needs_three_crossings():
    time = np.linspace(0.0, 1e-9, 1001)
    with pytest.raises(ValueError):
        measure.frequency(time, np.sin(2 * math.pi * 1.5e9 * time))


# TONE RATIO

def two_tones(first_amplitude, second_amplitude):
    time = uneven_time(47.3e-9, 1e-12, 4e-12, seed=2)
    signal = (first_amplitude * np.sin(2 * math.pi * 2.2e9 * time)
              + second_amplitude * np.sin(2 * math.pi * 3.3e9 * time + 1.0))
    return time, signal


@pytest.mark.parametrize("wanted_hz, other_hz, sign", [(2.2e9, 3.3e9, 1.0), (3.3e9, 2.2e9, -1.0)])
def test_tone_ratio_wanted_larger_then_smaller(wanted_hz, other_hz, sign):
    expected = 20 * math.log10(1.0 / 0.05)
    time, signal = two_tones(1.0, 0.05)
    ratio = measure.tone_ratio_db(time, signal, wanted_hz, other_hz, 2e-9, 47e-9)
    assert ratio == pytest.approx(sign * expected, abs=0.5)


def test_tone_ratio_follows_the_amplitudes():
    expected = 20 * math.log10(0.3 / 0.01)
    time, signal = two_tones(0.01, 0.3)
    ratio = measure.tone_ratio_db(time, signal, 2.2e9, 3.3e9, 2e-9, 47e-9)
    assert ratio == pytest.approx(-expected, abs=0.5)


def test_tone_ratio_refuses_short_interval():
    time = uneven_time(20e-9, 1e-12, 4e-12)
    signal = np.sin(2 * math.pi * 2.2e9 * time) + 0.1 * np.sin(2 * math.pi * 2.3e9 * time)
    with pytest.raises(ValueError):
        measure.tone_ratio_db(time, signal, 2.2e9, 2.3e9, 0.0, 20e-9)


# OTHER TONE OFF THE MODEL RATIO
# The model puts the other mode at 1.496 to 1.502 times the low band, so the search must reach
# further than a few bins around 1.5.

@pytest.mark.parametrize("band", ["low", "high"])
@pytest.mark.parametrize("level_db", [20.0, 60.0])
def test_other_tone_at_ratio_1_485_found(band, level_db):
    time = run_time(530e-9)
    wanted_hz = 2.2e9 if band == "low" else 3.2e9
    other_hz = wanted_hz * 1.485 if band == "low" else wanted_hz / 1.485
    signal = (0.4 * np.sin(2 * math.pi * wanted_hz * time)
              + 0.4 * 10 ** (-level_db / 20) * np.sin(2 * math.pi * other_hz * time + 1.0))
    model_hz = wanted_hz * 1.5 if band == "low" else wanted_hz / 1.5
    result = measure.tone_ratio(time, signal, wanted_hz, model_hz, 105e-9, 530e-9)
    assert not result.bound
    assert result.ratio_db == pytest.approx(level_db, abs=0.5)
    assert result.other_hz == pytest.approx(other_hz, abs=5e6)
    assert measure.tone_ratio_db(time, signal, wanted_hz, model_hz, 105e-9, 530e-9) == result.ratio_db


@pytest.mark.parametrize("grid", ["run", "uneven"])
@pytest.mark.parametrize("band", ["low", "high"])
def test_absent_other_tone_is_a_floor_bound(grid, band):
    time = run_time(530e-9) if grid == "run" else np.append(uneven_time(530e-9, 0.5e-12, 5e-12), 530e-9)
    wanted_hz = 2.2e9 if band == "low" else 3.2e9
    signal = 0.4 * np.sin(2 * math.pi * wanted_hz * time + 0.3)
    model_hz = wanted_hz * 1.5 if band == "low" else wanted_hz / 1.5
    result = measure.tone_ratio(time, signal, wanted_hz, model_hz, 105e-9, 530e-9)
    assert result.bound
    assert result.floor_db > 100
    assert result.ratio_db == pytest.approx(result.floor_db - measure.TONE_MARGIN_DB)
    assert "limited by the FFT floor" in result.describe()


def test_tone_ratio_refuses_truncated_record():
    time, signal = truncated_run()
    with pytest.raises(ValueError, match="after the record ends"):
        measure.tone_ratio_db(time, signal, 3.2e9, 3.2e9 / 1.5, 105e-9, 530e-9)


def test_tone_ratio_refuses_empty_waveform():
    with pytest.raises(ValueError, match="empty"):
        measure.tone_ratio_db(np.array([]), np.array([]), 3.2e9, 3.2e9 / 1.5, 105e-9, 530e-9)


# BAND
def test_high_band_run_in_the_low_mode_fails():
    with pytest.raises(ValueError, match="high band runs at 2.1000 GHz"):
        measure.check_band(2.1e9, "high")


def test_low_band_run_in_the_high_mode_fails():
    with pytest.raises(ValueError, match="low band runs at 3.2000 GHz"):
        measure.check_band(3.2e9, "low")


def test_runs_in_their_own_band_pass():
    measure.check_band(2.1e9, "low")
    measure.check_band(3.2e9, "high")
    with pytest.raises(ValueError):
        measure.check_band(3.2e9, "middle")


# DECK STOP TIME
def test_stop_times_of_the_benches():
    root = Path(__file__).parent.parent
    assert measure.tran_stop((root / "benches" / "run_body.inc").read_text()) == 5.3e-07
    assert measure.tran_stop((root / "benches" / "band_switch.sp").read_text()) == 2.4e-07
    assert measure.tran_stop((root / "benches" / "handover_body.inc").read_text()) == 5.045e-06


@pytest.mark.parametrize("text, value", [("5p", 5e-12), ("530n", 5.3e-07), ("240ns", 2.4e-07),
                                         ("1.82605e-08", 1.82605e-08), ("2MEG", 2e6), ("1.5u", 1.5e-06)])
def test_spice_numbers(text, value):
    assert measure.spice_number(text) == value


@pytest.mark.parametrize("deck", ["* no analysis\n.end\n", ".control\ntran 5p 1n\ntran 5p 2n\n.endc\n",
                                  "tran 5p {stop}\n", "tran 5p\n", "tran 1p 2mil\n"])
def test_stop_time_refuses_unreadable_deck(deck):
    with pytest.raises(ValueError):
        measure.tran_stop(deck)


def test_stop_time_skips_measures():
    deck = "tran 5p 45n 0 5p\nmeas tran done_time when v(done)=0.9 rise=1\n"
    assert measure.tran_stop(deck) == 4.5e-08


# WRDATA FILES

def test_read_pairs_and_single_scale():
    time, (source, output) = measure.read_wrdata(CASES / "rc_pairs.txt", 2)
    assert time.size == 79
    assert time[-1] == pytest.approx(24e-9)
    assert output[10] == pytest.approx(3.65065501e-01)
    single_time, single = measure.read_wrdata(CASES / "rc_single.txt", 2, single_scale=True)
    assert np.array_equal(single_time, time)
    assert np.array_equal(single[0], source)
    assert np.array_equal(single[1], output)


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "rc_truncated.txt", "rc_short.txt", "rc_garbled.txt"])
def test_read_refuses_bad_file(name):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / name, 2)


def test_read_refuses_wrong_layout():
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "rc_pairs.txt", 3)
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "rc_single.txt", 2)


# SETTLING

def envelope_case(stop):
    # 0.6 (1 - exp(-t / 10 ns)) from enable at 5 ns enters the 10% band after 10 ns ln 10.
    # The 0.1 mV floor stands in for the start-up kick.
    time = uneven_time(stop, 1e-12, 4e-12, seed=3)
    after = np.clip(time - 5e-9, 0.0, None)
    envelope = 1e-4 + 0.6 * (1.0 - np.exp(-after / 10e-9))
    return time, envelope * np.sin(2 * math.pi * 2.2e9 * time)


def test_settle_time_of_exponential_envelope():
    time, signal = envelope_case(150e-9)
    settle = measure.settle_time(time, signal, 5e-9, tolerance=0.1)
    assert settle == pytest.approx(10e-9 * math.log(10.0), abs=0.3e-9)


def test_settle_time_refuses_unsettled_record():
    time, signal = envelope_case(20e-9)
    with pytest.raises(ValueError):
        measure.settle_time(time, signal, 5e-9)


def test_settle_time_refuses_flat_signal():
    time = np.linspace(0.0, 100e-9, 10001)
    with pytest.raises(ValueError):
        measure.settle_time(time, np.full(time.size, 0.9), 5e-9)


def bump_case(height):
    # the envelope of envelope_case, then a step of `height` times final from 300 to 310 ns
    time, signal = envelope_case(400e-9)
    bump = np.where((time >= 300e-9) & (time < 310e-9), 1.0 + height, 1.0)
    return time, signal * bump


def test_settle_time_counts_a_late_bump():
    time, signal = bump_case(0.3)
    settle = measure.settle_time(time, signal, 5e-9, tolerance=0.1)
    # the bump ends 305 ns after enable
    assert 304e-9 < settle < 305.5e-9


def test_settle_time_ignores_a_bump_within_the_band():
    time, signal = bump_case(0.05)
    settle = measure.settle_time(time, signal, 5e-9, tolerance=0.1)
    assert settle == pytest.approx(10e-9 * math.log(10.0), abs=0.3e-9)


@pytest.mark.parametrize("height", [0.3, -0.2])
def test_amplitude_excursion_of_a_bump(height):
    time, signal = bump_case(height)
    excursion, when = measure.amplitude_excursion(time, signal, 100e-9, 399e-9)
    assert excursion == pytest.approx(height, rel=0.02)
    assert 300e-9 < when < 310e-9


def test_amplitude_excursion_picks_the_larger_of_two_bumps_in_both_orders():
    time, signal = envelope_case(400e-9)
    for first, second in ((1.15, 0.7), (0.7, 1.15)):
        scale = np.where((time >= 200e-9) & (time < 210e-9), first, 1.0)
        scale = np.where((time >= 300e-9) & (time < 310e-9), second, scale)
        excursion, when = measure.amplitude_excursion(time, signal * scale, 100e-9, 399e-9)
        assert excursion == pytest.approx(-0.3, rel=0.02)
        assert (200e-9 < when < 210e-9) == (first == 0.7)


def test_amplitude_excursion_refuses_short_or_empty_interval():
    time, signal = bump_case(0.3)
    with pytest.raises(ValueError):
        measure.amplitude_excursion(time, signal, 395e-9, 399e-9)
    with pytest.raises(ValueError):
        measure.amplitude_excursion(time, signal, 100e-9, 500e-9)
    with pytest.raises(ValueError):
        measure.amplitude_excursion(np.array([]), np.array([]), 0.0, 1e-9)


# LOGIC LEVELS

def test_duty_cycle_above_threshold():
    time = np.linspace(0.0, 20e-9, 200001)
    signal = np.sin(2 * math.pi * 1e9 * time)
    assert measure.duty_cycle(time, signal, 0.5) == pytest.approx(1.0 / 3.0, abs=1e-3)


def test_levels_and_amplitude():
    time = np.linspace(0.0, 10e-9, 10001)
    signal = 0.9 + 0.7 * np.sin(2 * math.pi * 1e9 * time)
    low, high = measure.levels(time, signal)
    assert (low, high) == (pytest.approx(0.2, abs=1e-4), pytest.approx(1.6, abs=1e-4))
    assert measure.amplitude(time, signal, 2e-9, 8e-9) == pytest.approx(0.7, abs=1e-4)


def test_average_on_uneven_steps():
    time = uneven_time(10e-9, 1e-12, 9e-12)
    signal = 3e-3 + 1e-3 * np.sin(2 * math.pi * 1e9 * time)
    # one whole period of the sine is 1 ns, so its mean vanishes over 2 to 7 ns
    assert measure.average(time, signal, 2e-9, 7e-9) == pytest.approx(3e-3, rel=2e-3)
    assert measure.average(time, -signal, 2e-9, 7e-9) == pytest.approx(-3e-3, rel=2e-3)


def test_average_refuses_empty_interval():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.average(time, np.ones_like(time), 2e-9, 3e-9)


# FUNDAMENTAL
def test_fundamental_of_shifted_cosine_on_uneven_steps():
    time = np.sort(np.concatenate([np.linspace(0, 10e-9, 3001), np.linspace(1e-9, 9e-9, 777)]))
    signal = 0.3 + 0.8 * np.cos(2 * np.pi * 2.2e9 * time + 0.6) + 0.2 * np.cos(2 * np.pi * 4.4e9 * time)
    tone = measure.fundamental(time, signal, 2.2e9)
    assert abs(tone) == pytest.approx(0.8, rel=1e-3)
    assert np.angle(tone) == pytest.approx(0.6, abs=2e-3)


def test_fundamental_picks_the_asked_tone_in_both_orders():
    time = np.linspace(0, 20e-9, 8001)
    for first, second in ((0.5, 0.1), (0.1, 0.5)):
        signal = first * np.cos(2 * np.pi * 2e9 * time) + second * np.cos(2 * np.pi * 3e9 * time)
        assert abs(measure.fundamental(time, signal, 2e9)) == pytest.approx(first, rel=1e-3)
        assert abs(measure.fundamental(time, signal, 3e9)) == pytest.approx(second, rel=1e-3)


def test_fundamental_refuses_short_or_empty_interval():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        measure.fundamental(time, np.cos(2 * np.pi * 0.5e9 * time), 0.5e9)
    with pytest.raises(ValueError):
        measure.fundamental(time, np.cos(time), 3e9, start=2e-9)


# OPERATING POINT

# ngspice 45's own lines, from a deck whose operating point converges and from one with a node that
# has no DC path
CONVERGED_LOG = """Note: Compatibility modes selected: hs a
Circuit: * run at tt, 1.8 v, 27 c
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
"""
FAILED_LOG = """Warning: singular matrix:  check node a
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
Circuit: * op fail test
"""


def test_operating_point_converged(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(CONVERGED_LOG)
    assert measure.operating_point_converged(log)


def test_operating_point_failed(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(FAILED_LOG)
    assert not measure.operating_point_converged(log)


def test_operating_point_needs_a_run(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("")
    with pytest.raises(ValueError):
        measure.operating_point_converged(log)
    with pytest.raises(OSError):
        measure.operating_point_converged(tmp_path / "missing.log")

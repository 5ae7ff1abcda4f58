import math
from pathlib import Path

import numpy as np

MIN_ROWS = 8
SETTLE_FINAL_CYCLES = 8
SETTLE_HOLD_CYCLES = 24
TONE_SEARCH_BINS = 3
TONE_LOBE_BINS = 2


def read_wrdata(path, columns, single_scale=False, min_rows=MIN_ROWS):
    """Read an ngspice wrdata file holding `columns` vectors.

    wrdata writes an x column before every vector ("t v1 t v2 ..."), or one
    x column in all when wr_singlescale is set (single_scale=True).
    Returns the time array and a list of `columns` signal arrays.
    """
    path = Path(path)
    if columns < 1:
        raise ValueError("columns must be at least 1")
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric text") from None

    if not rows:
        raise ValueError(f"{path}: no data")
    width = columns + 1 if single_scale else 2 * columns
    for number, row in enumerate(rows, start=1):
        if len(row) != width:
            raise ValueError(f"{path}: data row {number} has {len(row)} columns, not {width}")
    if len(rows) < min_rows:
        raise ValueError(f"{path}: {len(rows)} rows, at least {min_rows} needed")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    time = data[:, 0]
    if not single_scale:
        if not np.array_equal(data[:, 0::2], np.repeat(time[:, None], columns, axis=1)):
            raise ValueError(f"{path}: x columns disagree")
        signals = [data[:, 2 * index + 1] for index in range(columns)]
    else:
        signals = [data[:, index + 1] for index in range(columns)]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time is not monotonic")
    return time, signals


def _interval(time, signal, start, stop):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise ValueError("time and signal must be 1-D arrays of equal length")
    keep = np.ones(time.shape, dtype=bool)
    if start is not None:
        keep &= time >= start
    if stop is not None:
        keep &= time <= stop
    return time[keep], signal[keep]


def rising_crossings(time, signal, level=0.0):
    """Times at which the signal rises through `level`, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    offset = np.asarray(signal, dtype=float) - level
    index = np.nonzero((offset[:-1] < 0.0) & (offset[1:] >= 0.0))[0]
    fraction = -offset[index] / (offset[index + 1] - offset[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, signal, start=None, stop=None, level=0.0):
    """Frequency in Hz from the rising zero crossings of a differential signal.

    The period is the mean between the first and last crossing in [start, stop].
    """
    time, signal = _interval(time, signal, start, stop)
    crossings = rising_crossings(time, signal, level)
    if crossings.size < 3:
        raise ValueError(f"{crossings.size} rising crossings, at least 3 needed")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def _uniform(time, signal, highest_hz):
    # Resample no coarser than the finest simulator step around the median and
    # at least 8 points a period of the highest tone of interest.
    step = min(float(np.median(np.diff(time))), 1.0 / (8.0 * highest_hz))
    count = int(math.floor((time[-1] - time[0]) / step)) + 1
    grid = time[0] + step * np.arange(count)
    return grid, np.interp(grid, time, signal), step


def tone_ratio_db(time, signal, wanted_hz, other_hz, start, stop):
    """Level of the wanted tone over the other tone in dB, from a Hann-windowed FFT.

    Each tone's level is the power summed over the main lobe around the largest
    bin within a few bins of its frequency, which makes it independent of where
    the tone falls between bins.
    """
    if wanted_hz <= 0 or other_hz <= 0:
        raise ValueError("tone frequencies must be positive")
    time, signal = _interval(time, signal, start, stop)
    if time.size < 16:
        raise ValueError(f"{time.size} samples in the interval, at least 16 needed")
    duration = time[-1] - time[0]
    resolution = 1.0 / duration
    spacing = 2 * (TONE_SEARCH_BINS + TONE_LOBE_BINS)
    if abs(wanted_hz - other_hz) < spacing * resolution:
        raise ValueError(
            f"interval of {duration:.3g} s resolves {resolution:.3g} Hz, too coarse for tones "
            f"{abs(wanted_hz - other_hz):.3g} Hz apart"
        )
    if min(wanted_hz, other_hz) < spacing * resolution:
        raise ValueError("a tone lies too close to DC for this interval")

    _, samples, step = _uniform(time, signal, max(wanted_hz, other_hz))
    samples = samples - samples.mean()
    spectrum = np.abs(np.fft.rfft(samples * np.hanning(samples.size))) ** 2
    bin_hz = 1.0 / (samples.size * step)

    def level(tone_hz):
        centre = int(round(tone_hz / bin_hz))
        low = max(centre - TONE_SEARCH_BINS, 0)
        high = min(centre + TONE_SEARCH_BINS + 1, spectrum.size)
        if high - low < 2 * TONE_SEARCH_BINS + 1:
            raise ValueError(f"tone at {tone_hz:.4g} Hz lies outside the resampled band")
        peak = low + int(np.argmax(spectrum[low:high]))
        return spectrum[max(peak - TONE_LOBE_BINS, 0):peak + TONE_LOBE_BINS + 1].sum()

    wanted = level(wanted_hz)
    other = level(other_hz)
    if wanted <= 0 or other <= 0:
        raise ValueError("a tone has no power")
    return 10.0 * math.log10(wanted / other)


def cycle_amplitudes(time, signal, level=0.0):
    """Peak time and half peak-to-peak amplitude of every full cycle between rising crossings."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    crossings = rising_crossings(time, signal, level)
    edges = np.searchsorted(time, crossings)
    peaks = []
    amplitudes = []
    for first, last in zip(edges[:-1], edges[1:]):
        cycle = signal[first:last]
        if cycle.size < 2:
            continue
        peaks.append(time[first + int(np.argmax(cycle))])
        amplitudes.append(0.5 * (cycle.max() - cycle.min()))
    return np.array(peaks), np.array(amplitudes)


def settle_time(time, signal, t_enable, tolerance=0.1, level=0.0):
    """Time after t_enable at which the cycle amplitude enters and stays within tolerance of final.

    The final amplitude is the mean of the last few cycles. Between the last
    cycle outside the band and the first one inside, the envelope is taken as
    linear to place the entry point. A record that holds fewer than
    SETTLE_HOLD_CYCLES cycles inside the band is refused, because its final
    amplitude may still be drifting.
    """
    time, signal = _interval(time, signal, t_enable, None)
    peaks, amplitudes = cycle_amplitudes(time, signal, level)
    if amplitudes.size < 2 * SETTLE_FINAL_CYCLES:
        raise ValueError(
            f"{amplitudes.size} cycles after enable, at least {2 * SETTLE_FINAL_CYCLES} needed"
        )
    final = amplitudes[-SETTLE_FINAL_CYCLES:].mean()
    if final <= 0:
        raise ValueError("no oscillation at the end of the record")
    error = np.abs(amplitudes / final - 1.0)
    if np.any(error[-SETTLE_FINAL_CYCLES:] > tolerance):
        raise ValueError("the record ends before the amplitude settles")

    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return peaks[0] - t_enable
    last = outside[-1]
    if amplitudes.size - 1 - last < SETTLE_HOLD_CYCLES:
        raise ValueError(
            f"{amplitudes.size - 1 - last} cycles inside the band, at least {SETTLE_HOLD_CYCLES} needed"
        )
    bound = final * (1.0 + math.copysign(tolerance, amplitudes[last] - final))
    fraction = (bound - amplitudes[last]) / (amplitudes[last + 1] - amplitudes[last])
    return peaks[last] + fraction * (peaks[last + 1] - peaks[last]) - t_enable


def duty_cycle(time, signal, threshold):
    """Fraction of time above threshold over the whole cycles between the first and last rising crossing."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    crossings = rising_crossings(time, signal, threshold)
    if crossings.size < 2:
        raise ValueError(f"{crossings.size} rising crossings, at least 2 needed")
    falling = rising_crossings(time, -signal, -threshold)
    falling = falling[(falling > crossings[0]) & (falling < crossings[-1])]
    if falling.size != crossings.size - 1:
        raise ValueError("rising and falling crossings do not alternate")
    return float(np.sum(falling - crossings[:-1]) / (crossings[-1] - crossings[0]))


def levels(time, signal, start=None, stop=None):
    """Lowest and highest value in [start, stop], for logic levels such as VOL and VOH."""
    _, signal = _interval(time, signal, start, stop)
    if signal.size == 0:
        raise ValueError("no samples in the interval")
    return float(signal.min()), float(signal.max())


def amplitude(time, signal, start=None, stop=None):
    """Half the peak-to-peak value in [start, stop]."""
    low, high = levels(time, signal, start, stop)
    return 0.5 * (high - low)


def average(time, signal, start=None, stop=None):
    """Time average over [start, stop] by the trapezoidal rule, for a non-uniform time step."""
    time, signal = _interval(time, signal, start, stop)
    if time.size < 2 or time[-1] <= time[0]:
        raise ValueError("fewer than two samples in the interval")
    return float(np.sum(0.5 * (signal[1:] + signal[:-1]) * np.diff(time)) / (time[-1] - time[0]))



def fundamental(time, signal, frequency_hz, start=None, stop=None):
    """Complex amplitude of the tone at frequency_hz, A e^(j phi) for A cos(w t + phi), over whole periods of [start, stop].

    The interval is cut to a whole number of periods from its start, and the projection is integrated by
    the trapezoidal rule, so the time step may be uneven.
    """
    if not frequency_hz > 0:
        raise ValueError("frequency must be positive")
    time, signal = _interval(time, signal, start, stop)
    if time.size < 2:
        raise ValueError("fewer than two samples in the interval")
    periods = math.floor((time[-1] - time[0]) * frequency_hz + 1e-9)
    if periods < 1:
        raise ValueError("the interval holds less than one period")
    end = time[0] + periods / frequency_hz
    inside = time < end
    grid = np.append(time[inside], end)
    values = np.append(signal[inside], np.interp(end, time, signal))
    projection = values * np.exp(-2j * math.pi * frequency_hz * grid)
    integral = np.sum(0.5 * (projection[1:] + projection[:-1]) * np.diff(grid))
    return complex(2 * integral / (end - grid[0]))


def operating_point_converged(log_path):
    """False when ngspice's operating point failed and its transient started from a transient op instead."""
    text = Path(log_path).read_text()
    if "Circuit:" not in text:
        raise ValueError(f"{log_path}: no ngspice run in the log")
    return "Transient op started" not in text

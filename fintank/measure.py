import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MIN_ROWS = 8
SETTLE_FINAL_CYCLES = 8
SETTLE_HOLD_CYCLES = 24
TONE_SEARCH_BINS = 3
TONE_LOBE_BINS = 2
OTHER_SPAN = 0.05           # other tone searched within 5% of the model's other mode
TONE_MARGIN_DB = 15.0       # a tone stands this far above the floor
MIN_FLOOR_BINS = 4
INTERVAL_TOLERANCE = 0.1    # of a step, for rounding between a deck's stop time and the last sample
BAND_SPLIT_HZ = 2.7e9       # between the low band's 2.4 GHz and the high band's 3.0 GHz
SPICE_SCALES = {"meg": 6, "f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "g": 9, "t": 12}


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
    if time.size == 0:
        raise ValueError("the waveform is empty")
    tolerance = INTERVAL_TOLERANCE * float(np.median(np.diff(time))) if time.size > 1 else 0.0
    if start is not None and start < time[0] - tolerance:
        raise ValueError(f"the interval starts at {start * 1e9:.4f} ns, before the record begins at "
                         f"{time[0] * 1e9:.4f} ns")
    if stop is not None and stop > time[-1] + tolerance:
        raise ValueError(f"the interval ends at {stop * 1e9:.4f} ns, after the record ends at "
                         f"{time[-1] * 1e9:.4f} ns")
    keep = np.ones(time.shape, dtype=bool)
    if start is not None:
        keep &= time >= start
    if stop is not None:
        keep &= time <= stop
    return time[keep], signal[keep]


def spice_number(text):
    """Value of a SPICE number such as 5p, 530n, 2meg or 1.82605e-08, with any unit letters after the scale."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+))(e[-+]?\d+)?(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not found:
        raise ValueError(f"{text!r} is not a SPICE number")
    mantissa, exponent, scale = found.groups()
    if scale == "m" and text.strip().lower()[found.start(3):].startswith("mil"):
        raise ValueError(f"{text!r}: mil is not read")
    power = (int(exponent[1:]) if exponent else 0) + (SPICE_SCALES[scale] if scale else 0)
    # built as a decimal string, so that 530n is exactly the value that ngspice prints as 5.3e-07
    return float(f"{mantissa}e{power}")


def tran_stop(deck_text):
    """Stop time of the one transient analysis of a deck, from its tran line."""
    stops = []
    for line in deck_text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() in ("tran", ".tran"):
            if len(fields) < 3:
                raise ValueError(f"tran line without a stop time: {line.strip()}")
            stops.append(spice_number(fields[2]))
    if len(stops) != 1:
        raise ValueError(f"{len(stops)} tran lines in the deck, exactly one needed")
    return stops[0]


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


def _cubic(grid, time, signal):
    """Cubic Hermite resampling with slopes from the neighbouring samples."""
    distinct = np.append(True, np.diff(time) > 0)
    time, signal = time[distinct], signal[distinct]
    slope = np.gradient(signal, time, edge_order=2)
    index = np.clip(np.searchsorted(time, grid, side="right") - 1, 0, time.size - 2)
    step = time[index + 1] - time[index]
    x = (grid - time[index]) / step
    return ((2 * x ** 3 - 3 * x ** 2 + 1) * signal[index] + (x ** 3 - 2 * x ** 2 + x) * step * slope[index]
            + (3 * x ** 2 - 2 * x ** 3) * signal[index + 1] + (x ** 3 - x ** 2) * step * slope[index + 1])


@dataclass
class ToneRatio:
    """The wanted tone over the other tone, or over the lowest tone that would have been seen above the floor."""

    ratio_db: float
    bound: bool             # no tone above the floor, so ratio_db is a lower bound
    other_hz: float         # largest bin in the other tone's window
    expected_hz: float      # centre of that window
    span: float
    floor_db: float         # floor below the wanted tone

    def describe(self):
        if self.bound:
            return (f"no tone within {self.span * 100:.0f} % of {self.expected_hz / 1e9:.4f} GHz: at least "
                    f"{self.ratio_db:.2f} dB, limited by the FFT floor {self.floor_db:.2f} dB below the wanted tone")
        return (f"tone at {self.other_hz / 1e9:.4f} GHz ({(self.other_hz / self.expected_hz - 1) * 100:+.2f} % from "
                f"{self.expected_hz / 1e9:.4f} GHz), {self.ratio_db:.2f} dB below the wanted tone and "
                f"{self.floor_db - self.ratio_db:.1f} dB above the FFT floor")


def tone_ratio(time, signal, wanted_hz, other_hz, start, stop, span=OTHER_SPAN):
    """Wanted tone over the largest tone within span of other_hz, from a Hann-windowed FFT.

    The wanted tone is the largest bin within a few bins of wanted_hz. Each tone's level is the power
    summed over the main lobe around its largest bin, which makes it independent of where the tone
    falls between bins. When nothing in the other tone's window stands clear of the floor, the result
    is a bound.
    """
    if wanted_hz <= 0 or other_hz <= 0:
        raise ValueError("tone frequencies must be positive")
    if not 0 < span < 0.5:
        raise ValueError("span must lie between 0 and 0.5")
    time, signal = _interval(time, signal, start, stop)
    if time.size < 16:
        raise ValueError(f"{time.size} samples in the interval, at least 16 needed")
    duration = time[-1] - time[0]
    resolution = 1.0 / duration
    lowest, highest = other_hz * (1 - span), other_hz * (1 + span)
    clearance = (TONE_SEARCH_BINS + 2 * TONE_LOBE_BINS + 1) * resolution
    if lowest - clearance < wanted_hz < highest + clearance:
        raise ValueError(
            f"interval of {duration:.3g} s resolves {resolution:.3g} Hz, too coarse to keep the wanted tone at "
            f"{wanted_hz:.4g} Hz out of the other tone's window from {lowest:.4g} to {highest:.4g} Hz"
        )
    if min(wanted_hz, lowest) < clearance:
        raise ValueError("a tone lies too close to DC for this interval")

    grid, samples, step = _uniform(time, signal, max(wanted_hz, highest))
    window = np.hanning(samples.size)
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2
    error = np.abs(np.fft.rfft((samples - _cubic(grid, time, signal)) * window)) ** 2
    bin_hz = 1.0 / (samples.size * step)
    lobe = np.ones(2 * TONE_LOBE_BINS + 1)
    lobes = np.convolve(spectrum, lobe, mode="same")

    # WANTED TONE near its measured frequency
    centre = int(round(wanted_hz / bin_hz))
    low, high = centre - TONE_SEARCH_BINS, centre + TONE_SEARCH_BINS + 1
    if low < TONE_LOBE_BINS or high + TONE_LOBE_BINS > spectrum.size:
        raise ValueError(f"tone at {wanted_hz:.4g} Hz lies outside the resampled band")
    wanted = lobes[low + int(np.argmax(spectrum[low:high]))]

    # OTHER TONE anywhere in its window
    low, high = int(math.ceil(lowest / bin_hz)), int(math.floor(highest / bin_hz)) + 1
    if high + TONE_LOBE_BINS > spectrum.size:
        raise ValueError(f"tone at {other_hz:.4g} Hz lies outside the resampled band")
    peak = low + int(np.argmax(spectrum[low:high]))
    other = lobes[peak]

    # FLOOR
    # The floor is the larger of the window's median bin, taken over a lobe, and the largest lobe of the
    # resampling error. That error is estimated as the linear resampling minus a cubic one, because
    # around the simulator's breakpoints the linear one makes spurs that stand far above the median and
    # would otherwise pass for tones. White noise tops its median by 10 dB in about one window in a
    # thousand, so a tone must stand 15 dB above the floor.
    rest = np.concatenate([spectrum[low:max(peak - TONE_LOBE_BINS, low)], spectrum[peak + TONE_LOBE_BINS + 1:high]])
    if rest.size < MIN_FLOOR_BINS:
        raise ValueError(f"{rest.size} bins beside the other tone, at least {MIN_FLOOR_BINS} needed for a floor")
    floor = max(float(np.median(rest)) * lobe.size, float(np.convolve(error, lobe, mode="same")[low:high].max()))
    if wanted <= 0 or floor <= 0:
        raise ValueError("the wanted tone or the floor has no power")
    threshold = floor * 10 ** (TONE_MARGIN_DB / 10)
    bound = other <= threshold
    return ToneRatio(ratio_db=10.0 * math.log10(wanted / (threshold if bound else other)), bound=bool(bound),
                     other_hz=peak * bin_hz, expected_hz=other_hz, span=span,
                     floor_db=10.0 * math.log10(wanted / floor))


def tone_ratio_db(time, signal, wanted_hz, other_hz, start, stop, span=OTHER_SPAN):
    """The figure of tone_ratio alone, in dB, whether measured or a bound."""
    return tone_ratio(time, signal, wanted_hz, other_hz, start, stop, span).ratio_db


def band_error(frequency_hz, band):
    """Why a run's frequency lies on the other band's side of the split between the bands, or None."""
    if band not in ("low", "high"):
        raise ValueError(f"unknown band {band!r}")
    if (frequency_hz < BAND_SPLIT_HZ) == (band == "low"):
        return None
    found = "low" if frequency_hz < BAND_SPLIT_HZ else "high"
    return (f"the {band} band runs at {frequency_hz / 1e9:.4f} GHz, in the {found} band's mode, "
            f"{'above' if band == 'low' else 'below'} {BAND_SPLIT_HZ / 1e9:.1f} GHz")


def check_band(frequency_hz, band):
    """Refuse a run whose frequency lies on the other band's side of the split between the bands."""
    error = band_error(frequency_hz, band)
    if error:
        raise ValueError(error)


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


def amplitude_excursion(time, signal, start, stop):
    """Largest cycle amplitude's distance from final, as a signed fraction of it, and its peak time.

    Cycles are taken between rising crossings within [start, stop], and the final
    amplitude is the mean of the last SETTLE_FINAL_CYCLES of them, as in settle_time.
    """
    time, signal = _interval(time, signal, start, stop)
    peaks, amplitudes = cycle_amplitudes(time, signal)
    if amplitudes.size < 2 * SETTLE_FINAL_CYCLES:
        raise ValueError(f"{amplitudes.size} cycles in the interval, at least {2 * SETTLE_FINAL_CYCLES} needed")
    final = amplitudes[-SETTLE_FINAL_CYCLES:].mean()
    if final <= 0:
        raise ValueError("no oscillation at the end of the interval")
    error = amplitudes / final - 1.0
    largest = int(np.argmax(np.abs(error)))
    return float(error[largest]), float(peaks[largest])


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

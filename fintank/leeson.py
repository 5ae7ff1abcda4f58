import math
import re
from dataclasses import dataclass, field

import numpy as np

from fintank import measure

BOLTZMANN = 1.380649e-23  # J/K


def tank_power(amplitude_v, resistance_ohm):
    """Signal power in W of a sine of peak amplitude_v across resistance_ohm, V^2 / (2 R)."""
    if resistance_ohm <= 0:
        raise ValueError("resistance must be positive")
    return amplitude_v ** 2 / (2.0 * resistance_ohm)


def phase_noise_dbc(offset_hz, carrier_hz, q_loaded, signal_power_w, noise_factor,
                    temperature_k=300.0, flicker_corner_hz=0.0):
    """Single-sideband phase noise in dBc/Hz at offset_hz from Leeson's model.

    L(fm) = 10 log10[(2 F k T / Ps) (1 + (f0 / (2 Q fm))^2) (1 + fc / fm)]

    D. B. Leeson, "A simple model of feedback oscillator noise spectrum",
    Proc. IEEE, vol. 54, no. 2, pp. 329-330, Feb. 1966.

    noise_factor is F as a ratio, not in dB. offset_hz may be an array.
    """
    offset = np.asarray(offset_hz, dtype=float)
    values = {
        "offset": offset, "carrier": carrier_hz, "loaded Q": q_loaded,
        "signal power": signal_power_w, "noise factor": noise_factor,
        "temperature": temperature_k,
    }
    for name, value in values.items():
        if np.any(np.asarray(value) <= 0) or not np.all(np.isfinite(value)):
            raise ValueError(f"{name} must be positive and finite")
    if flicker_corner_hz < 0:
        raise ValueError("flicker corner must not be negative")

    floor = 2.0 * noise_factor * BOLTZMANN * temperature_k / signal_power_w
    resonator = 1.0 + (carrier_hz / (2.0 * q_loaded * offset)) ** 2
    flicker = 1.0 + flicker_corner_hz / offset
    result = 10.0 * np.log10(floor * resonator * flicker)
    return float(result) if result.ndim == 0 else result


@dataclass
class Estimate:
    """A Leeson estimate at one offset and the carrier that it was taken from."""

    phase_noise_dbc: float
    frequency_hz: float
    amplitude_v: float
    signal_power_w: float


def running_estimate(time, signal, start, stop, resistance_ohm, q_loaded, noise_factor, offset_hz,
                     temperature_k=300.0, flicker_corner_hz=0.0, amplitude_start=None):
    """Leeson estimate of an oscillator whose carrier frequency and peak amplitude come from its waveform.

    The frequency is read over [start, stop] and the amplitude over [amplitude_start, stop], which may
    begin later to leave the swing time to settle. A waveform that is empty or ends before stop is refused.
    """
    frequency = measure.frequency(time, signal, start=start, stop=stop)
    amplitude = measure.amplitude(time, signal, start=start if amplitude_start is None else amplitude_start,
                                  stop=stop)
    power = tank_power(amplitude, resistance_ohm)
    value = phase_noise_dbc(offset_hz, frequency, q_loaded, power, noise_factor, temperature_k=temperature_k,
                            flicker_corner_hz=flicker_corner_hz)
    return Estimate(value, frequency, amplitude, power)


def noise_factor_from_db(noise_figure_db):
    """Noise factor as a ratio from a noise figure in dB."""
    return 10.0 ** (noise_figure_db / 10.0)


# NOISE PRINT
# ngspice 45 prints a resistor's parts after an underscore and a BSIM4 device's after a dot.
PART_SUFFIXES = {
    "_": {"thermal", "1overf"},
    ".": {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"},
}
SUM_TOLERANCE = 0.01


@dataclass
class NoisePrint:
    """One frequency of a .noise run: the totals and every device's own output noise, once."""

    frequency_hz: float
    inoise: float                                  # A/rtHz or V/rtHz, as the input source
    onoise: float                                  # V/rtHz at the output
    devices: dict                                  # device entry: its total output noise
    parts: dict = field(default_factory=dict)      # device entry: {part: output noise}

    def input_referred(self, output_density):
        """An output density moved to the input through the same transfer as the total."""
        return output_density * self.inoise / self.onoise


def split_part(name, names):
    """(device, part) when name is a part of another entry, otherwise None."""
    for separator, suffixes in PART_SUFFIXES.items():
        device, found, part = name.rpartition(separator)
        if found and device in names:
            if part not in suffixes:
                raise ValueError(f"unknown noise part {part!r} of {device}")
            return device, part
    return None


def read_noise_print(text):
    """Every line of a `print all` of a noise1 plot at one frequency."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        found = re.fullmatch(r"\s*(\S+)\s*=\s*([-+]?\d+(?:\.\d+)?[eE][-+]?\d+)\s*", line)
        if not found:
            raise ValueError(f"cannot read this line of the noise print: {line.strip()[:80]}")
        if found.group(1) in values:
            raise ValueError(f"{found.group(1)} printed twice")
        values[found.group(1)] = float(found.group(2))
    return noise_print(values)


def read_noise_sweep(text):
    """Every point of a noise1 plot written as an ASCII raw file, one NoisePrint a frequency."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + number].split()[1] for number in range(count)]
        numbers = " ".join(lines[lines.index("Values:", start + count) + 1:]).split()
    except (StopIteration, ValueError, IndexError) as error:
        raise ValueError(f"cannot read the raw file header: {error}") from None
    if count < 1 or points < 1 or len(numbers) != points * (count + 1):
        raise ValueError(f"{len(numbers)} numbers in the raw file for {points} points of {count} vectors")
    sweep = []
    for point in range(points):
        row = numbers[point * (count + 1):(point + 1) * (count + 1)]
        if int(row[0]) != point:
            raise ValueError(f"point {row[0]} where {point} was due in the raw file")
        sweep.append(noise_print({name: float(value) for name, value in zip(names, row[1:])}))
    return sweep


def noise_print(values):
    """Device totals and their parts, refused unless the totals add up to onoise in power."""
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in values:
            raise ValueError(f"no {name} in the noise print")
    entries = {name for name in values if name.startswith("onoise") and name != "onoise_spectrum"}
    devices, parts = {}, {}
    for name in sorted(entries):
        owner = split_part(name, entries)
        if owner:
            parts.setdefault(owner[0], {})[owner[1]] = values[name]
        else:
            devices[name] = values[name]
    if not devices:
        raise ValueError("no device entries in the noise print")
    if values["inoise_spectrum"] <= 0 or values["onoise_spectrum"] <= 0:
        raise ValueError("no noise in the noise print")

    # each total against its parts, and the totals against the output
    for device, found in parts.items():
        if not math.isclose(devices[device] ** 2, sum(value ** 2 for value in found.values()),
                            rel_tol=SUM_TOLERANCE, abs_tol=1e-60):
            raise ValueError(f"the parts of {device} do not add up to its total")
    total = sum(value ** 2 for value in devices.values())
    if not math.isclose(total, values["onoise_spectrum"] ** 2, rel_tol=SUM_TOLERANCE):
        raise ValueError(f"device entries add up to {math.sqrt(total):.4e} against onoise_spectrum "
                         f"{values['onoise_spectrum']:.4e}")
    return NoisePrint(values["frequency"], values["inoise_spectrum"], values["onoise_spectrum"], devices, parts)


# NOISE FACTOR
def noise_factor(inoise_a, resistance_ohm, temperature_k):
    """Total noise current at the port over the noise current of the tank's whole loss, 4 k T / R."""
    if inoise_a <= 0 or resistance_ohm <= 0 or temperature_k <= 0:
        raise ValueError("noise, resistance and temperature must be positive")
    return inoise_a ** 2 * resistance_ohm / (4.0 * BOLTZMANN * temperature_k)


def tail_noise_factor(gamma_gm_s, resistance_ohm):
    """Rael and Abidi's tail term, gamma (4/9) gm R, from the tank's differential resistance.

    Their R is one side's resistance, from a drain to the centre tap, so half of the differential
    resistance that the port's .ac gives.
    """
    if gamma_gm_s < 0 or resistance_ohm <= 0:
        raise ValueError("tail gamma gm must not be negative and resistance must be positive")
    return gamma_gm_s * 4.0 / 9.0 * resistance_ohm / 2.0


def flicker_corner(frequency_hz, flicker_density, white_density):
    """Frequency where the flicker density falls to the white density, log-log between points."""
    frequency = np.asarray(frequency_hz, dtype=float)
    ratio = np.asarray(flicker_density, dtype=float) / np.asarray(white_density, dtype=float)
    if frequency.size < 2 or frequency.shape != ratio.shape or np.any(frequency <= 0) or np.any(ratio <= 0) \
            or not np.all(np.isfinite(ratio)):
        raise ValueError("flicker corner needs positive, finite spectra on one frequency grid")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise")
    above = ratio >= 1.0
    if not above[0] or above[-1]:
        raise ValueError(f"no flicker corner between {frequency[0]:.3g} and {frequency[-1]:.3g} Hz")
    last = int(np.nonzero(above)[0][-1])
    low, high = np.log(frequency[last:last + 2]), np.log(ratio[last:last + 2])
    return float(np.exp(low[0] + (0.0 - high[0]) * (low[1] - low[0]) / (high[1] - high[0])))


# PUSHING
def pushing_noise(offset_hz, pushing_hz_per_a, current_density_a2_hz):
    """Single-sideband phase noise as a ratio, K^2 S_i / (2 fm^2), of a slow current noise through the pushing K.

    Narrow-band FM of a frequency noise K^2 S_i (Hz^2/Hz). Only the size of K counts, so a falling
    frequency with current is as good as a rising one. offset_hz and current_density_a2_hz may be arrays.
    """
    offset = np.asarray(offset_hz, dtype=float)
    density = np.asarray(current_density_a2_hz, dtype=float)
    if not math.isfinite(pushing_hz_per_a) or pushing_hz_per_a == 0:
        raise ValueError("pushing must be finite and not zero")
    if np.any(offset <= 0) or not np.all(np.isfinite(offset)):
        raise ValueError("offset must be positive and finite")
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise ValueError("current noise density must be positive and finite")
    result = pushing_hz_per_a ** 2 * density / (2.0 * offset ** 2)
    return float(result) if result.ndim == 0 else result


def pushing_noise_dbc(offset_hz, pushing_hz_per_a, current_density_a2_hz):
    return 10.0 * np.log10(pushing_noise(offset_hz, pushing_hz_per_a, current_density_a2_hz))


def pushing_corner(offset_hz, pushing_ratio, white_ratio):
    """Leeson's fc that makes (1 + fc / fm) add the pushing noise to the white estimate at offset_hz, both as ratios."""
    values = {"offset": offset_hz, "pushing noise": pushing_ratio, "white noise": white_ratio}
    for name, value in values.items():
        if not value > 0 or not math.isfinite(value):
            raise ValueError(f"{name} must be positive and finite")
    return offset_hz * pushing_ratio / white_ratio

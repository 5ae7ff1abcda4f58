import numpy as np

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


def noise_factor_from_db(noise_figure_db):
    """Noise factor as a ratio from a noise figure in dB."""
    return 10.0 ** (noise_figure_db / 10.0)

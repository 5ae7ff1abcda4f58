"""Leeson phase-noise estimate of one band from .noise device densities and the loaded tank, worst of codes 0, 8 and 15."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fintank import leeson, measure  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
from oscillator import header, oscillator, run  # noqa: E402

OFFSET_HZ = 1e6
CODES = (0, 8, 15)

TRANSIENT = """pn transient
{circuit}
ikick p1n p1p pwl(0 0 1n 0 1.05n 25u 1.1n 0)
.control
set num_threads=1
save {port_p} {port_n}
tran 5p 45n 0 5p
let tank = v({port_p})-v({port_n})
wrdata {out} tank
.endc
.end
"""

SMALL_SIGNAL = """pn small signal
{circuit}
iin {port_n} {port_p} dc 0 ac 1
.control
set num_threads=1
ac lin 2001 {start} {stop}
let z = v({port_p})-v({port_n})
let magnitude = mag(z)
let phase = cph(z)
wrdata {out_ac} magnitude phase
noise v({port_p},{port_n}) iin lin 1 {f0} {f0} 1
setplot noise1
print all > {out_noise}
.endc
.end
"""


def noise_densities(path):
    densities = {}
    for line in path.read_text().splitlines():
        found = re.match(r"^(\S+)\s*=\s*([-+0-9.eE]+)", line)
        if found:
            densities[found.group(1)] = float(found.group(2))
    if "onoise_spectrum" not in densities:
        raise ValueError(f"no output noise in {path}")
    return densities


def tank_noise_factor(densities):
    """F as the total output noise over the part that the transformer's resistors make."""
    tank_noise = sum(value ** 2 for name, value in densities.items()
                     if re.match(r"^onoise_r\.xt\.r\w+$", name))
    if tank_noise <= 0:
        raise ValueError("no tank resistor noise found in the noise analysis")
    return densities["onoise_spectrum"] ** 2 / tank_noise


def estimate(code, band, work):
    port_p, port_n = ("p1p", "p1n") if band == "high" else ("s2p", "s2n")

    # AMPLITUDE AND FREQUENCY from the running oscillator
    circuit = header() + oscillator("", band, code)
    wave = work / f"tran_{band}_{code}.txt"
    run(TRANSIENT.format(circuit=circuit, port_p=port_p, port_n=port_n, out=wave), work / f"tran_{band}_{code}.sp", wave)
    time, (tank,) = measure.read_wrdata(wave, 1)
    f0 = measure.frequency(time, tank, start=30e-9, stop=time[-1])
    amplitude = measure.amplitude(time, tank, start=35e-9, stop=time[-1])

    # TANK LOSS with the tails off, and DEVICE NOISE at the balanced bias point
    ac_path = work / f"ac_{band}_{code}.txt"
    noise_path = work / f"noise_{band}_{code}.txt"
    quiet = header() + oscillator("", band, code, enable=False)
    run(SMALL_SIGNAL.format(circuit=quiet, port_p=port_p, port_n=port_n, start=0.8 * f0, stop=1.2 * f0,
                            f0=f0, out_ac=ac_path, out_noise=work / "unused.txt"), work / f"ac_{band}_{code}.sp", ac_path)
    frequency, (magnitude, phase) = measure.read_wrdata(ac_path, 2)
    peak = int(np.argmax(magnitude))
    if peak in (0, len(frequency) - 1):
        raise ValueError(f"no tank resonance near {f0 / 1e9:.3f} GHz")
    resistance = magnitude[peak]
    slope = np.gradient(np.unwrap(phase), frequency)[peak]
    q_loaded = abs(slope) * frequency[peak] / 2

    running = header() + oscillator("", band, code)
    run(SMALL_SIGNAL.format(circuit=running, port_p=port_p, port_n=port_n, start=0.8 * f0, stop=1.2 * f0,
                            f0=f0, out_ac=work / "unused_ac.txt", out_noise=noise_path), work / f"noise_{band}_{code}.sp", noise_path)
    noise_factor = tank_noise_factor(noise_densities(noise_path))

    power = leeson.tank_power(amplitude, resistance)
    pn = leeson.phase_noise_dbc(OFFSET_HZ, f0, q_loaded, power, noise_factor,
                                temperature_k=float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15)
    return {"code": code, "pn_dbc": pn, "f0_ghz": f0 / 1e9, "q_loaded": q_loaded, "amplitude_v": amplitude,
            "resistance_ohm": resistance, "noise_factor": noise_factor}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", choices=["low", "high"], required=True)
    args = parser.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    results = [estimate(code, args.band, work) for code in CODES]
    for result in results:
        print(f"code {result['code']}: {result['pn_dbc']:.2f} dBc/Hz at {result['f0_ghz']:.4f} GHz, "
              f"Q {result['q_loaded']:.2f}, {result['amplitude_v']:.3f} V peak, {result['resistance_ohm']:.1f} ohm, "
              f"F {result['noise_factor']:.2f}")
    worst = max(results, key=lambda result: result["pn_dbc"])
    print(f"pn_dbc = {worst['pn_dbc']:.2f}")
    print(f"pn_code = {worst['code']}")
    print(f"q_loaded = {worst['q_loaded']:.3f}")
    print(f"amplitude_v = {worst['amplitude_v']:.4f}")
    print(f"noise_factor = {worst['noise_factor']:.3f}")


if __name__ == "__main__":
    main()

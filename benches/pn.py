"""Leeson phase-noise estimate of one band from .noise device densities and the loaded tank, worst of codes 0, 8 and 15."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fintank import leeson, measure  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
from oscillator import flatten, header, oscillator, read_subcircuits, run  # noqa: E402

OFFSET_HZ = 1e6
CODES = (0, 8, 15)
SWEEP = "dec 10 1k 1g 1"
GROUPS = ("tank resistors", "pair", "tail", "banks", "varactors", "buffer", "bias", "control pins", "other")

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

# A test current into a node that carries no DC current leaves the bias point as it is.
LOW_FREQUENCY = """pn low-frequency noise
{circuit}
itest {minus} {plus} dc 0 ac 1
.control
set num_threads=1
set filetype=ascii
noise {output} itest {sweep}
setplot noise1
write {out} all
.endc
.end
"""


# DEVICES OF THE RUNNING OSCILLATOR
def core_devices(band):
    """The active pair's and tail's instance names below xcore, and the tail's drain node, from their connections.

    The core's nets are taken from its instance line, so a lead model between the transformer and
    the core moves nothing here.
    """
    line = next(line for line in oscillator("", band, 8).splitlines() if line.startswith("xcore "))
    connections = line.split()[1:-1]
    subcircuits = read_subcircuits(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    devices, _ = flatten(subcircuits, "fintank_core", "xcore", connections)
    ground, all_ports, bias_pins = connections[1], set(connections[2:6]), connections[6:8]
    ports = set(connections[2:4]) if band == "high" else set(connections[4:6])
    bias = bias_pins[0] if band == "high" else bias_pins[1]
    pair, pairs, tails, varactors = [], [], [], []
    tail = node = None
    for name, model_name, (drain, gate, source, _) in devices:
        if "pfet" in model_name:
            varactors.append(name)
        elif gate in all_ports and {drain, source} & all_ports:
            pairs.append(name)
            if gate in ports:
                pair.append(name)
        elif gate in bias_pins:
            tails.append(name)
            if gate == bias:
                tail, node = name, drain if source == ground else source
    if len(pair) != 2 or tail is None:
        raise ValueError(f"found {len(pair)} pair devices and tail {tail} on the {band} band's port")
    return {"pair": pair, "pairs": pairs, "tail": tail, "tails": tails, "varactors": varactors, "tail_node": node}


def instance(entry):
    """Instance path of a noise entry: onoise.m.xcore.x12.msky130_fd_pr__nfet_01v8 is xcore.x12."""
    if entry.startswith("onoise.m."):
        return entry[len("onoise.m."):].rpartition(".")[0]
    if entry.startswith("onoise_r."):
        return entry[len("onoise_r."):]
    return entry[len("onoise_"):]


def group_of(entry, core):
    path = instance(entry)
    top = path.split(".")[0]
    if top in ("xt", "xleads"):
        return "tank resistors"
    if top == "xbuffer":
        return "buffer"
    if top == "xbias":
        return "bias"
    if "." not in path:
        return "control pins"
    if top != "xcore":
        return "other"
    if path in core["pairs"]:
        return "pair"
    if path in core["tails"]:
        return "tail"
    if path in core["varactors"]:
        return "varactors"
    return "banks"


def entry_of(noise, path):
    found = [name for name in noise.devices if instance(name) == path]
    if len(found) != 1:
        raise ValueError(f"{len(found)} noise entries for {path}")
    return found[0]


def flicker_and_white(noise, paths):
    """Input-referred flicker and white power of some devices at one frequency."""
    flicker = white = 0.0
    for path in paths:
        name = entry_of(noise, path)
        one_over_f = noise.parts[name]["1overf"]
        flicker += noise.input_referred(one_over_f) ** 2
        white += noise.input_referred(noise.devices[name]) ** 2 - noise.input_referred(one_over_f) ** 2
    return flicker, white


def corner_of(sweep, paths):
    frequency = [noise.frequency_hz for noise in sweep]
    flicker, white = zip(*(flicker_and_white(noise, paths) for noise in sweep))
    return leeson.flicker_corner(frequency, flicker, white)


# NOISE FACTOR AND FLICKER CORNER
def noise_terms(work, band, code, f0, temperature_k, tag):
    """Tank resistance and Q with the tails off, then F, the tail term and the flicker corner of the running core.

    Every noise figure is a current at the port over 4 k T / R, so leads or any other loss added
    between the transformer and the core count as tank loss without being named.
    """
    port_p, port_n = ("p1p", "p1n") if band == "high" else ("s2p", "s2n")
    core = core_devices(band)

    # tank loss with the tails off
    ac_path = work / f"ac_{tag}.txt"
    quiet = header() + oscillator("", band, code, enable=False)
    run(SMALL_SIGNAL.format(circuit=quiet, port_p=port_p, port_n=port_n, start=0.8 * f0, stop=1.2 * f0,
                            f0=f0, out_ac=ac_path, out_noise=work / f"unused_{tag}.txt"), work / f"ac_{tag}.sp", ac_path)
    frequency, (magnitude, phase) = measure.read_wrdata(ac_path, 2)
    peak = int(np.argmax(magnitude))
    if peak in (0, len(frequency) - 1):
        raise ValueError(f"no tank resonance near {f0 / 1e9:.3f} GHz")
    resistance = float(magnitude[peak])
    q_loaded = float(abs(np.gradient(np.unwrap(phase), frequency)[peak]) * frequency[peak] / 2)

    # every device at the balanced bias point, referred to the port
    running = header() + oscillator("", band, code)
    noise_path = work / f"noise_{tag}.txt"
    run(SMALL_SIGNAL.format(circuit=running, port_p=port_p, port_n=port_n, start=0.8 * f0, stop=1.2 * f0,
                            f0=f0, out_ac=work / f"unused_ac_{tag}.txt", out_noise=noise_path),
        work / f"noise_{tag}.sp", noise_path)
    noise = leeson.read_noise_print(noise_path.read_text())
    factor = leeson.noise_factor(noise.inoise, resistance, temperature_k)
    groups = dict.fromkeys(GROUPS, 0.0)
    for name, density in noise.devices.items():
        groups[group_of(name, core)] += factor * density ** 2 / noise.onoise ** 2

    # pair flicker at the port, tail flicker and drain noise at its own node
    pair_path = work / f"pair_sweep_{tag}.raw"
    run(LOW_FREQUENCY.format(circuit=running, plus=port_p, minus=port_n, output=f"v({port_p},{port_n})",
                             sweep=SWEEP, out=pair_path), work / f"pair_sweep_{tag}.sp", pair_path)
    pair_sweep = leeson.read_noise_sweep(pair_path.read_text())
    tail_path = work / f"tail_sweep_{tag}.raw"
    run(LOW_FREQUENCY.format(circuit=running, plus=core["tail_node"], minus="0", output=f"v({core['tail_node']})",
                             sweep=SWEEP, out=tail_path), work / f"tail_sweep_{tag}.sp", tail_path)
    tail_sweep = leeson.read_noise_sweep(tail_path.read_text())

    # The pair's slow noise meets a winding shorted by its centre tap and shifts both switching
    # instants alike, so the tail's corner is the one that sets the 1/f^3 region. The pair's is printed.
    pair_corner = corner_of(pair_sweep, core["pair"])
    tail_corner = corner_of(tail_sweep, [core["tail"]])

    # The tail's channel noise is white, so 100 MHz stands for the noise near 2 f0 and keeps clear of
    # the tail node's capacitance.
    white = min(tail_sweep, key=lambda noise: abs(np.log(noise.frequency_hz / 1e8)))
    drain_density = white.input_referred(white.parts[entry_of(white, core["tail"])]["id"])
    gamma_gm = drain_density ** 2 / (4 * leeson.BOLTZMANN * temperature_k)
    tail_factor = leeson.tail_noise_factor(gamma_gm, resistance)

    return {"resistance_ohm": resistance, "q_loaded": q_loaded, "inoise_a": noise.inoise,
            "noise_factor_no_tail": factor, "tail_factor": tail_factor, "noise_factor": factor + tail_factor,
            "gamma_gm_s": gamma_gm, "pair_corner_hz": pair_corner, "tail_corner_hz": tail_corner,
            "flicker_corner_hz": tail_corner, "groups": groups}


def estimate(code, band, work, temperature_k):
    port_p, port_n = ("p1p", "p1n") if band == "high" else ("s2p", "s2n")

    # AMPLITUDE AND FREQUENCY from the running oscillator
    circuit = header() + oscillator("", band, code)
    wave = work / f"tran_{band}_{code}.txt"
    run(TRANSIENT.format(circuit=circuit, port_p=port_p, port_n=port_n, out=wave), work / f"tran_{band}_{code}.sp", wave)
    time, (tank,) = measure.read_wrdata(wave, 1)
    f0 = measure.frequency(time, tank, start=30e-9, stop=time[-1])
    amplitude = measure.amplitude(time, tank, start=35e-9, stop=time[-1])

    terms = noise_terms(work, band, code, f0, temperature_k, f"{band}_{code}")
    power = leeson.tank_power(amplitude, terms["resistance_ohm"])
    pn = leeson.phase_noise_dbc(OFFSET_HZ, f0, terms["q_loaded"], power, terms["noise_factor"],
                                temperature_k=temperature_k, flicker_corner_hz=terms["flicker_corner_hz"])
    pn_no_tail = leeson.phase_noise_dbc(OFFSET_HZ, f0, terms["q_loaded"], power, terms["noise_factor_no_tail"],
                                        temperature_k=temperature_k)
    return dict(terms, code=code, pn_dbc=pn, pn_no_tail_dbc=pn_no_tail, f0_ghz=f0 / 1e9, amplitude_v=amplitude)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", choices=["low", "high"], required=True)
    args = parser.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    temperature_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    results = [estimate(code, args.band, work, temperature_k) for code in CODES]

    print("Leeson estimate at 1 MHz from .noise at the balanced bias point, not a periodic noise analysis")
    for result in results:
        print(f"code {result['code']}: {result['pn_dbc']:.2f} dBc/Hz at {result['f0_ghz']:.4f} GHz, "
              f"Q {result['q_loaded']:.2f}, {result['amplitude_v']:.3f} V peak, {result['resistance_ohm']:.1f} ohm, "
              f"F {result['noise_factor_no_tail']:.2f}, with tail {result['noise_factor']:.2f}, "
              f"flicker corner {result['flicker_corner_hz'] / 1e3:.1f} kHz")
        print(f"  tail gamma gm {result['gamma_gm_s'] * 1e3:.2f} mS, tail term {result['tail_factor']:.3f}, "
              f"corner of the pair {result['pair_corner_hz'] / 1e3:.1f} kHz and of the tail "
              f"{result['tail_corner_hz'] / 1e3:.1f} kHz, without tail and corner {result['pn_no_tail_dbc']:.2f} dBc/Hz")
        print("  F by group: " + ", ".join(f"{group} {share:.3f}" for group, share in result["groups"].items()
                                           if share > 0))
    worst = max(results, key=lambda result: result["pn_dbc"])
    print(f"pn_dbc = {worst['pn_dbc']:.2f}")
    print(f"pn_code = {worst['code']}")
    print(f"pn_no_tail_dbc = {worst['pn_no_tail_dbc']:.2f}")
    print(f"noise_factor = {worst['noise_factor']:.3f}")
    print(f"noise_factor_no_tail = {worst['noise_factor_no_tail']:.3f}")
    print(f"tail_factor = {worst['tail_factor']:.3f}")
    print(f"flicker_corner_khz = {worst['flicker_corner_hz'] / 1e3:.2f}")
    print(f"q_loaded = {worst['q_loaded']:.3f}")
    print(f"amplitude_v = {worst['amplitude_v']:.4f}")
    print(f"resistance_ohm = {worst['resistance_ohm']:.1f}")


if __name__ == "__main__":
    main()

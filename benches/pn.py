"""Leeson phase-noise estimate of one band from .noise device densities, the loaded tank and the pushing, worst of codes 0, 8 and 15."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fintank import leeson, measure  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
from oscillator import copies_transient, flatten, header, oscillator, read_subcircuits, run  # noqa: E402

OFFSET_HZ = 1e6
CODES = (0, 8, 15)
TAIL_STEP_A = 0.5625e-3     # one step of TP or TS
TEST_FRACTION = 0.04        # pushing test current over the tail current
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
FREQUENCY_START = 30e-9
AMPLITUDE_START = 35e-9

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

# One copy without a test current, one with the pair's current raised, one with it lowered and one with DC
# current moved from one half of the winding to the other.
PUSHING_COPIES = ("_zero", "_up", "_down", "_moved")
# The varactor swing is rectified onto VCAL, which settles with about 45 ns, and K read while it
# drifts comes out some 9% high. Two windows after more than three time constants are compared.
PUSHING_WINDOWS = ((160e-9, 210e-9), (210e-9, 260e-9))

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


def tail_current(band):
    """The active tail's nominal current at the operating point's tail codes."""
    code = 3 if band == "high" else 1
    return TAIL_STEP_A * (code + 4)


# PUSHING
def pushing(work, band, code, tag):
    """df/dI of the pair's total current by a central difference of two test currents at the tail node,
    the mean of two windows in which the amplitude and VCAL have settled.

    A current drawn from the tail node to VSS adds to the current that the pair carries, because the
    tail device still sinks its own. The moved copy passes the same current from the p drain to the
    tail node and on to the n drain, which moves DC current from one half of the winding to the other
    and leaves the pair's own current as it is.
    """
    port_p, port_n = ("p1p", "p1n") if band == "high" else ("s2p", "s2n")
    drain_p, drain_n = ("c1p", "c1n") if band == "high" else ("c2p", "c2n")
    core = core_devices(band)
    step = TEST_FRACTION * tail_current(band)
    node = core["tail_node"]
    if not node.startswith("xcore."):
        raise ValueError(f"tail node {node} is not inside the core")

    def tail_node(copy):
        return "xcore" + copy + node[len("xcore"):]

    circuit = header() + "".join(oscillator(copy, band, code) for copy in PUSHING_COPIES)
    sources = [f"ikick{copy} p1n{copy} p1p{copy} pwl(0 0 1n 0 1.05n 25u 1.1n 0)" for copy in PUSHING_COPIES]
    sources += [f"itest_up {tail_node('_up')} 0 dc {step:.6g}",
                f"itest_down 0 {tail_node('_down')} dc {step:.6g}",
                f"itest_moved_p {drain_p}_moved {tail_node('_moved')} dc {step:.6g}",
                f"itest_moved_n {tail_node('_moved')} {drain_n}_moved dc {step:.6g}"]
    out = work / f"pushing_{tag}.txt"
    tanks = {f"tank{copy}": (f"{port_p}{copy}", f"{port_n}{copy}") for copy in PUSHING_COPIES}
    stop = PUSHING_WINDOWS[-1][1]
    run(copies_transient("pn pushing", circuit, sources, tanks, f"{stop * 1e9:g}n", out, nodes=["vcal_zero"]),
        work / f"pushing_{tag}.sp", out)
    time, columns = measure.read_wrdata(out, len(PUSHING_COPIES) + 1)
    waves, vcal = columns[:-1], columns[-1]
    if time[-1] < stop * (1 - 1e-6):
        raise ValueError(f"the pushing run ends at {time[-1] * 1e9:.1f} ns, before {stop * 1e9:.0f} ns")

    windows = []
    for start, end in PUSHING_WINDOWS:
        frequency = {copy: measure.frequency(time, tank, start=start, stop=end) for copy, tank in zip(PUSHING_COPIES, waves)}
        amplitude = {copy: measure.amplitude(time, tank, start=start, stop=end) for copy, tank in zip(PUSHING_COPIES, waves)}
        windows.append({"frequency": frequency, "amplitude": amplitude,
                        "slope": (frequency["_up"] - frequency["_down"]) / (2 * step),
                        "vcal": measure.average(time, vcal, start=start, stop=end)})
    if any(window["slope"] == 0 for window in windows):
        raise ValueError("the test currents did not move the frequency")
    frequency, amplitude = windows[-1]["frequency"], windows[-1]["amplitude"]
    slope = 0.5 * (windows[0]["slope"] + windows[1]["slope"])
    return {"pushing_hz_per_a": slope, "step_a": step, "pushing_frequency_hz": frequency["_zero"],
            "pushing_windows_hz_per_a": [window["slope"] for window in windows],
            "vcal_drift_v": windows[1]["vcal"] - windows[0]["vcal"],
            "rise_hz_per_a": (frequency["_up"] - frequency["_zero"]) / step,
            "fall_hz_per_a": (frequency["_zero"] - frequency["_down"]) / step,
            "moved_hz_per_a": (frequency["_moved"] - frequency["_zero"]) / step,
            "amplitude_slope_v_per_a": (amplitude["_up"] - amplitude["_down"]) / (2 * step),
            "pushing_amplitude_v": amplitude["_zero"]}


# TAIL CURRENT NOISE
def tail_current_noise(sweep, core):
    """Noise density of the current that the pair draws in total, A^2/Hz, at every point of the tail node's sweep.

    A test current at the tail node stands where the tail's drain noise is, so each device's entry
    referred to it is a current. The tail's own noise adds to the bias cell's, which reaches the
    tail through its gate. The pair is left out because its noise only moves current between the
    sides while the tail holds the sum.
    """
    tail = entry_of(sweep[0], core["tail"])
    bias = [name for name in sweep[0].devices if group_of(name, core) == "bias"]
    if not bias:
        raise ValueError("no bias cell entries in the tail node's noise sweep")
    result = {"frequency_hz": [], "tail_device": [], "bias": [], "flicker": [], "total": []}
    for noise in sweep:
        def power(name, part=None):
            density = noise.devices[name] if part is None else noise.parts[name]["1overf"]
            return noise.input_referred(density) ** 2

        own = power(tail)
        from_bias = sum(power(name) for name in bias)
        result["frequency_hz"].append(noise.frequency_hz)
        result["tail_device"].append(own)
        result["bias"].append(from_bias)
        result["flicker"].append(power(tail, "1overf") + sum(power(name, "1overf") for name in bias))
        result["total"].append(own + from_bias)
    return {key: np.array(values) for key, values in result.items()}


def at_offset(spectrum, key, offset_hz=OFFSET_HZ):
    """One column of a spectrum at offset_hz, log-log between its points."""
    frequency = spectrum["frequency_hz"]
    if not frequency[0] <= offset_hz <= frequency[-1]:
        raise ValueError(f"{offset_hz:.3g} Hz is outside the sweep")
    return float(np.exp(np.interp(np.log(offset_hz), np.log(frequency), np.log(spectrum[key]))))


# NOISE FACTOR AND FLICKER CORNER
def noise_terms(work, band, code, f0, temperature_k, tag):
    """Tank resistance and Q with the tails off, then F, the tail term and the tail's current noise of the running core.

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

    # device corners, for information only
    pair_corner = corner_of(pair_sweep, core["pair"])
    tail_corner = corner_of(tail_sweep, [core["tail"]])

    # the slow current noise that the pushing turns into frequency noise
    tail_noise = tail_current_noise(tail_sweep, core)
    np.savetxt(work / f"tail_noise_{tag}.txt", np.column_stack([tail_noise[key] for key in
               ("frequency_hz", "tail_device", "bias", "flicker", "total")]),
               header="frequency_hz tail_device_a2_hz bias_a2_hz flicker_a2_hz total_a2_hz")

    # The tail's channel noise is white, so 100 MHz stands for the noise near 2 f0 and keeps clear of
    # the tail node's capacitance.
    white = min(tail_sweep, key=lambda noise: abs(np.log(noise.frequency_hz / 1e8)))
    drain_density = white.input_referred(white.parts[entry_of(white, core["tail"])]["id"])
    gamma_gm = drain_density ** 2 / (4 * leeson.BOLTZMANN * temperature_k)
    tail_factor = leeson.tail_noise_factor(gamma_gm, resistance)

    return {"resistance_ohm": resistance, "q_loaded": q_loaded, "inoise_a": noise.inoise,
            "noise_factor_no_tail": factor, "tail_factor": tail_factor, "noise_factor": factor + tail_factor,
            "gamma_gm_s": gamma_gm, "pair_corner_hz": pair_corner, "tail_corner_hz": tail_corner,
            "tail_noise": tail_noise, "groups": groups}


def pushing_terms(terms, pushing_hz_per_a, white_dbc, offset_hz=OFFSET_HZ):
    """Pushing noise at the offset and the flicker corner that adds it to the white estimate."""
    density = at_offset(terms["tail_noise"], "total", offset_hz)
    pushed = leeson.pushing_noise(offset_hz, pushing_hz_per_a, density)
    corner = leeson.pushing_corner(offset_hz, pushed, 10 ** (white_dbc / 10))
    return {"tail_noise_a2_hz": density, "bias_noise_a2_hz": at_offset(terms["tail_noise"], "bias", offset_hz),
            "flicker_share": at_offset(terms["tail_noise"], "flicker", offset_hz) / density,
            "tail_device_share": at_offset(terms["tail_noise"], "tail_device", offset_hz) / density,
            "pushing_dbc": 10 * np.log10(pushed), "flicker_corner_hz": corner}


def estimate(code, band, work, temperature_k):
    port_p, port_n = ("p1p", "p1n") if band == "high" else ("s2p", "s2n")

    # AMPLITUDE AND FREQUENCY from the running oscillator
    circuit = header() + oscillator("", band, code)
    wave = work / f"tran_{band}_{code}.txt"
    run(TRANSIENT.format(circuit=circuit, port_p=port_p, port_n=port_n, out=wave), work / f"tran_{band}_{code}.sp", wave)
    time, (tank,) = measure.read_wrdata(wave, 1)
    stop = measure.tran_stop(TRANSIENT)
    f0 = measure.frequency(time, tank, start=FREQUENCY_START, stop=stop)

    terms = noise_terms(work, band, code, f0, temperature_k, f"{band}_{code}")
    push = pushing(work, band, code, f"{band}_{code}")

    def leeson_at(noise_factor, flicker_corner_hz=0.0):
        return leeson.running_estimate(time, tank, FREQUENCY_START, stop, terms["resistance_ohm"], terms["q_loaded"],
                                       noise_factor, OFFSET_HZ, temperature_k=temperature_k,
                                       flicker_corner_hz=flicker_corner_hz, amplitude_start=AMPLITUDE_START)

    white = leeson_at(terms["noise_factor"])
    pushed = pushing_terms(terms, push["pushing_hz_per_a"], white.phase_noise_dbc)
    pn = leeson_at(terms["noise_factor"], pushed["flicker_corner_hz"])
    pn_no_tail = leeson_at(terms["noise_factor_no_tail"])
    return dict(terms, **push, **pushed, code=code, pn_dbc=pn.phase_noise_dbc, pn_white_dbc=white.phase_noise_dbc,
                pn_no_tail_dbc=pn_no_tail.phase_noise_dbc, f0_ghz=white.frequency_hz / 1e9,
                amplitude_v=white.amplitude_v)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", choices=["low", "high"], required=True)
    args = parser.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    temperature_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    results = [estimate(code, args.band, work, temperature_k) for code in CODES]

    print("Leeson estimate at 1 MHz from .noise at the balanced bias point, not a periodic noise analysis, "
          "with the tail's slow noise through the pushing")
    for result in results:
        print(f"code {result['code']}: {result['pn_dbc']:.2f} dBc/Hz at {result['f0_ghz']:.4f} GHz, "
              f"Q {result['q_loaded']:.2f}, {result['amplitude_v']:.3f} V peak, {result['resistance_ohm']:.1f} ohm, "
              f"F {result['noise_factor_no_tail']:.2f}, with tail {result['noise_factor']:.2f}, "
              f"flicker corner {result['flicker_corner_hz'] / 1e3:.1f} kHz")
        print(f"  white {result['pn_white_dbc']:.2f} dBc/Hz, pushing {result['pushing_dbc']:.2f} dBc/Hz, "
              f"without tail term and pushing {result['pn_no_tail_dbc']:.2f} dBc/Hz")
        print(f"  pushing {result['pushing_hz_per_a'] / 1e9:.3f} MHz/mA from +-{result['step_a'] * 1e6:.1f} uA "
              f"(rise {result['rise_hz_per_a'] / 1e9:.3f}, fall {result['fall_hz_per_a'] / 1e9:.3f}, "
              f"moved between the sides {result['moved_hz_per_a'] / 1e9:.4f} MHz/mA), "
              f"swing {result['amplitude_slope_v_per_a']:.1f} V/A")
        first, second = result["pushing_windows_hz_per_a"]
        print(f"  pushing in the two windows {first / 1e9:.4f} and {second / 1e9:.4f} MHz/mA "
              f"({(second - first) / 1e9:+.4f} MHz/mA), VCAL moved {result['vcal_drift_v'] * 1e3:+.3f} mV between them")
        print(f"  tail current noise {np.sqrt(result['tail_noise_a2_hz']) * 1e12:.1f} pA/rtHz at 1 MHz, "
              f"{result['flicker_share'] * 100:.1f} % flicker, tail device {result['tail_device_share'] * 100:.1f} %, "
              f"bias cell {(1 - result['tail_device_share']) * 100:.1f} %")
        print(f"  tail gamma gm {result['gamma_gm_s'] * 1e3:.2f} mS, tail term {result['tail_factor']:.3f}, "
              f"device corner of the pair {result['pair_corner_hz'] / 1e3:.1f} kHz and of the tail "
              f"{result['tail_corner_hz'] / 1e3:.1f} kHz")
        print("  F by group: " + ", ".join(f"{group} {share:.3f}" for group, share in result["groups"].items()
                                           if share > 0))
    worst = max(results, key=lambda result: result["pn_dbc"])
    print(f"pn_dbc = {worst['pn_dbc']:.2f}")
    print(f"pn_code = {worst['code']}")
    print(f"pn_white_dbc = {worst['pn_white_dbc']:.2f}")
    print(f"pn_pushing_dbc = {worst['pushing_dbc']:.2f}")
    print(f"pn_no_tail_dbc = {worst['pn_no_tail_dbc']:.2f}")
    print(f"pushing_mhz_per_ma = {worst['pushing_hz_per_a'] / 1e9:.4f}")
    print(f"pushing_window_change_mhz_per_ma = "
          f"{max(abs(second - first) for first, second in (result['pushing_windows_hz_per_a'] for result in results)) / 1e9:.4f}")
    print(f"vcal_drift_mv = {max(abs(result['vcal_drift_v']) for result in results) * 1e3:.4f}")
    print(f"tail_noise_pa = {np.sqrt(worst['tail_noise_a2_hz']) * 1e12:.2f}")
    print(f"bias_noise_pa = {max(np.sqrt(result['bias_noise_a2_hz']) for result in results) * 1e12:.2f}")
    print(f"flicker_corner_khz = {worst['flicker_corner_hz'] / 1e3:.2f}")
    print(f"tail_device_corner_khz = {worst['tail_corner_hz'] / 1e3:.2f}")
    print(f"pair_device_corner_khz = {worst['pair_corner_hz'] / 1e3:.2f}")
    print(f"noise_factor = {worst['noise_factor']:.3f}")
    print(f"noise_factor_no_tail = {worst['noise_factor_no_tail']:.3f}")
    print(f"tail_factor = {worst['tail_factor']:.3f}")
    print(f"q_loaded = {worst['q_loaded']:.3f}")
    print(f"amplitude_v = {worst['amplitude_v']:.4f}")
    print(f"resistance_ohm = {worst['resistance_ohm']:.1f}")


if __name__ == "__main__":
    main()

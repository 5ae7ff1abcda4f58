import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from fintank import measure, model  # noqa: E402
from oscillator import copies_transient, header, oscillator, run  # noqa: E402
import pn  # noqa: E402
from tank import corner_tank, running_additions, tank_at  # noqa: E402

CODES = (0, 8, 15)
OFFSET_HZ = 1e6

# The wanted mode is at full swing by the settle limit, and the run benches open their FFT window
# 100 ns after enable.
FULL_SWING_S = 50e-9
FFT_START_S = 100e-9


# The core with its buffer and the buffer's next-stage load, three codes side by side, from a 1 mV kick.
def transistor_runs(work, band):
    # the core's own nodes, behind the leads, where the model takes its swing
    port_p, port_n = ("c1p", "c1n") if band == "high" else ("c2p", "c2n")
    circuit = header() + "".join(oscillator(f"_{code}", band, code) for code in CODES)
    kicks = [f"ikick_{code} p1n_{code} p1p_{code} pwl(0 0 1n 0 1.05n 25u 1.1n 0)" for code in CODES]
    tanks = {f"tank_{code}": (f"{port_p}_{code}", f"{port_n}_{code}") for code in CODES}
    out = work / f"transistors_{band}.txt"
    run(copies_transient("model check, transistors", circuit, kicks, tanks, "40n", out),
        work / f"transistors_{band}.sp", out)
    time, tanks = measure.read_wrdata(out, len(CODES))
    result = {}
    for code, tank in zip(CODES, tanks):
        result[code] = {"frequency_hz": measure.frequency(time, tank, start=25e-9, stop=time[-1]),
                        "swing_v": measure.amplitude(time, tank, start=30e-9, stop=time[-1])}
    return result


def noise_terms(work, band, code, frequency, temperature_k):
    """F with the tail term, the tail's current noise and the pushing, from the same runs and functions as the pn benches."""
    terms = pn.noise_terms(work, band, code, frequency, temperature_k, f"model_{band}_{code}")
    return dict(terms, **pn.pushing(work, band, code, f"model_{band}_{code}"))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    temperature_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    tank_data = corner_tank(work)
    running = running_additions(work, tank_data)
    print(f"vcal {tank_data['vcal']:.4f} V")

    errors = []
    for band in ("low", "high"):
        block = running[band]
        added = block["added"]
        print(f"{band} band block run: tail {block['tail_a'] * 1e3:.3f} mA, pair current {block['pair_current_a'] * 1e3:.3f} mA "
              f"at {block['drive_swing_v']:.3f} V, added primary {added[1][0] * 1e15:.1f} fF {added[1][1] * 1e3:.3f} mS, "
              f"secondary {added[2][0] * 1e15:.1f} fF {added[2][1] * 1e3:.3f} mS")
        transistors = transistor_runs(work, band)
        noise = noise_terms(work, band, 8, block["frequency_hz"], temperature_k)
        factor = noise["noise_factor"]
        worst_pn = worst_decay = worst_ratio = None
        swings = {}
        for code in CODES:
            tank = tank_at(code, tank_data["tables"], tank_data["frequency"], tank_data["transformer"], added)
            mode = tank.mode(band)
            other, decay = model.other_mode_decay(tank, band)
            swing = model.amplitude(block["pair_current_a"], mode)
            swings[code] = swing
            ratio = model.decay_tone_ratio_db(decay, FULL_SWING_S, FFT_START_S)
            white = model.phase_noise_dbc(mode, swing, factor, OFFSET_HZ, temperature_k, 0.0)
            pushed = pn.pushing_terms(noise, noise["pushing_hz_per_a"], white, OFFSET_HZ)
            estimate = model.phase_noise_dbc(mode, swing, factor, OFFSET_HZ, temperature_k, pushed["flicker_corner_hz"])
            measured = transistors[code]
            error = (mode.frequency_hz / measured["frequency_hz"] - 1) * 100
            errors.append(abs(error))
            worst_pn = estimate if worst_pn is None else max(worst_pn, estimate)
            worst_decay = decay if worst_decay is None else min(worst_decay, decay)
            worst_ratio = ratio if worst_ratio is None else min(worst_ratio, ratio)
            print(f"{band} code {code}: model {mode.frequency_hz / 1e9:.4f} GHz, transistors "
                  f"{measured['frequency_hz'] / 1e9:.4f} GHz, error {error:+.3f} %; swing model {swing:.3f} V, "
                  f"transistors {measured['swing_v']:.3f} V; Q {mode.q_loaded:.2f}, {1 / mode.conductance:.1f} ohm; "
                  f"other mode {other.frequency_hz / 1e9:.4f} GHz, decay {decay:.2f} dB/ns, tone ratio from the decay "
                  f"{ratio:.0f} dB at {FFT_START_S * 1e9:.0f} ns; F {factor:.2f}, "
                  f"pushing {noise['pushing_hz_per_a'] / 1e9:.3f} MHz/mA, flicker corner {pushed['flicker_corner_hz'] / 1e3:.1f} kHz, "
                  f"Leeson estimate {estimate:.2f} dBc/Hz")
        print(f"{band}_swing_v = {swings[8]:.4f}")
        print(f"{band}_transistor_swing_v = {transistors[8]['swing_v']:.4f}")
        print(f"{band}_decay_db_per_ns = {worst_decay:.3f}")
        print(f"{band}_decay_ratio_db = {worst_ratio:.1f}")
        print(f"{band}_pn_dbc = {worst_pn:.2f}")
    print(f"error_pct = {max(errors):.4f}")


if __name__ == "__main__":
    main()

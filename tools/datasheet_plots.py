import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fintank import leeson, measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
BANDS = ((0, "low"), (1, "high"))
UNIT_MHZ = 5
SIZE = (6.0, 3.4)
DPI = 100


def run_folder(spec, bench, corner):
    folder = spec / bench / corner
    if not folder.is_dir():
        sys.exit(f"no run folder {folder}: run signoff on signoff/fintank.toml first")
    return folder


def read_table(path):
    table = {}
    for line in path.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        band, code, frequency = line.split()
        table[int(band), int(code)] = float(frequency) * 1e6
    if len(table) != 32:
        sys.exit(f"{path}: {len(table)} entries, not 32")
    return table


def read_results(path):
    results = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] == "result":
            results[int(words[1])] = (int(words[2]), int(words[3]), words[4])
    if not results:
        sys.exit(f"{path}: no result lines")
    return results


# FREQUENCY AGAINST CODE
def plot_codes(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    styles = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
    for corner in CORNERS:
        table = read_table(run_folder(spec, "cal", corner) / "model_table.txt")
        for band, name in BANDS:
            axes.plot(range(16), [table[band, code] / 1e9 for code in range(16)], styles[corner], marker=".",
                      color="tab:blue" if band == 0 else "tab:red", label=f"{name}, {corner}")
    for edge in (2.0, 2.4, 3.0, 3.6):
        axes.axhline(edge, color="grey", linewidth=0.5)
    axes.set_xlabel("code D[3:0]")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Model frequency at VCAL (extracted core)", fontsize=10)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    save(figure, out / "datasheet_freq_code.png")


# START-UP ENVELOPE
def plot_startup(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for bench, column, colour in (("run_low", 2, "tab:blue"), ("run_high", 1, "tab:red")):
        time, signals = measure.read_wrdata(run_folder(spec, bench, "tt") / "run_wave.txt", 4)
        tank = signals[column]
        crossings = measure.rising_crossings(time, tank)
        envelope = np.array([measure.amplitude(time, tank, start=first, stop=second)
                             for first, second in zip(crossings[:-1], crossings[1:])])
        axes.fill_between(crossings[1:] * 1e9, -envelope, envelope, color=colour, alpha=0.15, linewidth=0)
        axes.plot(crossings[1:] * 1e9, envelope, color=colour,
                  label=f"{bench}: {'secondary' if column == 2 else 'primary'} envelope")
    axes.set_xlim(0, 60)
    axes.set_xlabel("time (ns), EN at 5 ns")
    axes.set_ylabel("differential tank voltage (V)")
    axes.set_title("Start-up from a 1 mV kick at tt (extracted core)", fontsize=10)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, out / "datasheet_startup.png")


# PHASE NOISE
def plot_phase_noise(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    offsets = np.logspace(4, 8, 200)
    pattern = (r"code (\d+): ([-0-9.]+) dBc/Hz at ([0-9.]+) GHz, Q ([0-9.]+), ([0-9.]+) V peak, "
               r"([0-9.]+) ohm, F ([0-9.]+), with tail ([0-9.]+), flicker corner ([0-9.]+) kHz")
    for band, colour in (("low", "tab:blue"), ("high", "tab:red")):
        log = (run_folder(spec, f"pn_{band}", "tt") / "command.log").read_text()
        lines = [match.groups() for match in re.finditer(pattern, log)]
        if not lines:
            sys.exit(f"no estimate lines in the pn_{band} log")
        code, _, carrier, q, swing, resistance, plain, factor, corner = max(lines, key=lambda line: float(line[1]))
        power = leeson.tank_power(float(swing), float(resistance))
        corner_hz = float(corner) * 1e3
        curve = leeson.phase_noise_dbc(offsets, float(carrier) * 1e9, float(q), power, float(factor),
                                       temperature_k=300.15, flicker_corner_hz=corner_hz)
        white = leeson.phase_noise_dbc(offsets, float(carrier) * 1e9, float(q), power, float(plain),
                                       temperature_k=300.15)
        axes.semilogx(offsets, curve, color=colour,
                      label=f"{band} band, code {code}, {float(carrier):.3f} GHz, 1/f$^3$ below {corner_hz / 1e6:.2g} MHz")
        axes.semilogx(offsets, white, color=colour, linewidth=0.6, linestyle=":",
                      label=f"{band} band without the tail term and pushing")
        if offsets[0] < corner_hz < offsets[-1]:
            axes.axvline(corner_hz, color=colour, linewidth=0.5, linestyle="--")
    axes.axhline(-108, color="grey", linewidth=0.8, linestyle="--", label="-108 dBc/Hz at 1 MHz")
    axes.axvline(1e6, color="grey", linewidth=0.5)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title("Leeson estimate from .noise at tt, worst code (not a periodic noise analysis)", fontsize=9)
    axes.legend(fontsize=6)
    axes.grid(alpha=0.3, which="both")
    save(figure, out / "datasheet_phase_noise.png")


# CALIBRATION ERROR
def plot_calibration(spec, out):
    figure, (low_axes, high_axes) = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    markers = {"tt": "o", "ss_cold": "v", "ff_hot": "^"}
    for corner in CORNERS:
        folder = run_folder(spec, "cal", corner)
        table = read_table(folder / "model_table.txt")
        results = read_results(folder / "cal_sweep.log")
        for axes, band in ((low_axes, 0), (high_axes, 1)):
            targets = [target for target, (found, _, status) in sorted(results.items())
                       if status == "done" and (target >= 540) == bool(band)]
            errors = [(table[band, results[target][1]] / (target * UNIT_MHZ * 1e6) - 1) * 100 for target in targets]
            axes.plot([target * UNIT_MHZ / 1e3 for target in targets], errors, markers[corner], markersize=2,
                      label=corner)
    for axes, title in ((low_axes, "low band"), (high_axes, "high band")):
        axes.axhline(1.5, color="grey", linewidth=0.8, linestyle="--")
        axes.axhline(-1.5, color="grey", linewidth=0.8, linestyle="--")
        axes.set_xlabel("target (GHz)")
        axes.set_title(title, fontsize=9)
        axes.grid(alpha=0.3)
    low_axes.set_ylabel("error after calibration (%)")
    high_axes.legend(fontsize=7)
    figure.suptitle("Calibration logic around the model, every 5 MHz target", fontsize=10)
    save(figure, out / "datasheet_cal_error.png")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--spec", default=str(ROOT / "build/signoff/fintank/spec"),
                        help="the spec folder of a signoff run of signoff/fintank.toml")
    parser.add_argument("--out", default=str(ROOT / "doc/img"))
    args = parser.parse_args()
    spec, out = Path(args.spec), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plot_codes(spec, out)
    plot_startup(spec, out)
    plot_phase_noise(spec, out)
    plot_calibration(spec, out)


if __name__ == "__main__":
    main()

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from tank import CODES, corner_tank, tank_at  # noqa: E402


# Step between neighbouring codes in each band, from the core's tails-off admittance at all 16 codes and
# the transformer. A larger code must lower the frequency, so every step is positive.
def steps(tank_data):
    frequencies = {}
    for band in ("low", "high"):
        frequencies[band] = [tank_at(code, tank_data["tables"], tank_data["frequency"],
                                     tank_data["transformer"]).mode(band).frequency_hz for code in CODES]
    result = {}
    for band, values in frequencies.items():
        result[band] = [(values[code] - values[code + 1]) / values[code] * 100 for code in range(len(values) - 1)]
    return frequencies, result


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    tank_data = corner_tank(work)
    frequencies, result = steps(tank_data)
    print(f"vcal {tank_data['vcal']:.4f} V")
    for band in ("low", "high"):
        print(f"{band} band, tails off, GHz by code: " + " ".join(f"{value / 1e9:.4f}" for value in frequencies[band]))
        print(f"{band} band steps, %: " + " ".join(f"{value:.3f}" for value in result[band]))
    every = result["low"] + result["high"]
    print(f"step_min_pct = {min(every):.4f}")
    print(f"step_max_pct = {max(every):.4f}")


if __name__ == "__main__":
    main()

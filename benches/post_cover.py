"""Figures of a cover bench: freq_ghz at the end of VTUNE, freq_vcal_ghz with VTUNE at VCAL, and div_error."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fintank import measure  # noqa: E402

DIVIDE = 16
START = 60e-9


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, (clock, clock_cal, divided) = measure.read_wrdata(run_dir / "cover_wave.txt", 3)
    stop = time[-1]
    frequency = measure.frequency(time, clock, start=START, stop=stop)
    frequency_cal = measure.frequency(time, clock_cal, start=START, stop=stop)
    divided_frequency = measure.frequency(time, divided, start=START, stop=stop)
    print(f"freq_ghz = {frequency / 1e9:.5f}")
    print(f"freq_vcal_ghz = {frequency_cal / 1e9:.5f}")
    print(f"div_error = {abs(frequency / divided_frequency - DIVIDE):.4f}")


if __name__ == "__main__":
    main()

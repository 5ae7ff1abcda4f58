"""Figures of the band switch bench: the low band must have run, and the high band must win after the quench."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fintank import measure  # noqa: E402

MODE_RATIO = 1.5


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, (clock, secondary) = measure.read_wrdata(run_dir / "switch_wave.txt", 2)
    before = measure.frequency(time, clock, start=40e-9, stop=58e-9)
    after = measure.frequency(time, clock, start=160e-9, stop=time[-1])
    reject = measure.tone_ratio_db(time, clock, after, after / MODE_RATIO, start=160e-9, stop=time[-1])
    print(f"freq_before_ghz = {before / 1e9:.5f}")
    print(f"freq_ghz = {after / 1e9:.5f}")
    print(f"reject_db = {reject:.2f}")
    print(f"op_converged = {int(measure.operating_point_converged(run_dir / 'run.log'))}")


if __name__ == "__main__":
    main()

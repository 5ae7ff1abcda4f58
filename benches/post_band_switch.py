"""Figures of the band switch bench: the low band must have run, and the high band must win after the quench."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fintank import measure  # noqa: E402

DECK = ROOT / "benches" / "band_switch.sp"
MODE_RATIO = 1.5  # the model gives 1.496 to 1.502 over codes and corners


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, (clock, secondary) = measure.read_wrdata(run_dir / "switch_wave.txt", 2)
    stop = measure.tran_stop(DECK.read_text())

    # LOW BAND before the quench, HIGH BAND after it
    before = measure.frequency(time, clock, start=40e-9, stop=58e-9)
    after = measure.frequency(time, clock, start=160e-9, stop=stop)
    wrong_band = [error for error in (measure.band_error(before, "low"), measure.band_error(after, "high")) if error]

    reject = measure.tone_ratio(time, clock, after, after / MODE_RATIO, start=160e-9, stop=stop)
    for error in wrong_band:
        print(f"wrong band: {error}")
    print(f"other mode: {reject.describe()}")
    print(f"freq_before_ghz = {before / 1e9:.5f}")
    print(f"freq_ghz = {after / 1e9:.5f}")
    print(f"reject_db = {reject.ratio_db:.2f}")
    print(f"reject_bound = {int(reject.bound)}")
    print(f"wrong_band = {len(wrong_band)}")
    print(f"op_converged = {int(measure.operating_point_converged(run_dir / 'run.log'))}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"post_band_switch: {error}")

"""Figures of a run bench from its waveform file and log: settle_ns, reject_db and reject_bound, count_error, power_mw, freq_ghz."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fintank import measure  # noqa: E402

DECK = ROOT / "benches" / "run_body.inc"
REF_HZ = 50e6
WINDOW_CYCLES = 16
DIVIDE = 16
MODE_RATIO = 1.5  # the model gives 1.496 to 1.502 over codes and corners
READ_DELAY_S = 1e-9  # count read after done


def logged_figure(log_text, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log_text, flags=re.MULTILINE)
    if not found:
        raise ValueError(f"{name} is missing from the run log")
    return float(found[-1])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", choices=["low", "high"], required=True)
    parser.add_argument("--enable-ns", type=float, required=True)
    args = parser.parse_args()

    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, (clock, primary, secondary, supply) = measure.read_wrdata(run_dir / "run_wave.txt", 4)
    log_text = (run_dir / "run.log").read_text()
    t_enable = args.enable_ns * 1e-9
    # the interval ends at the deck's stop time, so that a record cut short is refused
    t_end = measure.tran_stop(DECK.read_text())

    # SETTLING on the winding whose pair is running
    tank = primary if args.band == "high" else secondary
    settle = measure.settle_time(time, tank, t_enable, tolerance=0.1)

    # FREQUENCY from 100 ns after enable to the end, a span that holds the counter window
    window_start = t_enable + 100e-9
    frequency = measure.frequency(time, clock, start=window_start, stop=t_end)
    wrong_band = measure.band_error(frequency, args.band)

    # OTHER MODE at the buffer output
    other = frequency * MODE_RATIO if args.band == "low" else frequency / MODE_RATIO
    reject = measure.tone_ratio(time, clock, frequency, other, start=window_start, stop=t_end)

    # COUNT against the buffer frequency
    done_time = logged_figure(log_text, "done_time")
    if done_time + READ_DELAY_S > t_end:
        raise ValueError(f"done rose at {done_time * 1e9:.1f} ns, too late to read the count before the end")
    if logged_figure(log_text, "timeout") != 0:
        raise ValueError("the counter timed out")
    count = logged_figure(log_text, "count")
    expected = frequency / DIVIDE * WINDOW_CYCLES / REF_HZ
    power = measure.average(time, supply, start=window_start, stop=t_end)

    amplitude = measure.amplitude(time, tank, start=window_start, stop=t_end)

    if wrong_band:
        print(f"wrong band: {wrong_band}")
    print(f"other mode: {reject.describe()}")
    print(f"settle_ns = {settle * 1e9:.3f}")
    print(f"reject_db = {reject.ratio_db:.2f}")
    print(f"reject_bound = {int(reject.bound)}")
    print(f"freq_ghz = {frequency / 1e9:.5f}")
    print(f"amplitude_v = {amplitude:.4f}")
    print(f"count = {count:.0f}")
    print(f"count_expected = {expected:.3f}")
    print(f"count_error = {abs(count - expected):.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"wrong_band = {int(wrong_band is not None)}")
    print(f"op_converged = {int(measure.operating_point_converged(run_dir / 'run.log'))}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"post_run: {error}")

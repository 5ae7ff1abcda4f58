"""Figures of a hand-over bench: the settling and largest excursion of each band's amplitude through the bias cell's hand-over."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fintank import measure  # noqa: E402

DECK = ROOT / "benches" / "handover_body.inc"
FIRST_EN = 5e-9
QUENCH = 2505e-9
SECOND_EN = 2545e-9
AFTER_EN = 50e-9
# the fast path's timer cannot end sooner than this after EN
TIMER_FLOOR = 10e-9
# the record must hold the hand-over's last step and the cycles after it that give the final amplitude
AFTER_HANDOVER = 200e-9


def first_rise(time, signal, start, stop, what):
    """First time within [start + TIMER_FLOOR, stop] at which a bias cell control is above half its swing."""
    threshold = 0.5 * float(signal.max())
    late = np.nonzero((time > start + TIMER_FLOOR) & (time <= stop) & (signal > threshold))[0]
    if threshold <= 0 or not late.size:
        raise ValueError(f"{what} never rose between {start * 1e9:.0f} and {stop * 1e9:.0f} ns")
    return float(time[late[0]])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--first", choices=["low", "high"], required=True)
    args = parser.parse_args()

    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, (primary, secondary, gate_p, gate_s, done, joined) = measure.read_wrdata(
        run_dir / "handover_wave.txt", 6, single_scale=True)
    stop = measure.tran_stop(DECK.read_text())
    second = "high" if args.first == "low" else "low"

    wrong_band = 0
    for band, enable, end in ((args.first, FIRST_EN, QUENCH), (second, SECOND_EN, stop)):
        tank = primary if band == "high" else secondary
        # the timer's end, and the last step, which opens the bypass and leaves the filter alone on the gate
        handover = first_rise(time, done, enable, end, "the fast path's timer")
        last_step = first_rise(time, joined, handover, end, "the hand-over's last step")
        if end - last_step < AFTER_HANDOVER:
            raise ValueError(f"the {band} band's record ends {(end - last_step) * 1e9:.0f} ns after its "
                             f"hand-over's last step, {AFTER_HANDOVER * 1e9:.0f} ns needed")

        # SETTLING through the hand-over, within this band's own enable
        inside = (time >= enable) & (time <= end)
        settle = measure.settle_time(time[inside], tank[inside], enable, tolerance=0.1)
        excursion, when = measure.amplitude_excursion(time, tank, enable + AFTER_EN, end)

        frequency = measure.frequency(time, tank, start=enable + 100e-9, stop=end)
        error = measure.band_error(frequency, band)
        if error:
            wrong_band += 1
            print(f"wrong band: {error}")
        gate = gate_p if band == "high" else gate_s
        idle = gate_s if band == "high" else gate_p
        print(f"{band} band: largest excursion {100 * excursion:+.2f}% at {(when - enable) * 1e9:.1f} ns after EN, "
              f"hand-over at {(handover - enable) * 1e9:.1f} ns, last step at {(last_step - enable) * 1e9:.1f} ns, tail gate {measure.average(time, gate, end - 50e-9, end):.4f} V, "
              f"idle tail gate up to {measure.levels(time, idle, enable, end)[1]:.4f} V")
        print(f"settle_{band}_ns = {settle * 1e9:.3f}")
        print(f"excursion_{band}_pct = {100 * abs(excursion):.3f}")
        print(f"handover_{band}_us = {(handover - enable) * 1e6:.4f}")
        print(f"freq_{band}_ghz = {frequency / 1e9:.5f}")
    print(f"wrong_band = {wrong_band}")
    print(f"op_converged = {int(measure.operating_point_converged(run_dir / 'run.log'))}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"post_handover: {error}")

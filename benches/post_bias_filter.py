"""Figures of the filtered bias: the tail current against its operating point after each kind of enable."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fintank import measure  # noqa: E402

CODES = (0, 3, 7)
SENSES = ("m", "bp", "bs", "l", "rh", "rl")
FIRST_EN = 0.2e-6
PERIOD = 5.4e-6
ENABLES = [FIRST_EN + k * PERIOD for k in range(7)]
LATE_IREF = 1.2e-6
AFTER_EN = 40e-9
AFTER_IREF = 50e-9
BEFORE_QUENCH = 90e-9
BEFORE_END = 20e-9
# a dead reference would make every ratio meaningless, so the reference tail must carry current
MIN_REFERENCE_A = 1e-3


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = []
    for code in CODES:
        names += [f"vs{sense}{code}" for sense in SENSES] + [f"vm{code}", f"filter{code}", f"diode{code}", f"done{code}"]
    time, columns = measure.read_wrdata(run_dir / "filter_wave.txt", len(names), single_scale=True)
    wave = dict(zip(names, columns))

    def at(name, t):
        if not time[0] <= t <= time[-1]:
            raise ValueError(f"{t * 1e6:.3f} us lies outside the record")
        return float(np.interp(t, time, wave[name]))

    # CASES: (name, sensed copy, reference copy, instant)
    cases = {"empty": [], "quench": [], "six_quenches": [], "band_change": [], "late_iref": [], "joined": []}
    for code in CODES:
        cases["empty"].append(("m", "rh", code, ENABLES[0] + AFTER_EN))
        cases["quench"].append(("m", "rh", code, ENABLES[1] + AFTER_EN))
        cases["six_quenches"] += [("m", "rh", code, t + AFTER_EN) for t in ENABLES[1:]]
        cases["joined"] += [("m", "rh", code, t - BEFORE_QUENCH) for t in ENABLES[1:]]
        cases["band_change"] += [("bs", "rl", code, ENABLES[1] + AFTER_EN), ("bp", "rh", code, ENABLES[2] + AFTER_EN)]
        cases["joined"] += [("bs", "rl", code, ENABLES[2] - BEFORE_QUENCH), ("bp", "rh", code, ENABLES[3] - BEFORE_QUENCH)]
        cases["late_iref"].append(("l", "rh", code, LATE_IREF + AFTER_IREF))
        cases["joined"].append(("l", "rh", code, ENABLES[1] - BEFORE_QUENCH))

    worst = 0.0
    for case, points in cases.items():
        for sense, ref, code, t in points:
            if at(f"vs{ref}{code}", t) < MIN_REFERENCE_A:
                raise ValueError(f"code {code}: the reference tail carries {at(f'vs{ref}{code}', t) * 1e3:.3f} mA at {t * 1e6:.3f} us")
        errors = [100 * (at(f"vs{sense}{code}", t) / at(f"vs{ref}{code}", t) - 1) for sense, ref, code, t in points]
        if not all(np.isfinite(errors)):
            raise ValueError(f"{case}: a tail current is not a number")
        largest = max(errors, key=abs)
        worst = max(worst, abs(largest))
        print(f"{case}_error_pct = {largest:.3f}")
    print(f"tail_error_pct = {worst:.3f}")

    # FAST PATH: its end after the first EN, and the filter's distance from its diode just before
    fast_path = []
    for code in CODES:
        done = wave[f"done{code}"]
        high = np.nonzero((time > FIRST_EN) & (done > 0.5 * done.max()))[0]
        if not high.size:
            raise ValueError(f"code {code}: the fast path never ended")
        fast_path.append(time[high[0]] - FIRST_EN)
        end = time[high[0]] - BEFORE_END
        print(f"filter_offset_code{code}_mv = {1e3 * (at(f'filter{code}', end) - at(f'diode{code}', end)):.3f}")
    print(f"fast_path_us = {max(fast_path) * 1e6:.3f}")

    # OWN CURRENT with EN low after power-up, on the fast path, and with the filter joined
    def supply(code, start, stop):
        window = (time >= start) & (time <= stop)
        return -float(np.mean(wave[f"vm{code}"][window]))

    print(f"idd_en_low_ua = {max(supply(c, 150e-9, 195e-9) for c in CODES) * 1e6:.3f}")
    print(f"idd_fast_path_ma = {max(supply(c, FIRST_EN + 0.3e-6, FIRST_EN + 0.9e-6) for c in CODES) * 1e3:.4f}")
    print(f"idd_joined_ma = {max(supply(c, ENABLES[1] - 0.5e-6, ENABLES[1] - BEFORE_QUENCH) for c in CODES) * 1e3:.4f}")
    print(f"op_converged = {int(measure.operating_point_converged(run_dir / 'run.log'))}")


if __name__ == "__main__":
    main()

"""Tuning range of the varactor about VCAL in both bands at codes 0, 8 and 15, from running oscillators."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from fintank import measure  # noqa: E402
from oscillator import header, oscillator, run, vtune_range  # noqa: E402

CODES = (0, 8, 15)

DECK = """varactor tuning
{circuit}
ikick_low p1n_low p1p_low pwl(0 0 1n 0 1.05n 25u 1.1n 0)
ikick_cal p1n_cal p1p_cal pwl(0 0 1n 0 1.05n 25u 1.1n 0)
ikick_high p1n_high p1p_high pwl(0 0 1n 0 1.05n 25u 1.1n 0)
.control
set num_threads=1
save ckp_low ckn_low ckp_cal ckn_cal ckp_high ckn_high
tran 5p 37n 0 5p
let low = v(ckp_low)-v(ckn_low)
let cal = v(ckp_cal)-v(ckn_cal)
let high = v(ckp_high)-v(ckn_high)
wrdata {out} low cal high
.endc
.end
"""


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    tune_low, tune_high = vtune_range(vdd)
    worst_up = worst_down = None
    for band in ("low", "high"):
        for code in CODES:
            # three copies: VTUNE at the low end, at VCAL and at the high end
            circuit = (header() + oscillator("_low", band, code, tune=tune_low)
                       + oscillator("_cal", band, code) + oscillator("_high", band, code, tune=tune_high))
            wave = work / f"tune_{band}_{code}.txt"
            run(DECK.format(circuit=circuit, out=wave), work / f"tune_{band}_{code}.sp", wave)
            time, (low, cal, high) = measure.read_wrdata(wave, 3)
            f_low = measure.frequency(time, low, start=22e-9, stop=time[-1])
            f_cal = measure.frequency(time, cal, start=22e-9, stop=time[-1])
            f_high = measure.frequency(time, high, start=22e-9, stop=time[-1])
            # low VTUNE inverts the varactor, so it gives the highest capacitance and the lowest frequency
            down = (1 - f_low / f_cal) * 100
            up = (f_high / f_cal - 1) * 100
            print(f"{band} code {code}: {f_low / 1e9:.4f} / {f_cal / 1e9:.4f} / {f_high / 1e9:.4f} GHz, "
                  f"down {down:.2f} %, up {up:.2f} %")
            worst_up = up if worst_up is None else min(worst_up, up)
            worst_down = down if worst_down is None else min(worst_down, down)
    print(f"tune_up_pct = {worst_up:.3f}")
    print(f"tune_down_pct = {worst_down:.3f}")


if __name__ == "__main__":
    main()

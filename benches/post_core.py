import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fintank import measure  # noqa: E402

FINAL_SPAN = 5e-9

# The two modes sit 1.5 apart, so a ratio far from it means one band started in the other's mode
# and its settle time would judge the wrong oscillation.
MODE_RATIO = (1.35, 1.65)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--enable-ns", type=float, required=True)
    args = parser.parse_args()

    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    t_enable = args.enable_ns * 1e-9

    # SETTLING AND FINAL AMPLITUDE on the primary in each band
    settle = {}
    frequency = {}
    for band in ("low", "high"):
        time, (primary,) = measure.read_wrdata(run_dir / f"core_{band}.txt", 1)
        settle[band] = measure.settle_time(time, primary, t_enable, tolerance=0.1)
        amplitude = measure.amplitude(time, primary, start=time[-1] - FINAL_SPAN)
        frequency[band] = measure.frequency(time, primary, start=time[-1] - FINAL_SPAN)
        print(f"settle_{band}_ns = {settle[band] * 1e9:.3f}")
        print(f"amplitude_{band}_v = {amplitude:.4f}")
        print(f"freq_{band}_ghz = {frequency[band] * 1e-9:.4f}")

    ratio = frequency["high"] / frequency["low"]
    if not MODE_RATIO[0] <= ratio <= MODE_RATIO[1]:
        sys.exit(f"high band at {ratio:.3f} times the low band, outside {MODE_RATIO}: a band runs in the wrong mode")

    print(f"settle_ns = {max(settle.values()) * 1e9:.3f}")
    print(f"op_converged = {int(measure.operating_point_converged(run_dir / 'run.log'))}")


if __name__ == "__main__":
    main()

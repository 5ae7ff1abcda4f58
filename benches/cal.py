import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from tank import CODES, corner_tank, running_additions, tank_at  # noqa: E402

UNIT_MHZ = 5
TARGETS = list(range(400, 481)) + list(range(600, 721))   # 2.000 to 2.400 and 3.000 to 3.600 GHz
SHOWN = (400, 440, 480, 600, 660, 720)
MISS_PCT = 1.5
RTL = ["rtl/fintank_counter_pkg.sv", "rtl/fintank_counter.sv", "rtl/fintank_prescaler.sv", "rtl/fintank_cal.sv",
       "benches/fintank_osc_table.sv", "benches/cal_sweep_tb.sv"]


def model_table(work):
    """Model frequency of every band and code at this corner, with VTUNE at VCAL."""
    tank_data = corner_tank(work)
    running = running_additions(work, tank_data)
    table = {}
    for band_bit, band in ((0, "low"), (1, "high")):
        added = running[band]["added"]
        for code in CODES:
            tank = tank_at(code, tank_data["tables"], tank_data["frequency"], tank_data["transformer"], added)
            table[band_bit, code] = tank.mode(band).frequency_hz
    return table


def write_table(table, path):
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    lines = [f"# model frequencies at {corner}, VTUNE at VCAL, written by benches/cal.py",
             "# band code freq_mhz"]
    lines += [f"{band} {code} {table[band, code] / 1e6:.4f}" for band, code in sorted(table)]
    path.write_text("\n".join(lines) + "\n")


def calibrate(work, table_path, targets):
    """The calibration logic in Icarus around the table, one calibration for each target."""
    target_path = work / "targets.txt"
    target_path.write_text("".join(f"{target}\n" for target in targets))
    binary = work / "cal_sweep.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "cal_sweep_tb", "-o", str(binary)]
                              + [str(ROOT / name) for name in RTL], capture_output=True, text=True)
    if compiled.returncode != 0:
        sys.exit(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(binary), f"+table={table_path}", f"+targets={target_path}"],
                         capture_output=True, text=True, cwd=work)
    (work / "cal_sweep.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        sys.exit(f"vvp failed:\n{ran.stdout[-2000:]}{ran.stderr[-2000:]}")
    results = {}
    for line in ran.stdout.splitlines():
        words = line.split()
        if words and words[0] == "result":
            try:
                target, band, code, status = int(words[1]), int(words[2]), int(words[3]), words[4]
            except (IndexError, ValueError):
                sys.exit(f"cannot read this result line: {line}")
            if len(words) != 5:
                sys.exit(f"cannot read this result line: {line}")
            results[target] = (band, code, status)
    missing = [target for target in targets if target not in results]
    if missing:
        sys.exit(f"no result for {len(missing)} targets, the first {missing[0]}")
    return results


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = model_table(work)
    table_path = work / "model_table.txt"
    write_table(table, table_path)
    for band, name in ((0, "low"), (1, "high")):
        print(f"{name} band model, GHz by code: " + " ".join(f"{table[band, code] / 1e9:.4f}" for code in CODES))

    results = calibrate(work, table_path, TARGETS)
    worst = 0.0
    misses = []
    for target in TARGETS:
        band, code, status = results[target]
        wanted = target * UNIT_MHZ * 1e6
        if status != "done":
            # a calibration that fails leaves EN low, so there is no frequency: a miss of 100 %
            error = 100.0
        else:
            error = abs(table[band, code] / wanted - 1) * 100
        worst = max(worst, error)
        if target in SHOWN:
            print(f"target {wanted / 1e9:.3f} GHz: band {band}, code {code}, {status}, error {error:.3f} %")
        if error > MISS_PCT:
            misses.append((target, band, code, status, error))
    print(f"{len(misses)} of {len(TARGETS)} targets miss {MISS_PCT} %")
    for target, band, code, status, error in misses:
        print(f"miss: target {target * UNIT_MHZ / 1e3:.3f} GHz, band {band}, code {code}, {status}, error {error:.3f} %")
    print(f"error_pct = {worst:.4f}")
    print(f"misses = {len(misses)}")


if __name__ == "__main__":
    main()

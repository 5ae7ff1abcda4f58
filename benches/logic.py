"""Builds and runs the Icarus benches of the calibration logic and prints their failures and unknowns."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")

RTL = ["rtl/fintank_counter_pkg.sv", "rtl/fintank_counter.sv", "rtl/fintank_prescaler.sv", "rtl/fintank_cal.sv"]
TABLE = "tests/cases/model_table_tt.txt"

# top module, sources after the RTL, plusargs, and the figure on its last line
BENCHES = [
    ("cal_tb", ["benches/fintank_osc_table.sv", "tests/rtl/cal_tb.sv"], [f"+table={TABLE}"], "failures"),
    ("cal_reset_tb", ["tests/rtl/cal_reset_tb.sv"], [], "unknowns"),
]


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


def run(command):
    try:
        return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        fail(f"cannot run {command[0]}: {error}")


def run_bench(work, name, sources, plusargs, figure):
    image = work / f"{name}.vvp"
    image.unlink(missing_ok=True)
    compile_command = [IVERILOG, "-g2012", "-Wall", "-s", name, "-o", str(image)]
    compile_command += [str(ROOT / path) for path in RTL + sources]
    compiled = run(compile_command)
    (work / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        fail(f"{name} did not compile:\n{compiled.stdout}{compiled.stderr}")

    # every wait in the benches is bounded by a count of REF cycles
    ran = run([VVP, "-n", str(image)] + plusargs)
    (work / f"{name}.log").write_text(ran.stdout + ran.stderr)

    lines = [line for line in ran.stdout.splitlines() if line.strip()]
    found = re.fullmatch(rf"{figure} = (\d+)", lines[-1].strip()) if lines else None
    if not found:
        fail(f"{name} ended without a '{figure} = N' line (exit {ran.returncode}), see {work / name}.log")
    value = int(found.group(1))

    # the bench exits 1 exactly when its figure is not zero
    if ran.returncode != int(value != 0):
        fail(f"{name} exited {ran.returncode} with {figure} = {value}, see {work / name}.log")
    return figure, value


def main():
    work = Path(os.environ["SIGNOFF_DIR"]).resolve() if os.environ.get("SIGNOFF_DIR") else ROOT / "build/work/logic"
    work.mkdir(parents=True, exist_ok=True)

    figures = [run_bench(work, *bench) for bench in BENCHES]
    for figure, value in figures:
        print(f"{figure} = {value}")


if __name__ == "__main__":
    main()

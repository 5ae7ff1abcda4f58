"""Print the wall time of every bench run of a sign-off, from the files that each run folder holds, and the sum per bench."""

import sys
from pathlib import Path

MARKERS = (("run.sp", "run.log"), ("header.spice", "command.log"))


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    times = []
    for folder in sorted(run.glob("*/spec/*/*")):
        if not folder.is_dir():
            continue
        for start_name, end_name in MARKERS:
            start, end = folder / start_name, folder / end_name
            if start.exists() and end.exists():
                times.append((end.stat().st_mtime - start.stat().st_mtime, folder.relative_to(run)))
                break
    if not times:
        sys.exit(f"no bench runs found under {run}")
    print("== run times (wall, from each run folder's deck and log)")
    for seconds, folder in sorted(times, reverse=True):
        print(f"{seconds:8.1f} s  {folder}")
    print(f"longest run: {max(times)[0]:.1f} s of {len(times)} runs")

    # every run is one ngspice thread on its own core, so its wall time stands for its CPU time
    benches = {}
    for seconds, folder in times:
        config, _, bench, _ = folder.parts
        runs, total = benches.get((config, bench), (0, 0.0))
        benches[(config, bench)] = (runs + 1, total + seconds)
    print("== CPU-minutes per bench")
    print("| Configuration | Bench | Runs | CPU-minutes |")
    print("|---|---|---|---|")
    for (config, bench), (runs, total) in sorted(benches.items(), key=lambda item: -item[1][1]):
        print(f"| {config} | {bench} | {runs} | {total / 60:.1f} |")
    print(f"| all | | {len(times)} | {sum(seconds for seconds, _ in times) / 60:.1f} |")


if __name__ == "__main__":
    main()

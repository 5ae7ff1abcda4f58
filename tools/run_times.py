"""Print the wall time of every bench run of a sign-off, from the files that each run folder holds."""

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


if __name__ == "__main__":
    main()

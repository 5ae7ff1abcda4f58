import hashlib
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("crossings/fintank.toml")
OUT = Path("build/crossings")
DOC = Path("doc/crossings.md")
SIGNOFF = os.environ.get("SIGNOFF", "signoff")
JOBS = 4

# BENCHES
# The cover benches are as short as band_switch, and each end of both bands is at risk at one of
# the cap crossings, so all four run. The code step grows with the cap corner and the calibration
# error with the band ends, so both run too, and so do both phase-noise benches, whose pushing and
# tail noise move with the crossings of the filtered tail bias.
BENCHES = {
    "bias": "bias cell",
    "bias_filter": "bias cell, filtered tail gate",
    "vcal": "bias cell",
    "buffer": "CML buffer",
    "divider": "divider and converter",
    "cover_low_bottom": "whole circuit, low band, code 15",
    "cover_low_top": "whole circuit, low band, code 0",
    "cover_high_bottom": "whole circuit, high band, code 15",
    "cover_high_top": "whole circuit, high band, code 0",
    "code_step": "core's capacitance at all 16 codes, with the model",
    "cal": "calibration logic around the model",
    "pn_low": "whole oscillator, low band phase noise",
    "pn_high": "whole oscillator, high band phase noise",
}

FIGURE = re.compile(r"(\w+)=([^,\s]+)")


# CONFIGURATION
def load(path):
    data = tomllib.loads((ROOT / path).read_text())
    rows = list(data.get("spec", []))
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows.extend(load(include)[1])
    return data.get("corner", []), rows


# SIGNOFF RUN
def simulate(corner):
    out = OUT / corner
    command = [SIGNOFF, "sim", str(CONFIG), *BENCHES, "--corner", corner,
               "--samples", "0", "-j", str(JOBS), "--out", str(out)]
    print("==", " ".join(command), flush=True)
    start = time.monotonic()
    try:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        return 127, f"{SIGNOFF} could not start: {error}", 0.0
    lines = []
    for line in process.stdout:
        print(line, end="", flush=True)
        lines.append(line)
    code = process.wait()
    seconds = time.monotonic() - start
    text = "".join(lines)
    (ROOT / OUT / f"{corner}.log").write_text(text)
    return code, text, seconds


def bench_lines(text, corner):
    printed, failed = {}, {}
    for line in text.splitlines():
        head, colon, body = line.partition(": ")
        words = head.split()
        if not colon or len(words) < 2 or words[0] not in BENCHES or words[1] != corner:
            continue
        body = body.strip()
        pairs = FIGURE.findall(body)
        if pairs and ", ".join(f"{name}={value}" for name, value in pairs) == body:
            printed[words[0]] = pairs
        else:
            failed[words[0]] = body
    return printed, failed


# SIGNOFF VERDICTS
def read_table(folder):
    table = folder / "spec" / "table.md"
    if not table.exists():
        return None
    verdicts = []
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) >= 8:
            verdicts.append(dict(zip(("about", "limit", "worst", "unit", "where"), cells[:5]),
                                 status=cells[7]))
    return verdicts


def read_netlists(folder):
    netlists = {}
    for path in sorted((folder / "netlists").glob("*.spice")):
        cell_name, _, rest = path.name.partition(".")
        source = "schematic" if rest.startswith("schematic.") else "layout"
        netlists[cell_name] = (source, hashlib.sha1(path.read_bytes()).hexdigest()[:8])
    return netlists


def name_rows(verdicts, rows):
    unclaimed = list(rows)
    for verdict in verdicts:
        for row in unclaimed:
            if verdict["about"] in (row.get("about"), row["name"]):
                verdict["row"] = row
                unclaimed.remove(row)
                break
        else:
            verdict["row"] = None


# ONE CROSSING
def crossing(corner, rows):
    name = corner["name"]
    code, text, seconds = simulate(name)
    printed, failed = bench_lines(text, name)
    verdicts = read_table(ROOT / OUT / name)
    problems = []

    if verdicts is None:
        reason = next((line for line in text.splitlines() if "SIGNOFF ERROR" in line),
                      f"signoff sim exited with {code} and left no spec/table.md")
        for bench in BENCHES:
            failed.setdefault(bench, reason)
        verdicts = []
    name_rows(verdicts, rows)

    for bench in BENCHES:
        if bench not in printed and bench not in failed:
            failed[bench] = "signoff printed no figures for it"
    for bench, reason in failed.items():
        problems.append(f"{name}: bench {bench} failed: {reason}")
    for verdict in verdicts:
        if not verdict["status"].startswith("met"):
            label = verdict["row"]["name"] if verdict["row"] else verdict["about"]
            problems.append(f"{name}: row {label} {verdict['status']} "
                            f"({verdict['worst']} {verdict['unit']}, {verdict['limit']})")
    if code != 0 and not problems:
        problems.append(f"{name}: signoff sim exited with {code}")

    netlists = read_netlists(ROOT / OUT / name)
    if not netlists:
        problems.append(f"{name}: signoff left no netlists, so the source of the figures is unknown")
    return dict(corner=corner, printed=printed, failed=failed, verdicts=verdicts,
                seconds=seconds, problems=problems, netlists=netlists)


# DOCUMENT
def escape(text):
    return str(text).replace("|", "\\|")


def limit_text(verdict):
    unit = verdict["unit"]
    return f"{verdict['limit']} {unit}".strip()


def crossing_table(result):
    lines = ["| Bench | Figure | Value | Row | Limit | Verdict |", "|---|---|---|---|---|---|"]
    by_figure = {}
    for verdict in result["verdicts"]:
        figure = verdict["row"]["figure"] if verdict["row"] else ""
        by_figure.setdefault(figure, []).append(verdict)

    for bench in BENCHES:
        if bench in result["failed"]:
            judged = [v for figure, group in by_figure.items()
                      if figure.startswith(bench + ".") for v in group]
            lines.append(f"| {bench} | | failed: {escape(result['failed'][bench])} | | | |")
            for verdict in judged:
                figure = verdict["row"]["figure"].split(".", 1)[1]
                lines.append(f"| {bench} | {figure} | | {verdict['row']['name']} | "
                             f"{escape(limit_text(verdict))} | {escape(verdict['status'])} |")
            continue

        shown = set()
        for figure, value in result["printed"][bench]:
            key = f"{bench}.{figure}"
            shown.add(key)
            judged = by_figure.get(key, [])
            if not judged:
                lines.append(f"| {bench} | {figure} | {value} | | | |")
            for verdict in judged:
                lines.append(f"| {bench} | {figure} | {value} | {verdict['row']['name']} | "
                             f"{escape(limit_text(verdict))} | {escape(verdict['status'])} |")
        for key, group in by_figure.items():
            if key.startswith(bench + ".") and key not in shown:
                for verdict in group:
                    lines.append(f"| {bench} | {key.split('.', 1)[1]} | not printed | "
                                 f"{verdict['row']['name']} | {escape(limit_text(verdict))} | "
                                 f"{escape(verdict['status'])} |")

    unnamed = [v for v in result["verdicts"] if v["row"] is None]
    for verdict in unnamed:
        lines.append(f"| | | {escape(verdict['worst'])} | {escape(verdict['about'])} | "
                     f"{escape(limit_text(verdict))} | {escape(verdict['status'])} |")
    return lines


def listed(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def source_sentence(netlists):
    layout = sorted(cell_name for cell_name, (source, _) in netlists.items() if source == "layout")
    schematic = sorted(cell_name for cell_name, (source, _) in netlists.items() if source == "schematic")
    if not layout:
        return "We simulated every block from its schematic."
    if not schematic:
        return "We simulated every block from its extracted layout."
    return f"We simulated {listed(layout)} from the extracted layout and {listed(schematic)} from the schematic."


def changed_netlists(results):
    problems = []
    cell_names = sorted(set().union(*(result["netlists"] for result in results)))
    for cell_name in cell_names:
        seen = {result["netlists"].get(cell_name) for result in results}
        if len(seen) > 1:
            problems.append(f"the netlist of {cell_name} changed between crossings, so they did not "
                            "all simulate the same design")
    return problems


def digests(netlists):
    return ", ".join(f"{cell_name} {digest}" for cell_name, (_, digest) in sorted(netlists.items())) or "none"


def revision():
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    commit = git("rev-parse", "--short", "HEAD") or "an unknown commit"
    dirty = " with uncommitted changes" if git("status", "--porcelain") else ""
    version = subprocess.run([SIGNOFF, "--version"], cwd=ROOT, capture_output=True,
                             text=True).stdout.strip()
    return f"commit {commit}{dirty}", version or "signoff of unknown version"


def write_doc(results, total_seconds):
    commit, version = revision()
    problems = [problem for result in results for problem in result["problems"]]
    problems += changed_netlists(results)
    sources = {source_sentence(result["netlists"]) for result in results}
    if len(sources) == 1:
        source = sources.pop()
    else:
        source = "The blocks did not come from the same netlists at every crossing (see each crossing)."
    if any(s == "layout" for result in results for s, _ in result["netlists"].values()):
        source += " The verdicts still read \"on the schematic\" where a block came from its layout."
    text = [
        "# Crossings",
        "",
        "This note is generated by tools/crossings.py through `make crossings`. Edit the script or "
        "crossings/fintank.toml rather than the note.",
        "",
        "The signed-off corners pair slow devices with high res and cap and fast devices with low "
        "res and cap. We also run four crossings of those pairings outside CI. Each one runs the "
        "shortest bench of every block once with `signoff sim crossings/fintank.toml BENCH "
        f"--corner NAME --samples 0 -j {JOBS}`, and every verdict below is the one signoff gave at "
        "that corner. Mismatch rows are left out.",
        "",
        f"{source} The run was made with {version} at {commit}, and took "
        f"{total_seconds / 60:.1f} minutes of wall time with two simulations side by side.",
        "",
        "| Crossing | Process | VDD (V) | Temperature (C) | Res | Cap | Rows met | Not met | Benches failed |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        corner = result["corner"]
        met = sum(v["status"].startswith("met") for v in result["verdicts"])
        text.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | "
                    f"{corner.get('res', 'nominal')} | {corner.get('cap', 'nominal')} | {met} | "
                    f"{len(result['verdicts']) - met} | {len(result['failed'])} |")

    text += ["", "| Bench | Block |", "|---|---|"]
    text += [f"| {bench} | {block} |" for bench, block in BENCHES.items()]

    text += ["", "## Misses and failures", ""]
    if problems:
        text += [f"- {escape(problem)}" for problem in problems]
    else:
        text.append("Every chosen bench ran and every row was met at every crossing.")

    for result in results:
        corner = result["corner"]
        text += [
            "",
            f"## {corner['name']}",
            "",
            f"{source_sentence(result['netlists'])} The netlists that signoff simulated (SHA-1 "
            f"prefixes {digests(result['netlists'])}) and every deck and log are in "
            f"build/crossings/{corner['name']}, and the run took {result['seconds']:.0f} s.",
            "",
            *crossing_table(result),
        ]
    (ROOT / DOC).write_text("\n".join(text) + "\n")
    return problems


def main():
    corners, rows = load(CONFIG)
    if not corners:
        sys.exit(f"{CONFIG} defines no crossing")
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    results = [crossing(corner, rows) for corner in corners]
    problems = write_doc(results, time.monotonic() - start)

    print(f"== wrote {DOC} in {(time.monotonic() - start) / 60:.1f} minutes")
    if problems:
        print(f"{len(problems)} misses or failures:")
        for problem in problems:
            print(f"  {problem}")
        sys.exit(1)


if __name__ == "__main__":
    main()

"""Print the README's results table from a sign-off run's spec/table.md files, with the bench and the source behind each row."""

import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("fintank", "core")


def load(config):
    """Rows and benches of a configuration and the files it includes."""
    data = tomllib.loads(config.read_text())
    rows, benches = list(data.get("spec", [])), list(data.get("bench", []))
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more_rows, more_benches = load(ROOT / include)
        rows.extend(more_rows)
        benches.extend(more_benches)
    return rows, benches


def deck_text(path):
    """A deck with the project files it includes."""
    text = path.read_text()
    for include in re.findall(r"\.include \$ROOT/(\S+)", text):
        if include.startswith("benches/"):
            text += deck_text(ROOT / include)
    return text


def source(config, bench):
    if config == "core":
        return "extracted core, signoff's own netlist; bias, buffer and divider schematic"
    if bench["name"] == "transformer":
        return "transformer model"
    own = {
        "model": "model against short transistor runs; extracted core, fingers merged; bias and buffer schematic",
        "code_step": "model from the extracted core's capacitance at all 16 codes, fingers merged",
        "cal": "model from block runs of the extracted core, fingers merged; logic in Icarus",
        "logic": "logic in Icarus",
        "flow": "logic routed by the stock OpenROAD flow, sky130hd",
    }
    if bench["name"] in own:
        return own[bench["name"]]
    if "deck" in bench:
        uses_core = re.search(r"ip/fintank\.spice|fintank_core", deck_text(ROOT / bench["deck"]))
    else:
        uses_core = "fintank_core" in bench.get("cell", [])
    return "extracted core, fingers merged; other blocks schematic" if uses_core else "schematic"


# the benches without transistor corners say where their figures come from
WHERE = {
    "flow.slack_slow_ns": "ss_100C_1v60 and ss_n40C_1v60",
    "flow.slack_fast_ns": "ff_n40C_1v95",
    "flow.violations": "routed design",
    "logic.failures": "Icarus, no corner",
    "logic.unknowns": "Icarus, no corner",
}

# the logic bench holds two testbenches, and only the first reads the model table
ORIGIN = {
    "logic.failures": "logic in Icarus around the typical model table",
    "logic.unknowns": "logic in Icarus with a fixed DIV clock, no model table",
}


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    print("| Row | Figure | Limit | Worst | Unit | Where | Status | Source |")
    print("|---|---|---|---|---|---|---|---|")
    for config in CONFIGS:
        rows, benches = load(ROOT / "signoff" / f"{config}.toml")
        bench_of = {bench["name"]: bench for bench in benches}
        # rows that share their words are matched in the order of the configuration
        figures_of = {}
        for row in rows:
            figures_of.setdefault(row.get("about", row["name"]), []).append(row["figure"])
        table = (run / config / "spec" / "table.md").read_text().splitlines()
        for line in table[2:]:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) < 8:
                continue
            about, limit, worst, unit, where, _, _, status = cells[:8]
            figures = figures_of.get(about, [])
            figure = figures.pop(0) if len(figures) > 1 else (figures[0] if figures else "?")
            bench = bench_of.get(figure.split(".")[0])
            origin = source(config, bench) if bench else "none"
            where = WHERE.get(figure, where)
            origin = ORIGIN.get(figure, origin)
            print(f"| {about} | `{figure}` | {limit} | {worst} | {unit} | {where} | {status} | {origin} |")


if __name__ == "__main__":
    main()

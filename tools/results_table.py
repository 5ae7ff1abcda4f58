"""Print the README's results table from a sign-off run's spec/table.md, with the bench behind each row."""

import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def specs(config):
    data = tomllib.loads(config.read_text())
    rows = list(data.get("spec", []))
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows.extend(specs(ROOT / include))
    return rows


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/fintank")
    table = (run / "spec" / "table.md").read_text().splitlines()
    bench_of = {}
    for row in specs(ROOT / "signoff" / "fintank.toml"):
        bench_of.setdefault(row.get("about", row["name"]), row["figure"])
    print("| Row | Figure | Limit | Worst | Unit | Where | Status |")
    print("|---|---|---|---|---|---|---|")
    for line in table[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) < 8:
            continue
        about, limit, worst, unit, where, _, _, status = cells[:8]
        print(f"| {about} | `{bench_of.get(about, '?')}` | {limit} | {worst} | {unit} | {where} | {status} |")


if __name__ == "__main__":
    main()

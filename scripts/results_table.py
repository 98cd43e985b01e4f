"""Writes the README's table of results from the figures of a sign-off run.

    python3 scripts/results_table.py build/signoff/onset_quad/spec/values.csv "RUN"

prints a Markdown table: each row of the specification and the project with its limit and its
figure at each corner, as the run printed them (a row over mismatch samples as the range of the
figures that the run printed), with the run's own words where it says more than the corner (a
temperature of its own, a statistic over samples), and the netlist that its bench simulates. RUN
names the run in the table's caption. A row with no figure says so."""

import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "slow", "fast"]


def rows():
    found = []
    for name in ("signoff/onset_quad.limits.toml", "signoff/onset_quad.toml"):
        found += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return found


def netlists():
    """For each bench, whether it simulates the drawn cells from their extraction: a bench that
    instantiates the VDBA or the squarer, or the top level that holds them, or a command whose cells
    name them."""
    config = tomllib.loads((ROOT / "signoff/onset_quad.toml").read_text())
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    found = {}
    for bench in config.get("bench", []):
        if "deck" in bench:
            text = (ROOT / bench["deck"]).read_text()
            uses = any(re.search(rf"(?m)^x\S+ .* {name}\b", text) for name in drawn) or "onset_quad.sp" in text
        else:
            uses = bool(drawn & set(bench.get("cell", [])))
        found[bench["name"]] = "extracted core" if uses else "schematic"
    # benches whose figures come from no transistor netlist of their own
    own = {"model": "model, fitted on the extracted core", "rtl": "RTL", "flow": "routed layout"}
    for name, kind in own.items():
        if name in found:
            found[name] = kind
    return found


def judged(row):
    """The corners at which the sign-off judges a row: a row over mismatch samples with no corners
    of its own is judged at the typical corner alone."""
    return row.get("corners", ["tt"] if "samples" in row else CORNERS)


def limit(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f"at least {row['min']}{unit}"
    return f"at most {row['max']}{unit}"


def read_values(path):
    """The figures of values.csv by row and corner, and the run's own words for each (a temperature,
    a statistic, a sample)."""
    values = defaultdict(lambda: defaultdict(list))
    words = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            where = re.fullmatch(r"([a-z]+)[ ,]*(.*)", record["where"])
            if where is None or where.group(1) not in CORNERS:
                sys.exit(f"unparsed corner in {record}")
            values[record["row"]][where.group(1)].append(float(record["value"]))
            words[record["row"], where.group(1)] = where.group(2)
    return values, words


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    values, words = read_values(sys.argv[1])
    kinds = netlists()
    print(f"| row | limit | {' | '.join(CORNERS)} | figure | netlist |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|---|")
    for row in rows():
        cells = []
        for corner in CORNERS:
            found = values[row["name"]].get(corner, [])
            if not found:
                cells.append("no figure" if corner in judged(row) else "")
            else:
                said = words[row["name"], corner]
                figure = f"{found[0]:.4g}" if len(found) == 1 else f"{min(found):.4g} to {max(found):.4g}"
                cells.append(f"{figure} ({said})" if said else figure)
        kind = kinds.get(row["figure"].split(".")[0], "no bench")
        print(f"| {row['name']} | {limit(row)} | {' | '.join(cells)} | {row['figure']} | {kind} |")
    print(f"\nWritten by scripts/results_table.py from {sys.argv[2]}.")


if __name__ == "__main__":
    main()

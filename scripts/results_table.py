"""Writes the README's table of results from the figures of a sign-off run.

    python3 scripts/results_table.py build/signoff/onset_quad/spec/values.csv "RUN"

prints a Markdown table: each row of the specification and the project with its limit and its
figure at each corner, as the run printed them (mismatch samples as their range). RUN names the run
in the table's caption. A row with no figure says so."""

import csv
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


def limit(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f"at least {row['min']}{unit}"
    return f"at most {row['max']}{unit}"


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    values = defaultdict(lambda: defaultdict(list))
    with open(sys.argv[1], newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0].split("_")[0]
            values[record["row"]][corner].append(float(record["value"]))
    print(f"| row | limit | {' | '.join(CORNERS)} | figure |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|")
    for row in rows():
        cells = []
        for corner in CORNERS:
            found = values[row["name"]].get(corner, [])
            if not found:
                cells.append("no figure" if corner in row.get("corners", CORNERS) else "")
            elif len(found) == 1:
                cells.append(f"{found[0]:.4g}")
            else:
                cells.append(f"{min(found):.4g} to {max(found):.4g} ({len(found)} samples)")
        print(f"| {row['name']} | {limit(row)} | {' | '.join(cells)} | {row['figure']} |")
    print(f"\nWritten by scripts/results_table.py from {sys.argv[2]}.")


if __name__ == "__main__":
    main()

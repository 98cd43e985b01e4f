#!/usr/bin/env python3
"""Frequency of a 27 C trim over temperature: the resonator on transistors against the model.

`drift_table.py code MODEL` prints the code that the model trims at 27 C, and
`drift_table.py table MODEL TRANSISTORS` prints the table of `make drift`, from the model bench's
model_sweep.json under MODEL and the resonator runs under TRANSISTORS. Any run without a figure stops
the script."""

import json
import pathlib
import re
import sys

TEMPERATURES = (-40.0, 27.0, 125.0)


def fail(message):
    sys.exit(f"drift_table: {message}")


def model_record(folder):
    paths = sorted(pathlib.Path(folder).glob("spec/model/*/model_sweep.json"))
    if len(paths) != 1:
        fail(f"need exactly one model_sweep.json under {folder}/spec/model, found {len(paths)}")
    record = json.loads(paths[0].read_text())
    if record.get("drift_code") is None:
        fail(f"{paths[0]} holds no drift code; the model ran as a mismatch sample")
    curves = {float(key): value for key, value in record["mhz"].items()}
    missing = [t for t in TEMPERATURES if t not in curves]
    if missing:
        fail(f"{paths[0]} has no curve at {missing} C")
    return int(record["drift_code"]), curves


def resonator_runs(folder):
    """{temperature: (code, MHz)} from each resonator run's deck and log."""
    runs = {}
    for deck in sorted(pathlib.Path(folder).glob("spec/resonator/**/run.sp")):
        text = deck.read_text()
        temperature = re.search(r"(?m)^\.temp\s+([-+0-9.eE]+)", text)
        code = re.search(r"(?m)^\.param code=(\d+)", text)
        log = deck.with_name("run.log")
        found = re.search(r"(?m)^f_osc_mhz\s*=\s*([-+0-9.eE]+)", log.read_text() if log.is_file() else "")
        if not (temperature and code and found):
            fail(f"{deck.parent} gave no temperature, code or f_osc_mhz")
        runs[float(temperature.group(1))] = (int(code.group(1)), float(found.group(1)))
    missing = [t for t in TEMPERATURES if t not in runs]
    if missing:
        fail(f"no resonator run at {missing} C under {folder}")
    return runs


def drift_pct(values):
    """Largest change from the 27 C value, in percent of it."""
    base = values[27.0]
    return max(100.0 * abs(values[t] - base) / base for t in TEMPERATURES)


def table(code, curves, runs):
    codes = {run_code for run_code, _ in runs.values()}
    if codes != {code}:
        fail(f"the resonator ran at codes {sorted(codes)}, the model trims code {code}")
    transistors = {t: mhz for t, (_, mhz) in runs.items()}
    model = {t: curves[t][code] for t in TEMPERATURES}
    lines = ["| temperature | resonator MHz | model MHz | model error % |", "|---|---|---|---|"]
    for t in TEMPERATURES:
        error = 100 * (model[t] - transistors[t]) / transistors[t]
        lines.append(f"| {t:g} C | {transistors[t]:.4f} | {model[t]:.4f} | {error:+.2f} |")
    lines.append("")
    lines.append(f"code {code}; drift of the 27 C trim over -40 to 125 C: "
                 f"resonator {drift_pct(transistors):.2f} %, model {drift_pct(model):.2f} %")
    return "\n".join(lines)


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "code":
        print(model_record(sys.argv[2])[0])
    elif len(sys.argv) == 4 and sys.argv[1] == "table":
        code, curves = model_record(sys.argv[2])
        print(table(code, curves, resonator_runs(sys.argv[3])))
    else:
        fail("usage: drift_table.py code MODEL | drift_table.py table MODEL TRANSISTORS")


if __name__ == "__main__":
    main()

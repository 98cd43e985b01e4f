#!/usr/bin/env python3
"""Table of the resonator's frequency at a few codes per corner against the model's sweep.

Reads the runs of `make model-check`: MODEL/spec/model/CORNER/model_sweep.json and each resonator
run's deck and log under TRANSISTORS/spec/resonator/. Stops on any run without a figure."""

import json
import pathlib
import re
import sys


def fail(message):
    sys.exit(f"model_check: {message}")


def model_curves(folder):
    curves = {}
    for path in sorted(folder.glob("spec/model/*/model_sweep.json")):
        record = json.loads(path.read_text())
        curves[path.parent.name] = record["mhz"][f"{record['corner_temperature']:g}"]
    if not curves:
        fail(f"no model_sweep.json under {folder}/spec/model")
    return curves


def transistor_runs(folder):
    runs = []
    for deck in sorted(folder.glob("spec/resonator/**/run.sp")):
        text = deck.read_text()
        corner = re.match(r"(\w+?)_code_", deck.parent.name)
        code = re.search(r"(?m)^\.param code=(\d+)", text)
        log = deck.with_name("run.log")
        found = re.search(r"(?m)^f_osc_mhz\s*=\s*([-+0-9.eE]+)", log.read_text() if log.is_file() else "")
        if not (corner and code and found):
            fail(f"{deck.parent} gave no corner, code or f_osc_mhz")
        runs.append((corner.group(1), int(code.group(1)), float(found.group(1))))
    if not runs:
        fail(f"no resonator runs under {folder}/spec/resonator")
    return runs


def main():
    if len(sys.argv) != 3:
        fail("usage: model_check.py MODEL TRANSISTORS")
    curves = model_curves(pathlib.Path(sys.argv[1]))
    folder = pathlib.Path(sys.argv[2])
    print("| corner | code | resonator MHz | model MHz | model error % |")
    print("|---|---|---|---|---|")
    worst = 0.0
    for corner, code, transistors in sorted(transistor_runs(folder)):
        if corner not in curves:
            fail(f"no model run at {corner}")
        model = curves[corner][code]
        error = 100 * (model - transistors) / transistors
        worst = max(worst, abs(error))
        print(f"| {corner} | {code} | {transistors:.4f} | {model:.4f} | {error:+.2f} |")
    print(f"\nlargest |model error|: {worst:.2f} %")


if __name__ == "__main__":
    main()

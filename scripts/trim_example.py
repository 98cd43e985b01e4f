"""Worked example of the trim procedure on the Verilog-A model of each corner, for the datasheet.

    python3 scripts/trim_example.py build/signoff/onset_quad/spec "RUN"

Bisection MSB first on the model's frequency at 27 C (a bit is kept while the frequency stays at or
below 2.00 MHz), then the code found and its two neighbours, of which the nearest to 2.00 MHz is
kept. Prints a Markdown table, with RUN in its caption."""

import json
import pathlib
import sys

CORNERS = ("tt", "slow", "fast")
TARGET_MHZ = 2.0


def search(mhz):
    code, trials = 0, []
    for bit in range(7, -1, -1):
        trial = code | (1 << bit)
        kept = mhz[trial] <= TARGET_MHZ
        trials.append((trial, mhz[trial], kept))
        if kept:
            code = trial
    neighbours = [c for c in (code - 1, code, code + 1) if 0 <= c <= 255]
    best = min(neighbours, key=lambda c: abs(mhz[c] - TARGET_MHZ))
    return trials, code, best


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    run = pathlib.Path(sys.argv[1])
    print("| corner | bisection, code: MHz (kept in bold) | found | neighbours, MHz | kept code | MHz |")
    print("|---|---|---|---|---|---|")
    for corner in CORNERS:
        path = run / "model" / corner / "model_sweep.json"
        try:
            mhz = json.loads(path.read_text())["mhz"]["27"]
        except (OSError, ValueError, KeyError) as error:
            sys.exit(f"trim_example: {path}: {error}")
        if len(mhz) != 256:
            sys.exit(f"trim_example: {path}: expected 256 frequencies")
        trials, code, best = search(mhz)
        steps = ", ".join(f"**{c}: {f:.3f}**" if kept else f"{c}: {f:.3f}" for c, f, kept in trials)
        around = ", ".join(f"{c}: {mhz[c]:.3f}" for c in (code - 1, code + 1) if 0 <= c <= 255)
        print(f"| {corner} | {steps} | {code} | {around} | {best} | {mhz[best]:.3f} |")
    print(f"\nWritten by scripts/trim_example.py from the model bench of {sys.argv[2]}.")


if __name__ == "__main__":
    main()

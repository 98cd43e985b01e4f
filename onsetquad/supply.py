"""Supply sensitivity of the resonator at tt and its split into causes, from the supply bench's runs."""

import math
import pathlib
import re
import sys
from dataclasses import dataclass

SUPPLIES = (3.0, 3.3, 3.6)
MIDDLE = 3.3
FIGURES = ("f_osc_mhz", "amp_mv", "vref_v")

# held parameter of each cause, in the table's order
CAUSES = {
    "vref_hold": "vref",
    "vdd_vdba": "VDBA supply",
    "vdd_squarer": "DAC and squarer supply",
    "vdd_bias": "bias supply",
    "vdd_agc": "damping and AGC supply",
    "vdd_comparator": "comparator supply",
}

# vref is held at the level that the 3.3 V run prints, to five decimals
VREF_TOLERANCE = 1e-4


class SupplyError(Exception):
    pass


@dataclass
class Run:
    folder: pathlib.Path
    supply: float
    code: int
    held: dict
    figures: dict


def parameters(text):
    """The last numeric value of each .param of a run deck, since signoff repeats its settings after
    the deck's own lines. A parameter whose last value is an expression is left out."""
    values = {}
    for name, value in re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*(\S+)", text):
        try:
            values[name] = float(value)
        except ValueError:
            values.pop(name, None)
    return values


def figures(text, where):
    found = {}
    for name in FIGURES:
        printed = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
        if not printed:
            raise SupplyError(f"{where} printed no {name}")
        try:
            values = {float(value) for value in printed}
        except ValueError:
            raise SupplyError(f"{where} printed {name} = {printed[0]}, not a number") from None
        if len(values) != 1:
            raise SupplyError(f"{where} printed {name} {len(printed)} times with different values")
        value = values.pop()
        if not math.isfinite(value):
            raise SupplyError(f"{where} printed {name} = {value}")
        found[name] = value
    return found


def read_run(deck):
    log = deck.with_name("run.log")
    if not log.is_file():
        raise SupplyError(f"{deck.parent} has no run.log")
    values = parameters(deck.read_text())
    for name in ("vdd", "code"):
        if name not in values:
            raise SupplyError(f"{deck} sets no {name}")
    held = {name: values[name] for name in CAUSES if name in values}
    if held.get("vref_hold") == 0:
        del held["vref_hold"]
    return Run(deck.parent, values["vdd"], int(values["code"]), held, figures(log.read_text(), deck.parent))


def read_runs(folder):
    decks = sorted(pathlib.Path(folder).glob("**/spec/supply/*/run.sp"))
    if not decks:
        raise SupplyError(f"no supply run under {folder}")
    runs = [read_run(deck) for deck in decks]
    codes = {run.code for run in runs}
    if len(codes) != 1:
        raise SupplyError(f"the runs under {folder} are at codes {sorted(codes)}")
    for run in runs:
        if run.supply not in SUPPLIES:
            raise SupplyError(f"{run.folder} runs at {run.supply} V")
        if len(run.held) > 1:
            raise SupplyError(f"{run.folder} holds {', '.join(sorted(run.held))} at once")
    return runs


def at_supplies(runs, supplies, what):
    found = {}
    for run in runs:
        if run.supply in found:
            raise SupplyError(f"{what} ran twice at {run.supply} V: {found[run.supply].folder}, {run.folder}")
        found[run.supply] = run
    missing = [supply for supply in supplies if supply not in found]
    if missing:
        raise SupplyError(f"{what} has no run at {', '.join(f'{supply} V' for supply in missing)}")
    return found


def whole_runs(runs):
    return at_supplies([run for run in runs if not run.held], SUPPLIES, "the unheld bench")


def vref_level(runs):
    return whole_runs(runs)[MIDDLE].figures["vref_v"]


def signed(value, places=2):
    return f"{round(value, places) + 0.0:+.{places}f}"


def per_volt(low, high, span, reference):
    """Change from low to high, in percent of reference per volt."""
    return 100 * (high - low) / reference / span


def split(runs, causes):
    """{cause: (held run at 3.0 V, held run at 3.6 V)}, each held at its 3.3 V level."""
    whole = whole_runs(runs)
    pairs = {}
    for name in causes:
        held = [run for run in runs if name in run.held]
        pair = at_supplies(held, (SUPPLIES[0], SUPPLIES[-1]), f"the bench with {CAUSES[name]} held")
        for run in pair.values():
            level = run.held[name]
            if name == "vref_hold":
                wanted, tolerance = whole[MIDDLE].figures["vref_v"], VREF_TOLERANCE
            else:
                wanted, tolerance = MIDDLE, 1e-9
            if abs(level - wanted) > tolerance:
                raise SupplyError(f"{run.folder} holds {name} at {level:g}, "
                                  f"not at its 3.3 V level {wanted:g}")
        pairs[name] = (pair[SUPPLIES[0]], pair[SUPPLIES[-1]])
    return pairs


def frequency(run):
    return run.figures["f_osc_mhz"]


def amplitude(run):
    return run.figures["amp_mv"]


def table(runs, causes=tuple(CAUSES)):
    whole = whole_runs(runs)
    pairs = split(runs, causes)
    reference = frequency(whole[MIDDLE])
    span = SUPPLIES[-1] - SUPPLIES[0]

    # supplies, each with its change from the one below
    lines = [f"Resonator at tt, code {whole[MIDDLE].code}", "",
             "| avdd | f_osc MHz | amplitude mV | vref V | change of f from the row above, %/V |",
             "|---|---|---|---|---|"]
    steps = []
    for index, supply in enumerate(SUPPLIES):
        run = whole[supply]
        step = ""
        if index:
            below = SUPPLIES[index - 1]
            slope = per_volt(frequency(whole[below]), frequency(run), supply - below, reference)
            steps.append((slope, f"{below:.1f} to {supply:.1f} V"))
            step = signed(slope)
        lines.append(f"| {supply:.1f} V | {frequency(run):.5f} | {amplitude(run):.1f} | "
                     f"{run.figures['vref_v']:.4f} | {step} |")
    largest, where = max(steps, key=lambda item: abs(item[0]))
    lines += ["", f"Largest change per volt: {signed(largest)} %/V, from {where}.", ""]

    # split, 3.0 to 3.6 V
    overall = per_volt(frequency(whole[SUPPLIES[0]]), frequency(whole[SUPPLIES[-1]]), span, reference)
    amplitude_slope = (amplitude(whole[SUPPLIES[-1]]) - amplitude(whole[SUPPLIES[0]])) / span
    lines += ["Change from 3.0 to 3.6 V with each cause held at its 3.3 V level:", "",
              "| held | f, %/V | part of the cause, %/V | amplitude, mV/V |",
              "|---|---|---|---|",
              f"| nothing | {signed(overall)} | | {signed(amplitude_slope, 1)} |"]
    parts = 0.0
    for name, (held_low, held_high) in pairs.items():
        held = per_volt(frequency(held_low), frequency(held_high), span, reference)
        held_amplitude = (amplitude(held_high) - amplitude(held_low)) / span
        label = CAUSES[name]
        if name == "vref_hold":
            label = f"vref ({held_low.held[name]:.5f} V)"
        else:
            parts += overall - held
        lines.append(f"| {label} | {signed(held)} | {signed(overall - held)} | {signed(held_amplitude, 1)} |")
    if any(name != "vref_hold" for name in pairs):
        lines.append(f"| sum of the groups' rows | | {signed(parts)} | |")
    return "\n".join(lines)


def main(arguments):
    usage = "usage: python3 -m onsetquad.supply vref FOLDER | table FOLDER [CAUSE,...]"
    if len(arguments) == 2 and arguments[0] == "vref":
        print(f"{vref_level(read_runs(arguments[1])):.5f}")
    elif len(arguments) in (2, 3) and arguments[0] == "table":
        causes = arguments[2].split(",") if len(arguments) == 3 else list(CAUSES)
        unknown = [name for name in causes if name not in CAUSES]
        if unknown:
            raise SupplyError(f"no cause {', '.join(unknown)}; the causes are {', '.join(CAUSES)}")
        print(table(read_runs(arguments[1]), causes))
    else:
        raise SupplyError(usage)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SupplyError as error:
        sys.exit(f"supply: {error}")

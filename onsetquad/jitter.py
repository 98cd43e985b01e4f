"""Period jitter of ph0, an estimate: noise sources sized from .noise drive a seeded transient of the
resonator and its comparators, and each period of c0 is compared with a noiseless twin's.

Run as `python3 -m onsetquad.jitter RUN OUT` after `signoff sim` has run the resonator bench into
RUN (its tt folder), so that the decks take that run's header and cells. ngspice's devices are silent
in a transient, so the noise comes only from the sources, and flicker noise is left out."""

import argparse
import json
import math
import pathlib
import re
import resource
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from onsetquad import measure
from onsetquad.measure import MeasurementError
from onsetquad.spice import Environment

# what each .noise analysis of benches/jitter_noise.sp senses, by the name of its raw file
SENSES = ("z1", "z2", "w1", "w2", "c0", "c1", "lowpass")
CURRENT_NODES = ("z1", "z2", "w1", "w2")
# the columns of a run's noise record, each a source of benches/jitter.sp
SOURCES = ("z1", "z2", "w1", "w2", "c0", "c1", "lp1", "lp2", "z1_slow", "z2_slow", "w1_slow", "w2_slow")
# A comparator's source is read as the difference of two node voltages, which leaves about 1e-18 V
# where the source is set to zero. Every sigma is above 1e-9.
ROUNDING = 1e-12
COMPARATORS = {"c0": "xci", "c1": "xcq"}
LOWPASS_RESISTORS = {"c0": "xrlp1", "c1": "xrlp2"}

# The bias chain's copies and vref's filters reach z and w through large gate capacitances and the
# filters' RC, so their noise falls above a corner near 1 MHz and gets a low-pass source of its own.
SLOW_BLOCKS = ("xdac", "xsq", "xbias", "xmref_a", "xmout_a", "xmref_r", "xmout_r",
               "xrvi", "xrvq", "xrvdi", "xrvdq", "xrva")

# which sources each run keeps
PARTS = {
    "twin": (),
    "full": ("z", "w", "c", "lp"),
    "integrators": ("z",),
    "followers": ("w",),
    "comparators": ("c",),
    "lowpass": ("lp",),
}
FLOOR_SCALE = 0.01

# The sources' step is 2^-29 s (1.86 ns), so that every point of their grid is exact in binary. On grids
# of 2 ns and 1.9 ns ngspice stopped at a grid point with a time step near 2e-21 s.
STEP = 2.0 ** -29
SETTLE = 12e-6
STOP = 34e-6
MIN_PERIODS = 40
SEED_CHECK_STOP = 1e-6


def read_raw(path):
    """Names and values of an ngspice ASCII raw file of real vectors."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from error
    header = {}
    for line in lines:
        key, _, value = line.partition(":")
        if key in ("No. Variables", "No. Points", "Flags"):
            header[key] = value.strip()
        if line.startswith("Variables:"):
            break
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"{path}: not an ngspice raw file") from error
    if header.get("Flags") != "real":
        raise MeasurementError(f"{path}: flags {header.get('Flags')}, expected real")
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2:
            raise MeasurementError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError as error:
            raise MeasurementError(f"{path}: garbled value line {line!r}") from error
    if len(names) != count or len(numbers) != count * points:
        raise MeasurementError(f"{path}: {len(numbers)} values, expected {count} x {points}")
    return names, np.array(numbers).reshape(points, count)


def block_of(device):
    """Top-level instance of an ngspice noise generator's name (n.xvi.xm4.nsg13_hv_pmos -> xvi)."""
    parts = device.split(".")
    if len(parts) > 1 and parts[0] in ("n", "r"):
        return parts[1]
    return parts[0]


def noise_spectra(path):
    """Frequency, output and input spectra, and each block's spectrum without its flicker parts.

    Each device's vector is followed by its generators' vectors (NAME_flicker, NAME_idid and so on).
    The white part is the device's total less every generator named flicker or 1overf. The kit's
    resistor model names its thermal and flicker generators alike, so a resistor is taken whole."""
    names, values = read_raw(path)
    if not names or names[0] != "frequency":
        raise MeasurementError(f"{path}: the first vector is not frequency")
    for required in ("onoise_spectrum", "inoise_spectrum"):
        if required not in names:
            raise MeasurementError(f"{path}: no {required}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{path}: a value is not finite")
    frequency = values[:, 0]
    blocks = {}
    flicker = {}
    device = None
    for index, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        label = name[len("onoise_"):]
        if device and label.startswith(device + "_"):
            if re.search(r"_(flicker|1overf)$", label):
                flicker[block_of(device)] -= values[:, index]
            continue
        device = label
        if np.any(values[:, index] < 0):
            raise MeasurementError(f"{path}: {device} has a negative noise density")
        block = block_of(device)
        blocks[block] = blocks.get(block, 0.0) + values[:, index]
        flicker.setdefault(block, 0.0)
    if not blocks:
        raise MeasurementError(f"{path}: no device parts; .noise needs a summary count of 1")
    white = {block: np.maximum(blocks[block] + flicker[block], 0.0) for block in blocks}
    total = sum(blocks.values())
    output = values[:, names.index("onoise_spectrum")]
    if not np.allclose(total, output, rtol=1e-6, atol=0):
        raise MeasurementError(f"{path}: the device parts do not add up to the output spectrum")
    return {"frequency": frequency, "output": output,
            "input": values[:, names.index("inoise_spectrum")], "white": white}


def density_at(frequency, spectrum, at):
    """A spectrum at one frequency inside its sweep, interpolated on log-log axes."""
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at:g} Hz is outside the sweep")
    if np.any(spectrum <= 0):
        return float(np.interp(at, frequency, spectrum))
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(spectrum))))


def lowpass_fit(frequency, spectrum, at):
    """Plateau and corner of a first-order low-pass through the spectrum's lowest point and its value
    at `at`. A spectrum that does not fall gives an infinite corner (white at its value there)."""
    plateau = float(spectrum[0])
    there = density_at(frequency, spectrum, at)
    if plateau <= 0 or there <= 0:
        return 0.0, math.inf
    if plateau <= there * 1.001:
        return there, math.inf
    return plateau, at / math.sqrt(plateau / there - 1.0)


def step_sigma(density, step):
    """rms of a trrandom source's steps of length `step` for a one-sided density: the two-sided
    density of held Gaussian steps is sigma^2 * step."""
    if not (math.isfinite(density) and density >= 0):
        raise MeasurementError(f"density {density!r} is not a non-negative number")
    if not (math.isfinite(step) and step > 0):
        raise MeasurementError(f"step {step!r} is not a positive time")
    return math.sqrt(density / (2.0 * step))


def check_edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3:
        raise MeasurementError(f"{name}: fewer than three edges")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError(f"{name}: an edge is not finite")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name}: edges do not increase")
    return edges


def period_jitter(edges, twin):
    """rms change of each period against the twin's same period, and the number of periods.

    Each edge is paired with the twin's nearest edge within a quarter period. Edges without a partner
    may only stand at either end of a record, so that a lost or doubled edge fails."""
    edges = check_edges(edges, "edges")
    twin = check_edges(twin, "twin edges")
    period = float(np.median(np.diff(twin)))
    nearest = np.clip(np.searchsorted(twin, edges), 1, twin.size - 1)
    nearest -= (edges - twin[nearest - 1]) < (twin[nearest] - edges)
    paired = np.abs(edges - twin[nearest]) < 0.25 * period
    mine = np.nonzero(paired)[0]
    if mine.size < 3:
        raise MeasurementError("fewer than three edges pair with the twin's")
    theirs = nearest[mine]
    if np.any(np.diff(mine) != 1) or np.any(np.diff(theirs) != 1):
        raise MeasurementError("an edge inside the records has no partner in the other")
    changes = np.diff(edges[mine]) - np.diff(twin[theirs])
    return float(np.sqrt(np.mean(changes ** 2))), int(changes.size)


def rising_edges(path, vdd, start):
    """Rising edges of c0 after `start` from a jitter record."""
    data = measure.load_wrdata(path, ["c0", "c1", "w1", "w2", "vref", "vctrl"])
    edges = measure.hysteretic_edges(data["time"], data["c0"], 0.25 * vdd, 0.5 * vdd)
    return edges[edges > start]


def source_levels(values, sigma):
    """A source's successive levels in units of its sigma, one a step. Where the source is read as the
    difference of two node voltages its last digits vary within a step, so only a move of more than a
    millionth of sigma starts a new level."""
    levels = np.asarray(values, dtype=float) / sigma
    change = np.nonzero(np.abs(np.diff(levels)) > 1e-6)[0]
    return levels[np.concatenate(([0], change + 1))]


def check_sources(path, params, stop):
    """Every source of a run that is set stepped once a step with the rms asked for (within four
    standard errors), and every other one stayed at zero. Returns each set source's levels."""
    data = measure.load_wrdata(path, list(SOURCES))
    found = {}
    for name in SOURCES:
        sigma = float(params[f"sigma_{name}"])
        values = data[name]
        if sigma == 0:
            if np.any(np.abs(values) > ROUNDING):
                raise MeasurementError(f"{path.name}: source {name} moved while set to zero")
            continue
        levels = source_levels(values, sigma)[1:]
        steps = stop / STEP
        if not 0.99 * steps <= levels.size <= steps + 2:
            raise MeasurementError(f"{path.name}: source {name} took {levels.size} levels in {steps:.0f} "
                                   "steps")
        ratio = float(np.std(levels))
        if abs(ratio - 1.0) > 4.0 / math.sqrt(2.0 * levels.size):
            raise MeasurementError(f"{path.name}: source {name} has {ratio:.4f} times the rms asked for")
        found[name] = levels
    return found


class ResonatorRun(Environment):
    """The header, cells and settled figures of a signoff run of the resonator bench."""

    def __init__(self, run, folder):
        run = pathlib.Path(run)
        deck = run / "run.sp"
        cells = run / "cells.spice"
        log = run / "run.log"
        spiceinit = run.parent.parent.parent / "spice" / ".spiceinit"
        for path in (deck, cells, log, spiceinit):
            if not path.is_file():
                raise MeasurementError(f"{path} is missing")
        lines = deck.read_text().splitlines()
        try:
            end = lines.index(".include cells.spice")
        except ValueError as error:
            raise MeasurementError(f"{deck}: no .include cells.spice") from error
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = self.folder / "header.sp"
        self.header.write_text("\n".join(lines[1:end]) + "\n")
        self.netlist = cells.resolve()
        shutil.copy(spiceinit, self.folder / ".spiceinit")
        found = dict(re.findall(r"(?m)^\.param (vdd)=(\S+)$", "\n".join(lines[:end])))
        if "vdd" not in found:
            raise MeasurementError(f"{deck}: no .param vdd")
        self.vdd = float(found["vdd"])
        self.corner = lines[0].lstrip("* ").strip()
        self.figures = {}
        for name, value in re.findall(r"(?m)^(f_osc_mhz|amp_mv|vctrl_v)\s*=\s*(\S+)$", log.read_text()):
            self.figures[name] = float(value)
        if len(self.figures) != 3:
            raise MeasurementError(f"{log}: no f_osc_mhz, amp_mv and vctrl_v")


def densities(run):
    """One-sided densities of every source at the oscillation frequency, white parts only."""
    deck = run.deck("jitter_noise", "jitter_noise", {"vctrl_set": f"{run.figures['vctrl_v']:.6g}"})
    run.run(deck)
    frequency = run.figures["f_osc_mhz"] * 1e6
    found = {"table": {}}
    for sense in SENSES:
        spectra = noise_spectra(run.folder / f"jitter_noise_{sense}.raw")
        sweep = spectra["frequency"]
        white = spectra["white"]
        found["table"][sense] = {block: density_at(sweep, part, frequency) for block, part in white.items()}
        if sense in CURRENT_NODES:
            fast = sum(part for block, part in white.items() if block not in SLOW_BLOCKS)
            slow = sum(part for block, part in white.items() if block in SLOW_BLOCKS)
            found[sense] = density_at(sweep, fast, frequency)
            found[f"{sense}_slow"], found[f"{sense}_corner"] = lowpass_fit(sweep, slow, frequency)
        elif sense in COMPARATORS:
            output = density_at(sweep, spectra["output"], frequency)
            gain = output / density_at(sweep, spectra["input"], frequency)
            own = sum(part for block, part in white.items() if block != LOWPASS_RESISTORS[sense])
            found[sense] = density_at(sweep, own, frequency) / gain
            found[f"{sense}_gain"] = math.sqrt(gain)
        else:
            found[sense] = density_at(sweep, sum(white.values()), frequency)
    return found


def source_params(found, parts, scale=1.0):
    """The deck's sigma and tau parameters for the sources that a run keeps."""
    params = {"step": repr(STEP)}
    for node in CURRENT_NODES:
        kind = node[0]
        on = scale if kind in parts else 0.0
        params[f"sigma_{node}"] = f"{on * step_sigma(found[node], STEP):.6g}"
        params[f"sigma_{node}_slow"] = f"{on * step_sigma(found[node + '_slow'], STEP):.6g}"
        corner = found[f"{node}_corner"]
        params[f"tau_{node}"] = f"{1.0 / (2 * math.pi * corner) if math.isfinite(corner) else 1e-12:.6g}"
    comparators = scale if "c" in parts else 0.0
    resistors = scale if "lp" in parts else 0.0
    for comparator, resistor in (("c0", "lp1"), ("c1", "lp2")):
        params[f"sigma_{comparator}"] = f"{comparators * step_sigma(found[comparator], STEP):.6g}"
        params[f"sigma_{resistor}"] = f"{resistors * step_sigma(found['lowpass'], STEP):.6g}"
    return params


def in_parallel(work, names, jobs):
    """work(name) for every name, `jobs` at a time; the first failure cancels the runs not started."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(work, name) for name in names}
        try:
            return {name: future.result() for name, future in futures.items()}
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise


def check_seeds(run, found, seed):
    """Two runs at one seed give the same records and another seed different ones, and a run that
    keeps only the comparators' sources draws the same comparator noise as one that keeps them all."""
    cases = {"seed_a": (seed, PARTS["full"]), "seed_b": (seed, PARTS["full"]),
             "seed_other": (seed + 1, PARTS["full"]), "seed_comparators": (seed, PARTS["comparators"])}
    params = {label: dict(source_params(found, parts), seed=str(use_seed), tstop=f"{SEED_CHECK_STOP:g}")
              for label, (use_seed, parts) in cases.items()}

    def one(label):
        run.run(run.deck("jitter", label, params[label], record=True))
        return check_sources(run.folder / f"noise_{label}.txt", params[label], SEED_CHECK_STOP)

    levels = in_parallel(one, cases, 2)
    text = {label: (run.folder / f"{label}.txt").read_text() + (run.folder / f"noise_{label}.txt").read_text()
            for label in cases}
    if text["seed_a"] != text["seed_b"]:
        raise MeasurementError("two runs at one seed gave different records")
    if text["seed_a"] == text["seed_other"]:
        raise MeasurementError("two seeds gave the same record")
    full, alone = levels["seed_a"]["c0"], levels["seed_comparators"]["c0"]
    count = min(full.size, alone.size)
    if not np.allclose(full[:count], alone[:count], rtol=0, atol=1e-6):
        raise MeasurementError("the comparator's noise changed when the other sources were set to zero")
    return count


def transients(run, found, seed, jobs):
    runs = {name: source_params(found, parts) for name, parts in PARTS.items()}
    runs["floor"] = source_params(found, PARTS["full"], FLOOR_SCALE)

    def one(name):
        params = dict(runs[name], seed=str(seed), tstop=f"{STOP:g}")
        run.run(run.deck("jitter", f"jitter_{name}", params, record=True))
        check_sources(run.folder / f"noise_jitter_{name}.txt", params, STOP)
        return rising_edges(run.folder / f"jitter_{name}.txt", run.vdd, SETTLE)

    edges = in_parallel(one, runs, jobs)
    figures = {}
    for name in runs:
        if name == "twin":
            continue
        jitter, periods = period_jitter(edges[name], edges["twin"])
        if periods < MIN_PERIODS:
            raise MeasurementError(f"{name}: {periods} periods, fewer than {MIN_PERIODS}")
        figures[name] = (jitter, periods)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="tt folder of a signoff run of the resonator bench")
    parser.add_argument("out", help="folder for the decks, records and summary")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args()

    run = ResonatorRun(arguments.run, arguments.out)
    found = densities(run)
    levels_checked = check_seeds(run, found, arguments.seed)
    results = transients(run, found, arguments.seed, arguments.jobs)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    figures = {
        "period_jitter_ps": results["full"][0] * 1e12,
        "jitter_integrators_ps": results["integrators"][0] * 1e12,
        "jitter_followers_ps": results["followers"][0] * 1e12,
        "jitter_comparators_ps": results["comparators"][0] * 1e12,
        "jitter_lowpass_ps": results["lowpass"][0] * 1e12,
        "jitter_floor_ps": results["floor"][0] * 1e12,
        "periods": results["full"][1],
        "f_osc_mhz": run.figures["f_osc_mhz"],
        "amp_mv": run.figures["amp_mv"],
        "seed": arguments.seed,
        "seed_levels_checked": levels_checked,
        "ngspice_cpu_s": cpu.ru_utime + cpu.ru_stime,
    }
    for node in CURRENT_NODES:
        figures[f"i_{node}_pa_rthz"] = math.sqrt(found[node]) * 1e12
        figures[f"i_{node}_slow_pa_rthz"] = math.sqrt(found[f"{node}_slow"]) * 1e12
        figures[f"{node}_corner_mhz"] = found[f"{node}_corner"] / 1e6
    for comparator in COMPARATORS:
        figures[f"v_{comparator}_nv_rthz"] = math.sqrt(found[comparator]) * 1e9
        figures[f"{comparator}_preamp_gain"] = found[f"{comparator}_gain"]
    figures["i_lowpass_pa_rthz"] = math.sqrt(found["lowpass"]) * 1e12
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    summary = {"corner": run.corner, "figures": figures, "parts": {k: list(v) for k, v in PARTS.items()},
               "blocks": found["table"], "step_s": STEP, "settle_s": SETTLE, "stop_s": STOP}
    (run.folder / "jitter.json").write_text(json.dumps(summary, indent=1, sort_keys=True) + "\n")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"jitter: {error}")

"""Datasheet curves from the records of one sign-off run of signoff/onset_quad.toml.

usage: python3 scripts/plots.py RUN_FOLDER OUT_FOLDER "RUN NAME"

RUN_FOLDER is the run's spec folder (build/signoff/onset_quad/spec), and RUN NAME goes into every
figure's caption with the netlist that made the curve."""

import json
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from onsetquad import measure, post  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
# each corner's own temperature, the key of the model's curve fitted there
TEMPERATURES = {"tt": "27", "slow": "-40", "fast": "125"}
SIZE = (6.4, 4.0)
DPI = 100


def figures_of(log):
    """The `name = value` lines of a bench's log."""
    try:
        text = pathlib.Path(log).read_text()
    except OSError as error:
        raise measure.MeasurementError(f"{log}: {error}") from error
    return {name: float(value) for name, value in
            re.findall(r"(?m)^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", text)}


def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.3", ha="left", va="bottom")


def save(figure, path):
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# frequency against code

def frequency_curve(run, out, name):
    figure, (whole, near) = plt.subplots(1, 2, figsize=(8.0, 4.0))
    for corner in CORNERS:
        sweep_path = run / "model" / corner / "model_sweep.json"
        try:
            sweep = json.loads(sweep_path.read_text())
        except (OSError, ValueError) as error:
            raise measure.MeasurementError(f"{sweep_path}: {error}") from error
        codes = np.asarray(sweep["codes"], dtype=float)
        mhz = np.asarray(sweep["mhz"][TEMPERATURES[corner]], dtype=float)
        if codes.shape != mhz.shape or codes.size != 256:
            raise measure.MeasurementError(f"{sweep_path}: expected 256 codes and frequencies")
        colour = COLOURS[corner]
        for axes in (whole, near):
            axes.plot(codes, mhz, color=colour, linewidth=1,
                      label=f"{corner} ({TEMPERATURES[corner]} C), model")

        # whole-circuit points: the trim's three codes and the tuning ends
        trim = json.loads((run / "trim" / corner / "trim_model.json").read_text())
        points = {int(code): figures["freq_mhz"] for code, figures in trim["transistors"].items()}
        tune = figures_of(run / "tune" / corner / "command.log")
        points[255] = tune["f_top_mhz"]
        points[48] = tune["f_bottom_mhz"]
        codes_run = sorted(points)
        for axes in (whole, near):
            axes.plot(codes_run, [points[c] for c in codes_run], "o", color=colour, markersize=4,
                      markerfacecolor="none", label=f"{corner}, transistors")
    whole.set_xlabel("trim code")
    whole.set_ylabel("frequency (MHz)")
    whole.set_xlim(0, 255)
    whole.grid(alpha=0.3)
    near.set_xlabel("trim code")
    near.set_xlim(108, 132)
    near.set_ylim(1.8, 2.2)
    near.axhspan(1.98, 2.02, color="0.85")
    near.grid(alpha=0.3)
    whole.legend(fontsize=7)
    caption(figure, f"Verilog-A model (lines) and whole circuit with the extracted core (circles), {name}")
    save(figure, out / "plot_frequency.png")


# the four phases and the two sines

def settled_osc(run):
    data = measure.load_wrdata(run / "osc" / "tt" / "osc.txt", post.OSC_COLUMNS)
    return post.window(data, post.clock_good_time(data))


def phases(run, out, name):
    data = settled_osc(run)
    time = data["time"]
    frequency = measure.frequency(time, data["w1"])
    keep = time >= time[-1] - 2.0 / frequency
    shown = (time[keep] - time[keep][0]) * 1e9
    figure, (sines, logic) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                          gridspec_kw={"height_ratios": [1, 1.3]})
    for signal in ("w1", "w2"):
        sines.plot(shown, data[signal][keep] * 1e3 - np.mean(data[signal][keep]) * 1e3, label=signal)
    sines.set_ylabel("w about its mean (mV)")
    sines.legend(fontsize=7, loc="upper right")
    sines.grid(alpha=0.3)
    for k in range(4):
        logic.plot(shown, data[f"ph{k}"][keep] + 1.5 * (3 - k), label=f"ph{k}")
    logic.set_yticks([1.5 * (3 - k) + 0.6 for k in range(4)], [f"ph{k}" for k in range(4)])
    logic.set_xlabel("time (ns)")
    logic.grid(alpha=0.3)
    caption(figure, f"osc at tt, code 115, extracted core, {name}")
    save(figure, out / "plot_phases.png")


# spectrum of w1

def spectrum(run, out, name):
    data = settled_osc(run)
    time, w1 = data["time"], data["w1"]
    frequency = measure.frequency(time, w1)
    cycles = 12
    amplitudes = np.abs(measure.spectrum(time, w1, frequency, cycles=cycles, points=128))
    harmonics = np.arange(1, 11)
    levels = 20 * np.log10(amplitudes[harmonics * cycles] / amplitudes[cycles])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.bar(harmonics, levels - levels.min() + 10, bottom=levels.min() - 10, width=0.5)
    for harmonic, level in zip(harmonics[1:], levels[1:]):
        axes.text(harmonic, level + 1, f"{level:.0f}", ha="center", fontsize=7)
    axes.set_xticks(harmonics)
    axes.set_xlabel(f"harmonic of {frequency / 1e6:.3f} MHz")
    axes.set_ylabel("level (dBc)")
    axes.grid(alpha=0.3, axis="y")
    thd = measure.thd_percent(time, w1, frequency)
    axes.set_title(f"w1, THD {thd:.2f}% over the last {cycles // 2 * 2} cycles", fontsize=9)
    caption(figure, f"osc at tt, code 115, extracted core, {name}")
    save(figure, out / "plot_spectrum.png")


# wake-up

def wake(run, out, name):
    figure, (amplitude, frequency, good) = plt.subplots(3, 1, figsize=(6.4, 5.2), sharex=True,
                                                        gridspec_kw={"height_ratios": [1, 1, 0.5]})
    for corner in CORNERS:
        data = measure.load_wrdata(run / "wake" / corner / "wake.txt", post.OSC_COLUMNS)
        time = data["time"]
        awake = post.window(data, post.RELEASE)
        good_time = post.clock_good_time(data)
        middle = float(np.mean(post.window(data, good_time)["w1"]))
        starts, values = measure.cycle_amplitudes(awake["time"], awake["w1"], middle)
        colour = COLOURS[corner]
        amplitude.plot((starts - post.RELEASE) * 1e6, values * 1e3, color=colour, label=corner)
        edges = measure.crossings(awake["time"], awake["w1"], middle)
        settled = 1.0 / np.mean(np.diff(edges)[-10:])
        error = 100 * (1.0 / np.diff(edges) - settled) / settled
        frequency.plot((edges[:-1] - post.RELEASE) * 1e6, error, color=colour)
        good.plot((time - post.RELEASE) * 1e6, data["clk_good"], color=colour)
        for axes in (amplitude, frequency, good):
            axes.axvline((good_time - post.RELEASE) * 1e6, color=colour, linestyle=":", linewidth=0.8)
    amplitude.set_ylabel("w1 amplitude (mV)")
    amplitude.legend(fontsize=7)
    frequency.set_ylabel("f error (%)")
    frequency.set_ylim(-5, 5)
    frequency.axhspan(-1, 1, color="0.9")
    good.set_ylabel("clk_good (V)")
    good.set_xlabel("time after pd falls (us)")
    for axes in (amplitude, frequency, good):
        axes.grid(alpha=0.3)
        axes.set_xlim(0, None)
    caption(figure, f"wake at tt, slow and fast, code 115, extracted core, {name}")
    save(figure, out / "plot_wake.png")


PLOTS = {"frequency": frequency_curve, "phases": phases, "spectrum": spectrum, "wake": wake}


def main():
    if len(sys.argv) not in (4, 5):
        sys.exit(__doc__.strip().splitlines()[2])
    run, out, name = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2]), sys.argv[3]
    chosen = sys.argv[4].split(",") if len(sys.argv) == 5 else list(PLOTS)
    if not run.is_dir():
        sys.exit(f"plots: {run} is not a run folder")
    out.mkdir(parents=True, exist_ok=True)
    try:
        for plot in chosen:
            PLOTS[plot](run, out, name)
    except (measure.MeasurementError, KeyError, OSError, ValueError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()

"""Figures of the whole-circuit benches, read from the records that their decks write.

Run as `python3 -m onsetquad.post BENCH` in the project root after a deck has run; the record is
BENCH.txt in $SIGNOFF_DIR, and osc writes the comparators' low-pass copies to lowpass_osc.txt beside
it. Every figure is printed as `name = value`, and any record that cannot give
a figure stops the script with an error, so that signoff counts the run as failed.

osc starts near its settled oscillation with the gates open, and its figures come from the last
OSC_WINDOW of the record, at least ten cycles, in which clk_good must stay high."""

import os
import pathlib
import sys

import numpy as np

from onsetquad import measure

RELEASE = 1e-6
TARGET_AMPLITUDE = 0.150
# 11.7 cycles at 1.8 MHz, so that at least ten whole cycles of w1 lie inside
OSC_WINDOW = 6.5e-6
OSC_COLUMNS = ["w1", "w2", "vctrl", "ph0", "ph1", "ph2", "ph3", "clk_good", "i_avdd", "i_dvdd"]
LOWPASS_COLUMNS = ["wlp1", "wlp2"]


def record(name, columns):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasurementError("SIGNOFF_DIR is not set")
    return measure.load_wrdata(pathlib.Path(folder) / f"{name}.txt", columns)


def logic_levels():
    dvdd = float(os.environ.get("SIGNOFF_DVDD", "1.2"))
    return 0.3 * dvdd, 0.7 * dvdd


def clock_good_time(data):
    """Time at which clk_good first stands high: its first rise, or the start of a record that
    begins with it high."""
    low, high = logic_levels()
    level = 0.5 * (low + high)
    if data["clk_good"][0] > level:
        return float(data["time"][0])
    rises = measure.crossings(data["time"], data["clk_good"], level)
    if rises.size == 0:
        raise measure.MeasurementError("clk_good never rises")
    return float(rises[0])


def gates_open(data, start):
    """Checks that clk_good is high from start to the end of the record."""
    low, high = logic_levels()
    if clock_good_time(data) > start:
        raise measure.MeasurementError(f"clk_good is not high by {start * 1e6:.3g} us")
    if np.min(window(data, start)["clk_good"]) < high:
        raise measure.MeasurementError(f"clk_good falls after {start * 1e6:.3g} us")


def phase_edges(data, start):
    low, high = logic_levels()
    edges = []
    for k in range(4):
        found = measure.hysteretic_edges(data["time"], data[f"ph{k}"], low, high)
        edges.append(found[found > start])
    return edges


def window(data, start):
    keep = data["time"] >= start
    return {key: value[keep] for key, value in data.items()}


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def oscillation(data, settle_from):
    """Figures of a settled oscillation from settle_from to the end of the record."""
    late = window(data, settle_from)
    time = late["time"]
    amplitudes = [measure.amplitude(time, late[w]) for w in ("w1", "w2")]
    worst = max(amplitudes, key=lambda a: abs(a - TARGET_AMPLITUDE))
    frequency = measure.frequency(time, late["w1"])
    return {
        "freq_mhz": frequency / 1e6,
        "amp_mv": worst * 1e3,
        "amp_w1_mv": amplitudes[0] * 1e3,
        "amp_w2_mv": amplitudes[1] * 1e3,
        "w2_lag_deg": measure.phase_lag(time, late["w1"], late["w2"]),
        "vctrl_v": float(np.mean(late["vctrl"])),
        "vctrl_ripple_mv": float(np.ptp(late["vctrl"][time >= time[-1] - 5 / frequency]) * 1e3),
        "thd_w1_pct": measure.thd_percent(time, late["w1"], frequency),
        "thd_w2_pct": measure.thd_percent(time, late["w2"], frequency),
    }


def phase_parts(data, lowpass, edges, frequency):
    """The quadrature error taken apart: the sines' own spacing, the crossings of each w over its
    low-pass copy, and the delay of each phase after its crossing."""
    time = data["time"]
    figures = {"sine_error_deg": measure.fundamental_lag(time, data["w1"], data["w2"], frequency) - 90.0}
    sources = [("w1", "wlp1", True), ("w2", "wlp2", True), ("w1", "wlp1", False), ("w2", "wlp2", False)]
    starts = [measure.crossings(time, data[w] - lowpass[copy], 0.0, rising) for w, copy, rising in sources]
    figures["crossing_error_deg"] = measure.quadrature_error(starts)
    delays = []
    for k, (w, copy, rising) in enumerate(sources):
        delay = float(np.mean(measure.crossing_delays(time, data[w], lowpass[copy], edges[k], rising)))
        figures[f"delay_ph{k}_ns"] = delay * 1e9
        delays.append(delay)
    figures["delay_error_deg"] = measure.delay_error(np.array(delays), 1.0 / frequency)
    return figures


def osc():
    data = record("osc", OSC_COLUMNS)
    lowpass = record("lowpass_osc", LOWPASS_COLUMNS)
    if not np.array_equal(lowpass["time"], data["time"]):
        raise measure.MeasurementError("the low-pass record has other time points than osc.txt")
    settle_from = data["time"][-1] - OSC_WINDOW
    if settle_from <= data["time"][0]:
        raise measure.MeasurementError(f"the record is shorter than {OSC_WINDOW * 1e6:g} us")
    gates_open(data, settle_from)
    figures = oscillation(data, settle_from)
    edges = phase_edges(data, settle_from)
    figures["quad_error_deg"] = measure.quadrature_error(edges)
    figures.update(phase_parts(window(data, settle_from), window(lowpass, settle_from), edges,
                               figures["freq_mhz"] * 1e6))
    print_figures(figures)


def wake():
    data = record("wake", OSC_COLUMNS)
    good = clock_good_time(data)
    low, high = logic_levels()
    edges = measure.hysteretic_edges(data["time"], data["ph0"], low, high)
    middle = float(np.mean(window(data, good)["w1"]))
    raw = measure.crossings(data["time"], data["w1"], middle)
    raw = raw[raw > RELEASE]
    t_good, error, settled = measure.wake_figures(raw, RELEASE, good)
    awake = window(data, RELEASE)
    starts, values = measure.cycle_amplitudes(awake["time"], awake["w1"], middle)
    final = float(np.mean(values[-10:]))
    at_good = values[np.searchsorted(starts, good) - 1]
    print_figures({
        "t_good_us": t_good * 1e6,
        "freq_error_pct": error,
        "f_settled_mhz": settled / 1e6,
        "amp_settle_us": measure.settling_time(starts, values, final, 0.10, RELEASE) * 1e6,
        "amp_min_mv": float(values.min()) * 1e3,
        "amp_at_good_mv": float(at_good) * 1e3,
        "amp_final_mv": final * 1e3,
        "ph0_edges_after_good": int(np.count_nonzero(edges > good)),
    })


def need(figures, *names):
    """The named figures of a run, which must all have been printed."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise measure.MeasurementError(f"the run printed no {', '.join(missing)}")
    return [figures[name] for name in names]


BENCHES = {"osc": osc, "wake": wake}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m onsetquad.post {{{','.join(BENCHES)}}}")
    try:
        BENCHES[sys.argv[1]]()
    except measure.MeasurementError as error:
        sys.exit(f"{sys.argv[1]}: {error}")

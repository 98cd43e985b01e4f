"""The tuning range of one corner: the whole circuit at codes 255 and 48, in two parallel runs."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from onsetquad import measure, post
from onsetquad.spice import Environment

CODES = {"top": 255, "bottom": 48}
# Each run starts near its settled oscillation (benches/settled.sp), and its record holds a little
# settling and the figures' window: 10 us at code 255 (over 40 cycles) and 20 us at code 48 (over
# 11 cycles). At code 255 the record starts with vctrl 3 mV on the growing side of the second run's
# mean, which in runs at tt, slow and fast stood from 1.2 mV above to 5 mV below the record's own,
# so that the amplitude stands above the AGC's own and falls towards it over the window: f_top and
# the headroom err on the safe side.
SETTLED = {"top": 10e-6, "bottom": 20e-6}
RUNS = {
    "top": {"tstop": "11.5u", "amp_start": "0.15", "vctrl_offset": "-3m",
            "tfirst": "3u", "tsecond": "2.5u", "level_cycles": "2", "tlead": "0.8u"},
    "bottom": {"tstop": "22u", "amp_start": "0.15", "vctrl_offset": "0",
               "tfirst": "5u", "tsecond": "4.5u", "level_cycles": "1", "tlead": "3.4u"},
}
# largest rise of the code-255 amplitude over its window before the figures count as taken from
# below the settled amplitude, four times the cycle-to-cycle scatter of a settled record
RISE_LIMIT = 0.2e-3

# the code-48 run's truncation tolerance, tighter than ngspice's default of 7 (failure notes)
TRTOL = {"top": "7", "bottom": "0.3"}


def amplitude_fall(data, start):
    """Fall of w1's amplitude over the window from start: the mean of its first ten whole cycles less
    that of its last ten."""
    late = post.window(data, start)
    _, values = measure.cycle_amplitudes(late["time"], late["w1"])
    if values.size < 20:
        raise measure.MeasurementError(f"{values.size} whole cycles in the window, 20 needed")
    return float(np.mean(values[:10]) - np.mean(values[-10:]))


def from_above(data, start):
    """The amplitude's fall over the window, which must not be a rise beyond the noise."""
    fall = amplitude_fall(data, start)
    if fall < -RISE_LIMIT:
        raise measure.MeasurementError(f"the amplitude rises by {-fall * 1e3:.2f} mV over the window, so the "
                                       "figures lie below the settled state")
    return fall


def run_code(environment, label):
    name = f"tune_{label}"
    figures = environment.run(environment.deck("tune", name, {"code": CODES[label], **RUNS[label]},
                                               record=True, options={"trtol": TRTOL[label]}))
    data = measure.load_wrdata(environment.folder / f"{name}.txt", ["w1", "w2", "vctrl"])
    start = data["time"][-1] - SETTLED[label]
    found = post.oscillation(data, start)
    headroom, tail, pair, mirror, clamps = post.need(
        figures, "headroom_mv", "headroom_tail_mv", "headroom_pair_mv", "headroom_mirror_mv", "clamp_distance_mv")
    result = {
        f"f_{label}_mhz": found["freq_mhz"],
        f"amp_{label}_mv": found["amp_mv"],
        f"vctrl_{label}_v": found["vctrl_v"],
        f"clamp_distance_{label}_mv": clamps,
        f"headroom_{label}_mv": headroom,
        f"headroom_tail_{label}_mv": tail,
        f"headroom_pair_{label}_mv": pair,
        f"headroom_mirror_{label}_mv": mirror,
    }
    if label == "top":
        result["amp_fall_top_mv"] = from_above(data, start) * 1e3
    return result


def main():
    environment = Environment()
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda label: run_code(environment, label), CODES))
    figures = {}
    for result in results:
        figures.update(result)
    post.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasurementError as error:
        sys.exit(f"tune: {error}")

"""The tuning range of one corner: the whole circuit at codes 255 and 48, in two parallel runs."""

import sys
from concurrent.futures import ThreadPoolExecutor

from onsetquad import measure, post
from onsetquad.spice import Environment

CODES = {"top": 255, "bottom": 48}
# At code 255 the amplitude overshoots at start-up and falls back with a time constant of about 5 us.
# In the 30 us runs of the full sign-off run of 2026-12-25 it stood 7 to 10 mV higher over 14 to 24 us
# than over 25 to 28 us at tt, slow and fast, with the frequency 0.03 to 0.05% lower. The 24 us run takes its
# figures over 14 to 24 us, at that larger amplitude, which lowers both f_top and the headroom: they
# err on the safe side, and the run costs a fifth less time on the sign-off's longest path.
STOP = {"top": "24u", "bottom": "40u"}
# the figures' window holds at least ten cycles at each code: 10 us at code 255 (over 40 cycles) and
# 20 us at code 48 (over 11 cycles)
SETTLED = {"top": 10e-6, "bottom": 20e-6}
# the code-48 run's truncation tolerance, tighter than ngspice's default of 7 (failure notes)
TRTOL = {"top": "7", "bottom": "0.3"}


def run_code(environment, label):
    name = f"tune_{label}"
    figures = environment.run(environment.deck("tune", name, {"code": CODES[label], "tstop": STOP[label]},
                                               record=True, options={"trtol": TRTOL[label]}))
    data = measure.load_wrdata(environment.folder / f"{name}.txt", ["w1", "w2", "vctrl"])
    found = post.oscillation(data, data["time"][-1] - SETTLED[label])
    headroom, tail, pair, mirror, clamps = post.need(
        figures, "headroom_mv", "headroom_tail_mv", "headroom_pair_mv", "headroom_mirror_mv", "clamp_distance_mv")
    return {
        f"f_{label}_mhz": found["freq_mhz"],
        f"amp_{label}_mv": found["amp_mv"],
        f"vctrl_{label}_v": found["vctrl_v"],
        f"clamp_distance_{label}_mv": clamps,
        f"headroom_{label}_mv": headroom,
        f"headroom_tail_{label}_mv": tail,
        f"headroom_pair_{label}_mv": pair,
        f"headroom_mirror_{label}_mv": mirror,
    }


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

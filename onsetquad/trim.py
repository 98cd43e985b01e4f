"""The trim search of one corner: block benches, the fitted frequency model, and the transistors.

The DAC, squarer and VDBA block benches run first. Their figures give the frequency model
f(code) = g_m(code) a_f / (2 pi C_z), with g_m the VDBA's describing-function transconductance at
2 MHz and the set amplitude, scaled with the square root of the squarer's tail current from code to
code, a_f the follower's gain and C_z the capacitance at z. The model chooses the code nearest
2.00 MHz, and the whole circuit then runs at that code and both neighbours."""

import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from onsetquad import measure, post
from onsetquad.spice import Environment

TARGET = 2.0e6
FIT_CODE = 115


class FrequencyModel:
    """f(code) from the block benches of one corner."""

    def __init__(self, codes, tail_currents, gm_df, tail_at_fit, follower_gain, capacitance):
        self.codes = np.asarray(codes, dtype=float)
        self.tail = np.asarray(tail_currents, dtype=float)
        self.gm_df = gm_df
        self.tail_at_fit = tail_at_fit
        self.follower_gain = follower_gain
        self.capacitance = capacitance

    def frequency(self, code):
        tail = np.interp(code, self.codes, self.tail)
        gm = self.gm_df * math.sqrt(max(tail, 0.0) / self.tail_at_fit)
        return gm * self.follower_gain / (2 * math.pi * self.capacitance)

    def best_code(self, target=TARGET):
        return min(range(1, 255), key=lambda code: abs(self.frequency(code) - target))

    def parameters(self):
        return {"gm_df_s": self.gm_df, "tail_at_fit_a": self.tail_at_fit,
                "follower_gain": self.follower_gain, "capacitance_f": self.capacitance}


def read_table(path):
    try:
        table = np.loadtxt(path, ndmin=2, skiprows=1)
    except (OSError, ValueError) as error:
        raise measure.MeasurementError(f"{path}: {error}") from error
    if table.shape[0] != 256 or table.shape[1] < 3:
        raise measure.MeasurementError(f"{path}: expected 256 rows of code, ib and itail in uA")
    return table


def fit(environment):
    squarer = environment.run(environment.deck("squarer", "trim_squarer"))
    table = read_table(environment.folder / "sq_table.txt")
    vdba = environment.run(environment.deck("vdba_gm", "trim_vdba", {"code": FIT_CODE}))
    gm, capacitance, gain, tail = post.need(vdba, "gm_df_us", "cz_pf", "af_gain", "itail_ua")
    model = FrequencyModel(table[:, 0], table[:, 2] * 1e-6, gm * 1e-6, tail * 1e-6, gain, capacitance * 1e-12)
    return model, squarer


def whole_circuit(environment, code):
    name = f"trim_code{code}"
    environment.run(environment.deck("osc", name, {"code": code}, record=True))
    data = measure.load_wrdata(environment.folder / f"{name}.txt", post.OSC_COLUMNS)
    time = data["time"]
    settle_from = time[-1] - 10e-6
    figures = post.oscillation(data, settle_from)
    avdd = -measure.time_average(time, data["i_avdd"], settle_from)
    dvdd = -measure.time_average(time, data["i_dvdd"], settle_from)
    figures["i_avdd_ua"] = avdd * 1e6
    figures["i_dvdd_ua"] = dvdd * 1e6
    return figures


def logic_cells(environment):
    """dvdd current of the sequencer's standard cells at transistor level, once clk_good is up. The
    whole-circuit runs model the cells as XSPICE gates, which draw nothing."""
    figures = environment.run(environment.deck("logic", "trim_logic"))
    return post.need(figures, "cells_ua")[0]


def main():
    environment = Environment()
    model, squarer = fit(environment)
    code = model.best_code()
    codes = [code - 1, code, code + 1]
    with ThreadPoolExecutor(max_workers=4) as pool:
        cells = pool.submit(logic_cells, environment)
        results = dict(zip(codes, pool.map(lambda c: whole_circuit(environment, c), codes)))
        cells_ua = cells.result()
    for figures in results.values():
        supply = figures["i_avdd_ua"] * environment.vdd + (figures["i_dvdd_ua"] + cells_ua) * environment.dvdd
        figures["power_mw"] = supply * 1e-3
    best = min(codes, key=lambda c: abs(results[c]["freq_mhz"] - TARGET / 1e6))
    measured = results[code]["freq_mhz"] * 1e6
    (environment.folder / "trim_model.json").write_text(json.dumps(
        {"parameters": model.parameters(), "code": code, "best": best,
         "model_mhz": {c: model.frequency(c) / 1e6 for c in codes},
         "transistors": results}, indent=1))
    post.print_figures({
        "code": code,
        "best_code": best,
        "freq_mhz": results[best]["freq_mhz"],
        "model_mhz": model.frequency(code) / 1e6,
        "model_error_pct": 100 * abs(model.frequency(code) - measured) / measured,
        "thd_pct": max(results[best]["thd_w1_pct"], results[best]["thd_w2_pct"]),
        "power_mw": results[best]["power_mw"],
        "i_avdd_ua": results[best]["i_avdd_ua"],
        "i_dvdd_ua": results[best]["i_dvdd_ua"],
        "cells_ua": cells_ua,
        "amp_mv": results[best]["amp_mv"],
        "sq_k": post.need(squarer, "sq_k")[0],
    })


if __name__ == "__main__":
    try:
        main()
    except measure.MeasurementError as error:
        sys.exit(f"trim: {error}")

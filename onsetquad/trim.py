"""The trim search of one corner: block benches, the fitted frequency model, and the transistors.

The squarer bench gives the tail current over all codes. The resonator bench runs the two VDBAs in
their loop, with the damping, the AGC and the loads on w, at codes 48, 115, 140 and 255, and gives
the frequency at which the AGC settles them. An open-loop bench of one integrator cannot stand in:
its gain moves by about 7% for 100 mV of vctrl, and only the closed loop finds the vctrl where it
settles. Between the fitted codes the model follows the square root of the squarer's tail current,
f(code) = g(code) sqrt(I_tail(code)), with g interpolated over the code. g rises steeply above code
115 and flattens towards 255, so code 140 is fitted too, which brackets the 2 MHz code at every
corner. The model chooses the code nearest 2.00 MHz, and the whole circuit then runs at that code
and both neighbours, while the resonator runs once more at that code to give the fit's own error."""

import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from onsetquad import measure, post
from onsetquad.spice import STDCELL_SPICE, Environment

TARGET = 2.0e6
FIT_CODES = (48, 115, 140, 255)
# run length and measured window: the AGC settles slower at low codes, where a cycle is longer
RESONATOR_RUNS = {48: ("30u", "10u"), 115: ("16u", "5u"), 140: ("16u", "5u"), 255: ("24u", "3u")}
TRIM_STOP = "20u"


class FrequencyModel:
    """f(code) from the block benches of one corner."""

    def __init__(self, codes, tail_currents, fit_codes, fit_frequencies):
        self.codes = np.asarray(codes, dtype=float)
        self.tail = np.asarray(tail_currents, dtype=float)
        if np.any(self.tail[48:] <= 0):
            raise measure.MeasurementError("the squarer gives no tail current above code 48")
        self.fit_codes = np.asarray(fit_codes, dtype=float)
        self.fit_frequencies = np.asarray(fit_frequencies, dtype=float)
        self.scale = self.fit_frequencies / np.sqrt([self.tail_at(c) for c in fit_codes])

    def tail_at(self, code):
        return float(np.interp(code, self.codes, self.tail))

    def frequency(self, code):
        scale = np.interp(code, self.fit_codes, self.scale)
        return float(scale * math.sqrt(max(self.tail_at(code), 0.0)))

    def best_code(self, target=TARGET):
        return min(range(1, 255), key=lambda code: abs(self.frequency(code) - target))

    def parameters(self):
        return {"fit_codes": self.fit_codes.tolist(), "fit_mhz": (self.fit_frequencies / 1e6).tolist(),
                "scale": self.scale.tolist()}


def read_table(path):
    try:
        table = np.loadtxt(path, ndmin=2, skiprows=1)
    except (OSError, ValueError) as error:
        raise measure.MeasurementError(f"{path}: {error}") from error
    if table.shape[0] != 256 or table.shape[1] < 3:
        raise measure.MeasurementError(f"{path}: expected 256 rows of code, ib and itail in uA")
    return table


def resonator(environment, code):
    """Frequency and amplitude at which the resonator bench settles at a code."""
    tstop, window = RESONATOR_RUNS.get(code, RESONATOR_RUNS[115])
    figures = environment.run(environment.deck(
        "resonator", f"trim_resonator{code}", {"code": code, "tstop": tstop, "window": window}))
    frequency, amplitude = post.need(figures, "f_osc_mhz", "amp_mv")
    return frequency * 1e6, amplitude * 1e-3


def fit(environment):
    with ThreadPoolExecutor(max_workers=4) as pool:
        squarer_run = pool.submit(environment.run, environment.deck("squarer", "trim_squarer"))
        found = list(pool.map(lambda code: resonator(environment, code), FIT_CODES))
        squarer = squarer_run.result()
    table = read_table(environment.folder / "sq_table.txt")
    model = FrequencyModel(table[:, 0], table[:, 2] * 1e-6, FIT_CODES, [f for f, _ in found])
    return model, squarer, dict(zip(FIT_CODES, found))


def whole_circuit(environment, code):
    """Figures of the whole circuit at a code. The run stops before clk_good, because the frequency,
    amplitude, THD and supply current need only the settled sines; the figures take its last 6 us."""
    name = f"trim_code{code}"
    environment.run(environment.deck("osc", name, {"code": code, "tstop": TRIM_STOP}, record=True))
    data = measure.load_wrdata(environment.folder / f"{name}.txt", post.OSC_COLUMNS)
    time = data["time"]
    settle_from = time[-1] - 6e-6
    figures = post.oscillation(data, settle_from)
    avdd = -measure.time_average(time, data["i_avdd"], settle_from)
    dvdd = -measure.time_average(time, data["i_dvdd"], settle_from)
    figures["i_avdd_ua"] = avdd * 1e6
    figures["i_dvdd_ua"] = dvdd * 1e6
    return figures


def logic_cells(environment):
    """dvdd current of the sequencer's standard cells at transistor level, once clk_good is up. The
    whole-circuit runs model the cells as XSPICE gates, which draw nothing."""
    if not STDCELL_SPICE.is_file():
        raise measure.MeasurementError(f"{STDCELL_SPICE} is missing")
    figures = environment.run(environment.deck("logic", "trim_logic", includes=[STDCELL_SPICE]))
    return post.need(figures, "cells_ua")[0]


def main():
    environment = Environment()
    model, squarer, fitted = fit(environment)
    code = model.best_code()
    codes = [code - 1, code, code + 1]
    with ThreadPoolExecutor(max_workers=5) as pool:
        cells = pool.submit(logic_cells, environment)
        check = pool.submit(resonator, environment, code)
        results = dict(zip(codes, pool.map(lambda c: whole_circuit(environment, c), codes)))
        cells_ua, (bench_hz, _) = cells.result(), check.result()
    for figures in results.values():
        supply = figures["i_avdd_ua"] * environment.vdd + (figures["i_dvdd_ua"] + cells_ua) * environment.dvdd
        figures["power_mw"] = supply * 1e-3
    best = min(codes, key=lambda c: abs(results[c]["freq_mhz"] - TARGET / 1e6))
    measured = results[code]["freq_mhz"] * 1e6
    (environment.folder / "trim_model.json").write_text(json.dumps(
        {"parameters": model.parameters(), "resonator": {c: [f / 1e6, a * 1e3] for c, (f, a) in fitted.items()},
         "code": code, "best": best, "model_mhz": {c: model.frequency(c) / 1e6 for c in codes},
         "bench_mhz": bench_hz / 1e6, "transistors": results}, indent=1))
    post.print_figures({
        "code": code,
        "best_code": best,
        "freq_mhz": results[best]["freq_mhz"],
        "model_mhz": model.frequency(code) / 1e6,
        "model_error_pct": 100 * abs(model.frequency(code) - measured) / measured,
        "fit_error_pct": 100 * abs(model.frequency(code) - bench_hz) / bench_hz,
        "fit_amp_mv": fitted[115][1] * 1e3,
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

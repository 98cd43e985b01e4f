"""The trim search of one corner: block benches, the Verilog-A model, and the transistors.

The model is fitted from the block benches (see onsetquad.frequency) and chooses the code nearest
2.00 MHz. Its Verilog-A loop runs one transient at that code, and the whole circuit runs that code
and both neighbours. The model against the resonator bench over the whole range is `make
model-check`, outside the sign-off.

Power is judged at tt alone, so the standard cells' current, which only the power figure takes, is
simulated at tt alone, and the other corners print no power_mw."""

import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from onsetquad import frequency, measure, post
from onsetquad.spice import STDCELL_SPICE, Environment

TARGET = frequency.TARGET
POWER_CORNERS = ("tt",)


def whole_circuit(environment, code):
    """Figures of the whole circuit at a code, from the osc deck, which starts near the settled
    oscillation; the figures take the last 6 us of its record."""
    name = f"trim_code{code}"
    environment.run(environment.deck("osc", name, {"code": code}, record=True))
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
    figures = environment.run(environment.deck("logic", "trim_logic", {"period": "500n"}, includes=[STDCELL_SPICE]))
    return post.need(figures, "cells_ua")[0]


def main():
    environment = Environment()
    model, benches = frequency.fit(environment, tag="trim")
    code = model.best_code()
    codes = [code - 1, code, code + 1]
    power = os.environ.get("SIGNOFF_CORNER", "tt") in POWER_CORNERS
    with ThreadPoolExecutor(max_workers=4) as pool:
        cells = pool.submit(logic_cells, environment) if power else None
        loop = pool.submit(frequency.verilog_a_loop, environment, model, code, "trim")
        results = dict(zip(codes, pool.map(lambda c: whole_circuit(environment, c), codes)))
        loop_hz, _ = loop.result()
        cells_ua = cells.result() if power else None
    if power:
        for figures in results.values():
            supply = figures["i_avdd_ua"] * environment.vdd + (figures["i_dvdd_ua"] + cells_ua) * environment.dvdd
            figures["power_mw"] = supply * 1e-3
    best = min(codes, key=lambda c: abs(results[c]["freq_mhz"] - TARGET / 1e6))
    measured = results[code]["freq_mhz"] * 1e6
    (environment.folder / "trim_model.json").write_text(json.dumps(
        {"parameters": model.parameters, "verilog_a": model.verilog_a(), "benches": benches,
         "code": code, "best": best, "model_mhz": {c: model.frequency(c) / 1e6 for c in codes},
         "loop_mhz": loop_hz / 1e6, "transistors": results}, indent=1))
    figures = {
        "code": code,
        "best_code": best,
        "freq_mhz": results[best]["freq_mhz"],
        "model_mhz": loop_hz / 1e6,
        "model_error_pct": 100 * abs(loop_hz - measured) / measured,
        "thd_pct": max(results[best]["thd_w1_pct"], results[best]["thd_w2_pct"]),
        "i_avdd_ua": results[best]["i_avdd_ua"],
        "i_dvdd_ua": results[best]["i_dvdd_ua"],
        "amp_mv": results[best]["amp_mv"],
        "sq_k": model.squarer["k"],
    }
    if power:
        figures.update({"power_mw": results[best]["power_mw"], "cells_ua": cells_ua})
    post.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasurementError as error:
        sys.exit(f"trim: {error}")

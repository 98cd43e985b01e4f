"""The model bench of one corner (and mismatch sample): block benches, the Verilog-A model over all
256 codes, and its loop in one transient at the trimmed code.

The model is fitted at 27 C and, at the corner's process and supply, at -40 and 125 C from the same
block benches. The code trimmed at 27 C gives the drift. A mismatch sample judges only the DAC's
effect on monotonic and step, so it fits at 27 C alone."""

import json
import os
import sys

from onsetquad import frequency, measure, post
from onsetquad.spice import Environment

TEMPERATURES = (-40, 125)


def main():
    environment = Environment()
    sample = bool(os.environ.get("SIGNOFF_SEED", "").strip())
    model, benches = frequency.fit(environment, tag="t27")
    curve = model.sweep()
    code = frequency.nearest_code(curve)
    loop_hz, loop_amplitude = frequency.verilog_a_loop(environment, model, code)

    figures = {
        "monotonic": frequency.monotonic(curve),
        "step_max_pct": frequency.step_max_pct(curve),
    }
    curves = {"27": (curve / 1e6).tolist()}
    parameters = {"27": model.parameters}
    bench_figures = {"27": benches}
    if not sample:
        others = []
        for temperature in TEMPERATURES:
            hot_or_cold, figures_at = frequency.fit(environment, temperature, tag=f"t{temperature}".replace("-", "m"))
            others.append(hot_or_cold.sweep())
            curves[str(temperature)] = (others[-1] / 1e6).tolist()
            parameters[str(temperature)] = hot_or_cold.parameters
            bench_figures[str(temperature)] = figures_at
        figures["drift_pct"] = frequency.drift_pct(curve, others, code)
        for temperature, other in zip(TEMPERATURES, others):
            figures[f"f_trim_{temperature}c_mhz".replace("-", "m")] = other[code] / 1e6

    vdba = model.vdba
    figures.update({
        "trim_code": code,
        "f_trim_mhz": curve[code] / 1e6,
        "f48_mhz": curve[48] / 1e6,
        "f115_mhz": curve[115] / 1e6,
        "f255_mhz": curve[255] / 1e6,
        "loop_mhz": loop_hz / 1e6,
        "loop_amp_mv": loop_amplitude * 1e3,
        "loop_error_pct": 100 * abs(loop_hz - curve[code]) / curve[code],
        "amp_set_mv": model.amplitude * 1e3,
        "sq_k": model.squarer["k"],
        "ib_full_ua": model.current(255) * 1e6,
        "c_z_pf": vdba["c_z"] * 1e12,
        "a_f": vdba["a_f"],
        "f_pole_mhz": vdba["f_pole"] / 1e6,
        "v_ov115_mv": model.overdrive(model.tail(115)) * 1e3,
        "vctrl115_v": benches["loop"][115]["vctrl_v"],
    })
    (environment.folder / "model_sweep.json").write_text(json.dumps({
        "codes": list(range(frequency.CODES)), "mhz": curves, "trim_code": code,
        "loop_mhz": loop_hz / 1e6, "parameters": parameters, "benches": bench_figures,
        "verilog_a": model.verilog_a()}, indent=1))
    post.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasurementError as error:
        sys.exit(f"model: {error}")

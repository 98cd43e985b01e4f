"""The model bench of one corner (and mismatch sample): block benches, the Verilog-A model over all
256 codes, and its loop in one transient at the trimmed code.

Monotonic and step come from the model fitted at the corner. For the drift the model is fitted at
27, -40 and 125 C at the corner's process and supply (the corner's own fit stands for its own
temperature), the code is trimmed at 27 C, and the drift is the largest change of that code's
frequency at -40 and 125 C. A mismatch sample judges only monotonic and step, so it fits at the
corner alone."""

import json
import os
import sys

from onsetquad import frequency, measure, post
from onsetquad.spice import Environment

DRIFT_TEMPERATURES = (27, -40, 125)


def label(temperature):
    return f"t{temperature:g}".replace("-", "m")


def main():
    environment = Environment()
    sample = bool(os.environ.get("SIGNOFF_SEED", "").strip())
    corner_temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    model, benches = frequency.fit(environment, tag=label(corner_temperature))
    curve = model.sweep()
    code = frequency.nearest_code(curve)
    loop_hz, loop_amplitude = frequency.verilog_a_loop(environment, model, code)

    figures = {
        "monotonic": frequency.monotonic(curve),
        "step_max_pct": frequency.step_max_pct(curve),
    }
    curves = {f"{corner_temperature:g}": (curve / 1e6).tolist()}
    parameters = {f"{corner_temperature:g}": model.parameters}
    bench_figures = {f"{corner_temperature:g}": benches}
    if not sample:
        drift_curves = {}
        for temperature in DRIFT_TEMPERATURES:
            if temperature == corner_temperature:
                drift_curves[temperature] = curve
                continue
            other, figures_at = frequency.fit(environment, temperature, tag=label(temperature))
            drift_curves[temperature] = other.sweep()
            curves[f"{temperature:g}"] = (drift_curves[temperature] / 1e6).tolist()
            parameters[f"{temperature:g}"] = other.parameters
            bench_figures[f"{temperature:g}"] = figures_at
        reference = drift_curves[27]
        drift_code = frequency.nearest_code(reference)
        figures["drift_pct"] = frequency.drift_pct(reference, [drift_curves[-40], drift_curves[125]], drift_code)
        figures["drift_code"] = drift_code
        for temperature in DRIFT_TEMPERATURES:
            figures[f"f_drift_{label(temperature)}_mhz"] = drift_curves[temperature][drift_code] / 1e6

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
        "codes": list(range(frequency.CODES)), "corner_temperature": corner_temperature, "mhz": curves,
        "trim_code": code, "drift_code": figures.get("drift_code"), "loop_mhz": loop_hz / 1e6,
        "parameters": parameters, "benches": bench_figures, "verilog_a": model.verilog_a()}, indent=1))
    post.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasurementError as error:
        sys.exit(f"model: {error}")

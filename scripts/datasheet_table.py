"""Writes the datasheet's table of electrical characteristics from the figures of a sign-off run.

    python3 scripts/datasheet_table.py build/signoff/onset_quad/spec/values.csv "RUN"

Each line of the table is one row of the sign-off: its least, typical and greatest figure over the
corners at which the run judged it (over the mismatch samples for a row with samples), and the
netlist that made it. RUN names the run in the table's caption."""

import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from results_table import netlists, read_values  # noqa: E402

CORNERS = ["tt", "slow", "fast"]

# parameter, condition, sign-off row, unit, digits
LINES = [
    ("Frequency at the trimmed code", "best of the model's code and its two neighbours, trimmed at each corner", "freq_trimmed", "MHz", 4),
    ("Frequency at code 255", "", "tune_top_corners", "MHz", 3),
    ("Frequency at code 48", "", "tune_bottom_corners", "MHz", 3),
    ("Monotonic over the 256 codes", "1 = yes", "monotonic", "", 0),
    ("Largest step within 1.8 to 2.2 MHz", "", "step", "%", 2),
    ("Largest step within 1.8 to 2.2 MHz", "20 mismatch samples", "step_mismatch", "%", 2),
    ("Drift of a 27 C trim", "-40 to 125 C", "drift", "%", 1),
    ("Verilog-A model against the whole circuit", "frequency at the model's code", "model_agreement", "%", 2),
    ("Quadrature error", "code 115", "quadrature", "deg", 2),
    ("Quadrature error", "mean + 3 sigma, 20 samples", "quadrature_mismatch", "deg", 2),
    ("Amplitude at w, peak", "code 115", "amplitude", "mV", 1),
    ("Amplitude at w, peak", "20 samples", "amplitude_samples", "mV", 1),
    ("AGC set point, block alone", "vctrl at the damping's zero", "agc_set_point", "mV", 1),
    ("AGC set point, block alone", "3.0 and 3.6 V", "agc_set_point_supply", "mV", 1),
    ("AGC set point, block alone", "20 samples", "agc_set_point_samples", "mV", 1),
    ("THD at w", "trimmed code", "thd", "%", 2),
    ("Active power", "3.3 V, trimmed code, with ia and iref", "power", "mW", 3),
    ("Power-down current", "125 C, avdd and dvdd, code 115 (the current depends on the code)", "pd_current", "uA", 3),
    ("pd release to clk_good", "code 115", "wake_time", "us", 1),
    ("Frequency error after clk_good", "against settled", "wake_frequency", "%", 2),
    ("Amplitude settling to 10%", "from pd release", "agc_settling", "us", 1),
    ("Amplitude loop phase margin", "", "agc_stability", "deg", 1),
    ("Comparator hysteresis", "", "comparator_hysteresis", "mV", 1),
    ("ph0 to ph2 rise skew", "", "comparator_skew", "ns", 2),
    ("Edges of ph_raw0 to clk_good", "logic at transistor level", "logic_wake_count", "", 0),
    ("Reset hold after the logic rail", "", "logic_reset_hold", "ns", 0),
    ("Sequencer setup slack", "routed, slow and fast, 5% derate", "logic_setup_slack", "ns", 2),
    ("Sequencer hold slack", "routed, slow and fast, 5% derate", "logic_hold_slack", "ns", 2),
]


def number(value, digits):
    return f"{value:.{digits}f}"


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    values, _ = read_values(sys.argv[1])
    kinds = netlists()
    rows = {}
    for name in ("signoff/onset_quad.limits.toml", "signoff/onset_quad.toml"):
        for row in tomllib.loads((Path(__file__).resolve().parent.parent / name).read_text()).get("spec", []):
            rows[row["name"]] = row
    print("| parameter | condition | min | typ | max | unit | source |")
    print("|---|---|---|---|---|---|---|")
    for label, condition, name, unit, digits in LINES:
        found = values.get(name)
        if not found:
            print(f"| {label} | {condition} | | no figure | | {unit} | not measured in this run |")
            continue
        every = [v for corner in CORNERS for v in found.get(corner, [])]
        typical = found.get("tt", [])
        typ = number(typical[0], digits) if len(typical) == 1 else ""
        least, greatest = number(min(every), digits), number(max(every), digits)
        if rows[name].get("statistic") == "3sigma":
            least, typ = "", ""
        elif len(every) == 1:
            least, greatest = "", ""
        source = kinds.get(rows[name]["figure"].split(".")[0], "no bench")
        print(f"| {label} | {condition} | {least} | {typ} | {greatest} | {unit} | {source} |")
    print(f"\nWritten by scripts/datasheet_table.py from {sys.argv[2]}.")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Writes the table of the corner crossings from the output of `make crossings`."""

import re
import sys
from pathlib import Path

# the figures that each block bench is read for
FIGURES = {
    "dac_bits": ["ib_zero_ua", "ib_full_ua"],
    "squarer": ["sq_k", "sq_err_max_pct", "sq_err115_pct"],
    "headroom": ["margin115_mv", "margin255_mv", "tail255_mv", "mirror255_mv"],
    "vdba_gm": ["h_gain_i", "h_gain_q", "f_osc_mhz"],
    "damp": ["gd_min_us", "gd_max_us", "vctrl_zero_v", "ipd_na"],
    "agc": ["amp_set_mv", "clamp_low_v", "clamp_high_v", "vctrl_release_v"],
    "agc_loop": ["pm_deg", "xover_khz"],
    "comparator": ["cmp_hyst_mv", "cmp_skew_ns", "cmp_delay_rise_ns"],
    "level": ["lsu_delay_ns", "lsd_delay_ns", "ls_static_na"],
    "logic": ["edges_to_good", "glitches_before_good", "reset_margin_ns", "rail_rise_ns"],
    "pd": ["i_avdd_ua", "i_dvdd_ua", "i_total_ua"],
    "dc": ["w1_offset_mv", "w2_offset_mv", "vref_v"],
    "wake": ["t_good_us", "freq_error_pct", "amp_settle_us", "amp_final_mv", "f_settled_mhz"],
}
LINE = re.compile(r"^(\w+) (\w+)(?: [^:]*)?: (.*)$")


RANGE = re.compile(r"^[-+0-9.eE]+\.\.[-+0-9.eE]+$")


def number(text):
    """A figure as a float, or as its text where it is a range a..b; anything else stops the script."""
    try:
        return float(text)
    except ValueError:
        if RANGE.match(text.strip()):
            return text.strip()
        sys.exit(f"unreadable figure: {text!r}")


def parse(text):
    """{bench: {corner: {figure: value} or the run's error}} from the lines signoff sim prints."""
    runs = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in FIGURES:
            continue
        bench, corner, rest = match.groups()
        pairs = re.findall(r"(\w+)=([^,]+)(?:, |$)", rest)
        if pairs:
            # a figure printed more than once comes as its range, a..b, which stays text
            runs.setdefault(bench, {})[corner] = {name: number(value) for name, value in pairs}
        else:
            runs.setdefault(bench, {})[corner] = rest.strip()
    return runs


def table(runs, corners):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - bench", "     - figure"]
    lines += [f"     - {corner}" for corner in corners]
    for bench, names in FIGURES.items():
        results = runs.get(bench, {})
        for name in names:
            lines += [f"   * - {bench}", f"     - {name}"]
            for corner in corners:
                result = results.get(corner)
                if result is None:
                    cell = "not run"
                elif isinstance(result, str):
                    cell = "failed"
                elif name in result:
                    value = result[name]
                    cell = f"{value:.4g}" if isinstance(value, float) else value
                else:
                    cell = "not printed"
                lines.append(f"     - {cell}")
    return lines


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: crossings_table.py RUN_OUTPUT TABLE_RST")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    runs = parse(source.read_text())
    if not runs:
        sys.exit(f"{source}: no bench results")
    corners = sorted({corner for results in runs.values() for corner in results})
    errors = [f"{bench} at {corner}: {result}" for bench, results in runs.items()
              for corner, result in results.items() if isinstance(result, str)]
    lines = [".. Written by scripts/crossings_table.py from the output of make crossings; do not edit.", ""]
    lines += table(runs, corners)
    if errors:
        lines += ["", "Runs that failed:", ""] + [f"- {error}" for error in errors]
    target.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()

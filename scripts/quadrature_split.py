#!/usr/bin/env python3
"""Table of the osc figures over mismatch samples: the quadrature error beside its parts."""

import argparse
import pathlib
import re
import sys

import numpy as np

FIGURES = ["quad_error_deg", "sine_error_deg", "crossing_error_deg", "delay_error_deg",
           "freq_mhz", "delay_ph0_ns", "delay_ph1_ns", "delay_ph2_ns", "delay_ph3_ns"]


def read_sample(folder):
    text = (folder / "post.log").read_text()
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"{folder}: no {', '.join(missing)}")
    return figures


def parts(figures):
    """Signed parts in degrees: the sines' own spacing (integrators), the duty error of each
    comparator's pair of phases, and the delay of the Q comparator against the I one."""
    degrees_per_ns = figures["freq_mhz"] * 1e6 * 360.0 * 1e-9
    d0, d1, d2, d3 = (figures[f"delay_ph{k}_ns"] for k in range(4))
    return {
        "quad": figures["quad_error_deg"],
        "sines": figures["sine_error_deg"],
        "crossings": figures["crossing_error_deg"],
        "delays": figures["delay_error_deg"],
        "i_duty": (d0 - d2) * degrees_per_ns,
        "q_duty": (d1 - d3) * degrees_per_ns,
        "q_against_i": 0.5 * (d1 + d3 - d0 - d2) * degrees_per_ns,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=pathlib.Path, help="the osc folder of a signoff sim run with samples")
    folders = sorted(parser.parse_args().runs.glob("tt_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if not folders:
        sys.exit("no mismatch samples found")
    rows = []
    for folder in folders:
        try:
            rows.append((folder.name.rsplit("_", 1)[1], parts(read_sample(folder))))
        except (OSError, ValueError) as error:
            sys.exit(f"quadrature split: {error}")

    names = list(rows[0][1])
    print("| sample | " + " | ".join(names) + " |")
    print("|---" * (len(names) + 1) + "|")
    for sample, values in rows:
        print(f"| {sample} | " + " | ".join(f"{values[name]:.3f}" for name in names) + " |")
    table = np.array([[values[name] for name in names] for _, values in rows])
    mean, sigma = table.mean(axis=0), table.std(axis=0, ddof=1)
    print("| mean | " + " | ".join(f"{v:.3f}" for v in mean) + " |")
    print("| sigma | " + " | ".join(f"{v:.3f}" for v in sigma) + " |")
    print(f"\n{len(rows)} samples; quad_error_deg mean plus 3 sigma {mean[0] + 3 * sigma[0]:.3f} deg")


if __name__ == "__main__":
    main()

import json
import pathlib
import subprocess
import sys

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "cells_to_xspice.py"

LIBERTY = """library (cells) {
  cell (sg13g2_dfrbpq_1) {
    pin (D) {
      capacitance : 0.002;
    }
    pin (CLK) {
      capacitance : 0.003;
    }
    pin (RESET_B) {
      capacitance : 0.002;
    }
  }
  cell (sg13g2_dlhq_1) {
    pin (D) {
      capacitance : 0.002;
    }
    pin (GATE) {
      capacitance : 0.002;
    }
  }
}
"""


def netlist():
    """Two flip-flops holding count[1:0] and a latch holding open, all clocked from the inputs."""
    ports = {
        "d": {"direction": "input", "bits": [2]},
        "clk": {"direction": "input", "bits": [3]},
        "rb": {"direction": "input", "bits": [4]},
        "q": {"direction": "output", "bits": [5]},
    }
    cells = {
        "flop0": {"type": "sg13g2_dfrbpq_1", "connections": {"D": [2], "CLK": [3], "RESET_B": [4], "Q": [5]}},
        "flop1": {"type": "sg13g2_dfrbpq_1", "connections": {"D": [5], "CLK": [3], "RESET_B": [4], "Q": [6]}},
        "gate": {"type": "sg13g2_dlhq_1", "connections": {"D": [6], "GATE": [3], "Q": [7]}},
    }
    names = {"count": {"bits": [5, 6]}, "open": {"bits": [7]}}
    return {"modules": {"top": {"ports": ports, "cells": cells, "netnames": names}}}


def convert(tmp_path, state=None):
    (tmp_path / "cells.json").write_text(json.dumps(netlist()))
    (tmp_path / "cells.lib").write_text(LIBERTY)
    command = [sys.executable, str(SCRIPT), str(tmp_path / "cells.json"), str(tmp_path / "out.sp"),
               "--top", "top", "--inputs", "d clk rb", "--outputs", "q", "--liberty", str(tmp_path / "cells.lib")]
    if state is not None:
        command += ["--state", state]
    result = subprocess.run(command, capture_output=True, text=True)
    lines = (tmp_path / "out.sp").read_text().splitlines() if result.returncode == 0 else []
    return result.returncode, {line.split()[0]: line.split()[-1] for line in lines if line.startswith("a")}


def test_without_state_every_storage_cell_starts_low(tmp_path):
    status, models = convert(tmp_path)
    assert status == 0
    assert (models["a0"], models["a1"], models["a2"]) == ("seq_dff", "seq_dff", "seq_latch")


def test_state_sets_each_bit_in_order(tmp_path):
    status, models = convert(tmp_path, "count=2 open=1")
    assert status == 0
    # bit 0 of count is flop0's Q, bit 1 flop1's; cells are written in name order: flop0, flop1, gate
    assert (models["a0"], models["a1"], models["a2"]) == ("seq_dff", "seq_dff_high", "seq_latch_high")
    status, models = convert(tmp_path, "count=1 open=0")
    assert (models["a0"], models["a1"], models["a2"]) == ("seq_dff_high", "seq_dff", "seq_latch")


@pytest.mark.parametrize("state", ["count=2", "count=4 open=1", "count=1 open=1 d=1", "cnt=1 open=1", "count=x open=1"])
def test_incomplete_or_garbled_state_fails(tmp_path, state):
    status, _ = convert(tmp_path, state)
    assert status != 0

"""scripts/crossings_table.py on a short output of signoff sim, written for this test in tests/cases."""

import importlib.util
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "crossings_table.py"
CASE = ROOT / "tests" / "cases" / "crossings_run.txt"

spec = importlib.util.spec_from_file_location("crossings_table", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def test_figures_ranges_and_failures_are_read():
    runs = crossings.parse(CASE.read_text())
    assert runs["squarer"]["ss_cold"]["sq_err_max_pct"] == 4.8013
    assert runs["agc_loop"]["ff_wcs"]["fb"] == "1.5463e+06..1.5535e+06"
    assert runs["agc_loop"]["ff_wcs"]["pm_deg"] == 71.56
    assert isinstance(runs["logic"]["ss_bcs"], str)
    assert "row" not in runs and "Not" not in runs


def test_table_marks_failed_and_missing_runs(tmp_path):
    target = tmp_path / "table.rst"
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASE), str(target)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    text = target.read_text()
    assert "- logic at ss_bcs: ngspice" in text
    assert "     - failed" in text
    assert "     - not run" in text
    assert "     - 71.56" in text


def test_output_with_no_bench_fails(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("Not a sign-off.\n")
    done = subprocess.run([sys.executable, str(SCRIPT), str(empty), str(tmp_path / "t.rst")], capture_output=True, text=True)
    assert done.returncode != 0


def test_unreadable_figure_fails(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("squarer tt: sq_k=2.1, sq_err_max_pct=abc\n")
    done = subprocess.run([sys.executable, str(SCRIPT), str(garbled), str(tmp_path / "t.rst")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "unreadable figure" in done.stderr

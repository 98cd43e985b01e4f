"""The drift table of make drift, on model and resonator records written here with known figures."""

import importlib.util
import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("drift_table", ROOT / "scripts" / "drift_table.py")
drift_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drift_table)


def write_model(folder, code=119, curves=None, drift_code=True):
    curves = curves or {"27": [2.0] * 256, "-40": [2.2] * 256, "125": [1.7] * 256}
    path = folder / "spec" / "model" / "tt"
    path.mkdir(parents=True)
    record = {"mhz": curves, "drift_code": code if drift_code else None, "corner_temperature": 27}
    (path / "model_sweep.json").write_text(json.dumps(record))


def write_run(folder, temperature, code, mhz):
    path = folder / "spec" / "resonator" / f"tt_temp_{temperature:g}_code_{code}"
    path.mkdir(parents=True)
    (path / "run.sp").write_text(f"* resonator\n.temp {temperature:g}\n.param code={code}\n")
    (path / "run.log").write_text("" if mhz is None else f"f_osc_mhz = {mhz}\n")


def test_table_gives_each_temperature_and_the_larger_change(tmp_path):
    write_model(tmp_path / "model")
    for temperature, mhz in ((-40, 2.1), (27, 2.0), (125, 1.7)):
        write_run(tmp_path / "transistors", temperature, 119, mhz)
    code, curves = drift_table.model_record(tmp_path / "model")
    text = drift_table.table(code, curves, drift_table.resonator_runs(tmp_path / "transistors"))
    assert "| -40 C | 2.1000 | 2.2000 | +4.76 |" in text
    assert "resonator 15.00 %, model 15.00 %" in text


@pytest.mark.parametrize("cold, hot, expected", [(2.3, 1.9, 15.0), (2.1, 1.6, 20.0)])
def test_drift_is_the_worse_end_in_either_order(cold, hot, expected):
    assert drift_table.drift_pct({-40.0: cold, 27.0: 2.0, 125.0: hot}) == pytest.approx(expected)


def test_code_comes_from_the_model(tmp_path):
    write_model(tmp_path / "model", code=121)
    assert drift_table.model_record(tmp_path / "model")[0] == 121


def test_resonator_at_another_code_fails(tmp_path):
    write_model(tmp_path / "model", code=119)
    for temperature in (-40, 27, 125):
        write_run(tmp_path / "transistors", temperature, 118, 2.0)
    code, curves = drift_table.model_record(tmp_path / "model")
    with pytest.raises(SystemExit):
        drift_table.table(code, curves, drift_table.resonator_runs(tmp_path / "transistors"))


def test_missing_temperature_fails(tmp_path):
    write_run(tmp_path / "transistors", -40, 119, 2.1)
    write_run(tmp_path / "transistors", 27, 119, 2.0)
    with pytest.raises(SystemExit):
        drift_table.resonator_runs(tmp_path / "transistors")


def test_run_without_a_figure_fails(tmp_path):
    write_run(tmp_path / "transistors", -40, 119, None)
    with pytest.raises(SystemExit):
        drift_table.resonator_runs(tmp_path / "transistors")


def test_mismatch_sample_record_fails(tmp_path):
    write_model(tmp_path / "model", drift_code=False)
    with pytest.raises(SystemExit):
        drift_table.model_record(tmp_path / "model")

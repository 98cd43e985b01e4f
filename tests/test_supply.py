"""The supply table of make supply, on the runs in tests/cases/supply."""

import pathlib
import shutil

import pytest

from onsetquad import supply

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "supply"


@pytest.fixture
def runs(tmp_path):
    shutil.copytree(CASES, tmp_path / "runs")
    return tmp_path / "runs"


def log_of(folder, label):
    return folder / "spec" / "supply" / label / "run.log"


def test_table_gives_the_supplies_the_largest_change_and_the_split():
    text = supply.table(supply.read_runs(CASES))
    assert "| 3.6 V | 2.02600 | 149.2 | 1.9000 | +4.33 |" in text
    assert "Largest change per volt: +4.33 %/V, from 3.3 to 3.6 V." in text
    assert "| nothing | +4.00 | | +2.0 |" in text
    assert "| vref (1.75000 V) | +2.00 | +2.00 | +0.0 |" in text
    assert "| VDBA supply | +3.00 | +1.00 |" in text
    assert "| damping and AGC supply | +4.50 | -0.50 |" in text
    assert "| sum of the groups' rows | | +4.00 | |" in text


def test_vref_level_comes_from_the_unheld_run_at_3v3():
    assert supply.vref_level(supply.read_runs(CASES)) == pytest.approx(1.75)


def test_some_causes_alone():
    text = supply.table(supply.read_runs(CASES), ["vdd_vdba"])
    assert "VDBA supply" in text and "vref (" not in text
    text = supply.table(supply.read_runs(CASES), ["vref_hold"])
    assert "sum of" not in text


@pytest.mark.parametrize("line", ["", "amp_mv = 1.48e+02x\n", "amp_mv = nan\n"])
def test_missing_or_garbled_figure_fails(runs, line):
    log = log_of(runs, "tt_code_119_vdd_3.3")
    text = log.read_text().replace("amp_mv = 1.485000e+02\n", line)
    log.write_text(text)
    with pytest.raises(supply.SupplyError):
        supply.read_runs(runs)


def test_missing_held_run_fails(runs):
    shutil.rmtree(log_of(runs, "tt_code_119_vdd_squarer_3.3_vdd_3.6").parent)
    with pytest.raises(supply.SupplyError):
        supply.table(supply.read_runs(runs))


def test_vref_held_elsewhere_fails(runs):
    for vdd in ("3.0", "3.6"):
        deck = log_of(runs, f"tt_code_119_vref_hold_1.75_vdd_{vdd}").with_name("run.sp")
        deck.write_text(deck.read_text().replace("vref_hold=1.75", "vref_hold=1.7"))
    with pytest.raises(supply.SupplyError):
        supply.table(supply.read_runs(runs))


def test_runs_at_two_codes_fail(runs):
    deck = log_of(runs, "tt_code_119_vdd_3.0").with_name("run.sp")
    deck.write_text(deck.read_text().replace("code=119", "code=120"))
    with pytest.raises(supply.SupplyError):
        supply.read_runs(runs)

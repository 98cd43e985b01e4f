import pathlib

import pytest

from onsetquad import rtl
from onsetquad.rtl import BenchError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def summary(name, prefix="sequencer_tb", names=("checks", "failures")):
    return rtl.parse_summary((CASES / name).read_text(), prefix, names)


def test_passing_bench():
    assert summary("rtl_bench_pass.log") == {"checks": 31495, "failures": 0}


def test_failing_bench():
    assert summary("rtl_bench_fail.log") == {"checks": 55939, "failures": 24557}


def test_reset_unknowns():
    found = summary("rtl_reset_unknowns.log", "sequencer_reset", ("checks", "unknowns"))
    assert found == {"checks": 4782, "unknowns": 170}


def test_figures_add_both_benches():
    figures = rtl.combine({"checks": 300, "failures": 2}, {"checks": 40, "unknowns": 5})
    assert figures["failures"] == 7
    assert figures["checks"] == 340


def test_bench_without_checks_fails():
    with pytest.raises(BenchError):
        rtl.combine({"checks": 0, "failures": 0}, {"checks": 40, "unknowns": 0})


def test_other_bench_summary_is_not_taken():
    with pytest.raises(BenchError):
        summary("rtl_reset_unknowns.log")


@pytest.mark.parametrize("name", ["rtl_bench_garbled.log", "rtl_bench_twice.log", "rtl_bench_cut.log"])
def test_garbled_summary_fails(name):
    with pytest.raises(BenchError):
        summary(name)


def test_empty_log_fails():
    with pytest.raises(BenchError):
        rtl.parse_summary("", "sequencer_tb", ("checks", "failures"))


def test_missing_tool_fails(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(BenchError):
        rtl.tool("iverilog")

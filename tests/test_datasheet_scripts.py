"""The trim example's bisection and the area script's size reader, on inputs with a known answer."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


trim_example = load("trim_example")
area_estimate = load("area_estimate")


def test_bisection_finds_the_highest_code_at_or_below_two_megahertz():
    mhz = [0.0174 * code for code in range(256)]
    trials, code, best = trim_example.search(mhz)
    assert [trial for trial, _, _ in trials] == [128, 64, 96, 112, 120, 116, 114, 115]
    assert code == 114
    assert best == 115


def test_neighbour_below_wins_when_nearer():
    mhz = [0.0174 * code for code in range(256)]
    mhz[113] = 1.9995
    _, code, best = trim_example.search(mhz)
    assert code == 114
    assert best == 113


def test_sizes_in_micrometres():
    assert area_estimate.value("2u") == pytest.approx(2.0)
    assert area_estimate.value("500n") == pytest.approx(0.5)
    assert area_estimate.value("2e-06") == pytest.approx(2.0)
    with pytest.raises(ValueError):
        area_estimate.value("2um")

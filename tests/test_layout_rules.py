import collections
import importlib.util
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "layout_rules.py"
WRITER = ROOT / "tests" / "cases" / "make_layout_rules.py"

spec = importlib.util.spec_from_file_location("make_layout_rules", WRITER)
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

RULES = [rule for rule, *_ in cases.SPACING] + ["LU.b"]
FOUND = re.compile(r"^(?P<file>\S+): (?P<rule>\S+) at \((?P<x>[-\d.]+), (?P<y>[-\d.]+)\)", re.M)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    place = tmp_path_factory.mktemp("layout_rules")
    cases.main(place)
    return place


def check(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)


def test_each_rule_found_exactly_once(folder):
    result = check(folder / "violating.gds")
    assert result.returncode == 1, result.stdout + result.stderr
    found = collections.Counter(match["rule"] for match in FOUND.finditer(result.stdout))
    assert found == {rule: 1 for rule in RULES}, result.stdout
    assert "12 violations" in result.stdout


def test_each_violation_lies_in_its_case(folder):
    result = check(folder / "violating.gds")
    for match in FOUND.finditer(result.stdout):
        x0, y0 = cases.ORIGINS[match["rule"]]
        assert x0 <= float(match["x"]) <= x0 + cases.CASE_SIZE, match[0]
        assert y0 <= float(match["y"]) <= y0 + cases.CASE_SIZE, match[0]


def test_latchup_violation_is_the_far_end(folder):
    result = check(folder / "violating.gds")
    match = next(match for match in FOUND.finditer(result.stdout) if match["rule"] == "LU.b")
    x0, _ = cases.ORIGINS["LU.b"]
    # the tie ends at 1 um, so only N+ from 21.0 to 21.5 um lies beyond 20 um
    assert float(match["x"]) - x0 == pytest.approx(21.25, abs=0.02)


def test_clean_twin_passes(folder):
    result = check(folder / "clean.gds")
    assert result.returncode == 0, result.stdout + result.stderr
    assert FOUND.search(result.stdout) is None
    assert "0 violations" in result.stdout


def test_violations_are_counted_over_several_files(folder):
    result = check(folder / "clean.gds", folder / "violating.gds")
    assert result.returncode == 1
    assert "12 violations" in result.stdout


def test_missing_file_fails(folder, tmp_path):
    result = check(folder / "clean.gds", tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "absent.gds" in result.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    result = check(path)
    assert result.returncode == 2


def test_file_without_checked_layers_fails(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    top = layout.create_cell("other")
    top.shapes(layout.layer(5, 0)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "poly_only.gds"
    layout.write(str(path))
    result = check(path)
    assert result.returncode == 2

import numpy as np
import pytest

from onsetquad import post
from onsetquad.measure import MeasurementError

PERIOD = 0.5e-6
TIME = np.arange(0, 9e-6, 1e-9)


def square(delay, time=TIME):
    """A 1.2 V phase with 4 ns edges, sampled at 1 ns so that linear interpolation is exact."""
    position = (time - delay) % PERIOD
    return 1.2 * (np.clip(position / 4e-9, 0, 1) - np.clip((position - PERIOD / 2) / 4e-9, 0, 1))


def write(path, *signals):
    columns = []
    for signal in signals:
        columns += [TIME, signal]
    np.savetxt(path, np.column_stack(columns), fmt="%.9g")


def osc_record(folder, amplitudes=(0.150, 0.160), shifts=(0.0, 92.0, 180.0, 270.0), good=None):
    """osc.txt and lowpass_osc.txt of a 2 MHz oscillation, phases at the given positions in degrees."""
    omega = 2 * np.pi / PERIOD
    w1 = 1.65 + amplitudes[0] * np.sin(omega * TIME)
    w2 = 1.64 + amplitudes[1] * np.sin(omega * TIME - np.pi / 2)
    phases = [square(shift / 360 * PERIOD + 2e-9) for shift in shifts]
    clk_good = np.full_like(TIME, 1.2) if good is None else good
    supply = np.full_like(TIME, -3e-4)
    write(folder / "osc.txt", w1, w2, np.full_like(TIME, 1.21), *phases, clk_good, supply, supply / 20)
    write(folder / "lowpass_osc.txt", np.full_like(TIME, 1.65), np.full_like(TIME, 1.64))


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DVDD", "1.2")
    return tmp_path


def figures(capsys):
    post.osc()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return {name: float(value) for name, value in printed.items()}


def test_osc_figures_of_a_known_record(folder, capsys):
    osc_record(folder)
    found = figures(capsys)
    assert found["quad_error_deg"] == pytest.approx(2.0, abs=0.05)
    assert found["amp_mv"] == pytest.approx(160.0, rel=2e-3)
    assert found["freq_mhz"] == pytest.approx(2.0, rel=1e-4)


def test_osc_amplitude_furthest_from_150_mv_in_either_order(folder, capsys):
    osc_record(folder, amplitudes=(0.145, 0.160))
    assert figures(capsys)["amp_mv"] == pytest.approx(160.0, rel=2e-3)
    osc_record(folder, amplitudes=(0.160, 0.145))
    assert figures(capsys)["amp_mv"] == pytest.approx(160.0, rel=2e-3)
    osc_record(folder, amplitudes=(0.160, 0.135))
    assert figures(capsys)["amp_mv"] == pytest.approx(135.0, rel=2e-3)


def test_osc_swapped_phases_read_large(folder, capsys):
    osc_record(folder, shifts=(0.0, 270.0, 180.0, 90.0))
    assert figures(capsys)["quad_error_deg"] == pytest.approx(180.0, abs=1.0)


def test_osc_clock_good_falling_in_the_window_fails(folder):
    good = np.where(TIME < 6e-6, 1.2, 0.0)
    osc_record(folder, good=good)
    with pytest.raises(MeasurementError):
        post.osc()


def test_osc_clock_good_rising_in_the_window_fails(folder):
    good = np.where(TIME < 4e-6, 0.0, 1.2)
    osc_record(folder, good=good)
    with pytest.raises(MeasurementError):
        post.osc()


def test_osc_clock_good_rising_before_the_window_passes(folder, capsys):
    good = np.where(TIME < 2e-6, 0.0, 1.2)
    osc_record(folder, good=good)
    assert figures(capsys)["quad_error_deg"] == pytest.approx(2.0, abs=0.05)


def test_osc_record_shorter_than_the_window_fails(folder):
    osc_record(folder)
    rows = np.loadtxt(folder / "osc.txt")
    np.savetxt(folder / "osc.txt", rows[rows[:, 0] < 6e-6], fmt="%.9g")
    rows = np.loadtxt(folder / "lowpass_osc.txt")
    np.savetxt(folder / "lowpass_osc.txt", rows[rows[:, 0] < 6e-6], fmt="%.9g")
    with pytest.raises(MeasurementError):
        post.osc()


def test_osc_missing_lowpass_record_fails(folder):
    osc_record(folder)
    (folder / "lowpass_osc.txt").unlink()
    with pytest.raises(MeasurementError):
        post.osc()


def test_clock_good_time_of_a_rise_and_of_a_record_that_starts_high():
    data = {"time": TIME, "clk_good": np.where(TIME < 3e-6, 0.0, 1.2)}
    assert post.clock_good_time(data) == pytest.approx(3e-6, abs=1e-9)
    data["clk_good"] = np.full_like(TIME, 1.2)
    assert post.clock_good_time(data) == 0.0


def test_clock_good_never_high_fails():
    with pytest.raises(MeasurementError):
        post.clock_good_time({"time": TIME, "clk_good": np.zeros_like(TIME)})

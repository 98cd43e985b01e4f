import math

import numpy as np
import pytest

from onsetquad import jitter
from onsetquad.measure import MeasurementError


def twin_and_noisy(count=60, seed=3):
    """A twin whose periods wander by 2 ns and a copy whose periods differ by known amounts."""
    rng = np.random.default_rng(seed)
    periods = 520e-9 + 2e-9 * np.sin(np.arange(count) / 5.0)
    changes = rng.normal(0.0, 80e-12, count)
    twin = 12e-6 + np.concatenate(([0.0], np.cumsum(periods)))
    noisy = 12e-6 + np.concatenate(([0.0], np.cumsum(periods + changes)))
    return twin, noisy, changes


def test_known_period_jitter():
    twin, noisy, changes = twin_and_noisy()
    jitter_s, periods = jitter.period_jitter(noisy, twin)
    assert periods == changes.size
    assert jitter_s == pytest.approx(math.sqrt(np.mean(changes ** 2)), rel=1e-6)
    assert jitter_s == pytest.approx(80e-12, rel=0.25)


def test_records_in_either_order():
    twin, noisy, _ = twin_and_noisy()
    assert jitter.period_jitter(twin, noisy)[0] == pytest.approx(jitter.period_jitter(noisy, twin)[0], rel=1e-9)


def test_unequal_lengths_pair_the_common_edges():
    twin, noisy, changes = twin_and_noisy()
    expected = math.sqrt(np.mean(changes[2:-3] ** 2))
    short_twin, long_noisy = twin[2:], noisy[:-3]
    for pair in ((long_noisy, short_twin), (short_twin, long_noisy)):
        jitter_s, periods = jitter.period_jitter(*pair)
        assert jitter_s == pytest.approx(expected, rel=1e-6)
        assert periods == changes.size - 5


def test_lost_or_doubled_edge_fails():
    twin, noisy, _ = twin_and_noisy()
    with pytest.raises(MeasurementError):
        jitter.period_jitter(np.delete(noisy, 30), twin)
    with pytest.raises(MeasurementError):
        jitter.period_jitter(np.sort(np.append(noisy, noisy[30] + 260e-9)), twin)


@pytest.mark.parametrize("garble", [
    lambda e: e[:2],
    lambda e: np.array([]),
    lambda e: np.where(np.arange(e.size) == 7, np.nan, e),
    lambda e: e[::-1],
    lambda e: np.array(["a", "b", "c"]),
    lambda e: e + 260e-9,
])
def test_garbled_edges_fail(garble):
    twin, noisy, _ = twin_and_noisy()
    with pytest.raises((MeasurementError, ValueError)):
        jitter.period_jitter(garble(noisy), twin)


def test_step_sigma_gives_the_density_asked_for():
    step = 2e-9
    density = 8e-16
    sigma = jitter.step_sigma(density, step)
    assert sigma == pytest.approx(math.sqrt(2e-7), rel=1e-12)
    # one-sided density of held Gaussian steps, averaged over segments, well below 1 / step
    steps = np.random.default_rng(5).normal(0.0, sigma, 2 ** 18).reshape(256, 1024)
    spectra = 2.0 * step / 1024 * np.abs(np.fft.rfft(steps, axis=1)) ** 2
    assert np.mean(spectra[:, 1:64]) == pytest.approx(density, rel=0.03)


@pytest.mark.parametrize("density, step", [(-1e-16, 2e-9), (float("nan"), 2e-9), (1e-16, 0.0)])
def test_step_sigma_refuses_bad_input(density, step):
    with pytest.raises(MeasurementError):
        jitter.step_sigma(density, step)


def test_lowpass_fit_finds_plateau_and_corner():
    frequency = np.logspace(5, 8, 31)
    spectrum = 3e-21 / (1 + (frequency / 6e5) ** 2)
    plateau, corner = jitter.lowpass_fit(frequency, spectrum, 1.92e6)
    assert plateau == pytest.approx(3e-21, rel=0.05)
    assert corner == pytest.approx(6e5, rel=0.05)
    assert jitter.lowpass_fit(frequency, np.full(31, 1e-23), 1.92e6) == (pytest.approx(1e-23), math.inf)


RAW_NAMES = ["frequency", "inoise_spectrum", "onoise_spectrum",
             "onoise_n.xa.xm1.nsg13_hv_pmos", "onoise_n.xa.xm1.nsg13_hv_pmos_flicker",
             "onoise_n.xa.xm1.nsg13_hv_pmos_flicker", "onoise_n.xa.xm1.nsg13_hv_pmos_idid",
             "onoise_n.xb.nr1", "onoise_n.xb.nr1_body", "onoise_rl", "onoise_rl_1overf", "onoise_rl_thermal"]


def raw_text(rows, flags="real"):
    lines = ["Title: test", f"Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(RAW_NAMES)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage^2-density" for k, name in enumerate(RAW_NAMES)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def raw_rows():
    rows = []
    for f in (1e6, 2e6, 4e6):
        flicker = 4e-24 * 1e6 / f
        xa = 1e-23 + 2 * flicker
        rows.append([f, 1e-30, xa + 3e-24 + 5e-24, xa, flicker, flicker, 1e-23, 3e-24, 3e-24,
                     5e-24, 0.0, 5e-24])
    return rows


def test_noise_spectra_split_white_and_flicker(tmp_path):
    path = tmp_path / "n.raw"
    path.write_text(raw_text(raw_rows()))
    spectra = jitter.noise_spectra(path)
    assert spectra["frequency"] == pytest.approx([1e6, 2e6, 4e6])
    assert spectra["white"]["xa"] == pytest.approx([1e-23] * 3)
    assert spectra["white"]["xb"] == pytest.approx([3e-24] * 3)
    assert spectra["white"]["rl"] == pytest.approx([5e-24] * 3)
    assert jitter.density_at(spectra["frequency"], spectra["output"], 2e6) == pytest.approx(1.8e-23 + 4e-24)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("Flags: real", "Flags: complex"),
    lambda text: text.rsplit("\n", 3)[0] + "\n",
    lambda text: text.replace("onoise_spectrum", "onoise_sum"),
    lambda text: text.replace("3.000000000000000e-24", "-3.000000000000000e-24", 1),
    lambda text: text.replace("5.000000000000000e-24", "x", 1),
    lambda text: "",
])
def test_garbled_raw_fails(tmp_path, garble):
    path = tmp_path / "n.raw"
    path.write_text(garble(raw_text(raw_rows())))
    with pytest.raises(MeasurementError):
        jitter.noise_spectra(path)


def test_parts_that_do_not_add_up_fail(tmp_path):
    rows = raw_rows()
    rows[1][2] *= 1.5
    path = tmp_path / "n.raw"
    path.write_text(raw_text(rows))
    with pytest.raises(MeasurementError):
        jitter.noise_spectra(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasurementError):
        jitter.noise_spectra(tmp_path / "none.raw")


def source_record(tmp_path, scale=None, frozen=None, stray=None, steps=400):
    """A noise record of the run's sources, held for each step with three time points inside it."""
    rng = np.random.default_rng(11)
    params = {f"sigma_{name}": f"{1e-3 * (k + 1):.6g}" for k, name in enumerate(jitter.SOURCES)}
    params["sigma_c1"] = "0"
    time = np.arange(steps * 3 + 1) * jitter.STEP / 3
    columns = []
    for name in jitter.SOURCES:
        sigma = float(params[f"sigma_{name}"])
        held = np.repeat(rng.normal(0.0, sigma, steps + 1), 3)[:time.size]
        held[0] = 0.0
        if scale and name == scale:
            held = held * 2
        if frozen and name == frozen:
            held[time.size // 2:] = held[time.size // 2]
        if sigma == 0:
            held = rng.normal(0.0, 1e-18, time.size)
        if stray and name == stray:
            held = np.full(time.size, 1e-9)
        columns.append(np.column_stack((time, held)))
    path = tmp_path / "noise_jitter_run.txt"
    np.savetxt(path, np.hstack(columns), fmt="%.12e")
    return path, params, steps * jitter.STEP


def test_sources_as_set_pass(tmp_path):
    path, params, stop = source_record(tmp_path)
    levels = jitter.check_sources(path, params, stop)
    assert "c1" not in levels
    assert levels["z1"].size == 401


@pytest.mark.parametrize("fault", [{"scale": "w1"}, {"frozen": "c0"}, {"stray": "c1"}, {"frozen": "z2_slow"}])
def test_sources_out_of_line_fail(tmp_path, fault):
    path, params, stop = source_record(tmp_path, **fault)
    with pytest.raises(MeasurementError):
        jitter.check_sources(path, params, stop)


def test_source_record_with_a_missing_column_fails(tmp_path):
    path, params, stop = source_record(tmp_path)
    rows = np.loadtxt(path)
    np.savetxt(path, rows[:, :-2], fmt="%.12e")
    with pytest.raises(MeasurementError):
        jitter.check_sources(path, params, stop)


def test_source_levels_ignore_the_last_digits():
    steps = np.repeat([0.0, 1.3, -0.4, -0.4 + 3e-6, 2.0], 4)
    ripple = np.tile([0.0, 2e-13, -3e-13, 1e-13], 5)
    levels = jitter.source_levels((steps + ripple) * 5e-4, 5e-4)
    assert levels == pytest.approx([0.0, 1.3, -0.4, -0.4 + 3e-6, 2.0], abs=1e-9)

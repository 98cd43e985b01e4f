import math
import pathlib

import numpy as np
import pytest

from onsetquad import frequency
from onsetquad.measure import MeasurementError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
CODES = np.arange(256)


def linear_curve(slope=17.4e3):
    return slope * CODES + 1e3


def test_linear_curve_is_monotonic():
    assert frequency.monotonic(linear_curve()) == 1


@pytest.mark.parametrize("code", [10, 200])
def test_one_falling_step_is_not_monotonic(code):
    curve = linear_curve()
    curve[code + 1] = curve[code] - 1.0
    assert frequency.monotonic(curve) == 0


def test_flat_step_is_not_monotonic():
    curve = linear_curve()
    curve[120] = curve[119]
    assert frequency.monotonic(curve) == 0


def test_step_of_linear_curve():
    # f = a c + b: the largest relative step in the window is at its lowest code pair
    slope = 17.4e3
    curve = linear_curve(slope)
    low = int(math.ceil((1.8e6 - 1e3) / slope))
    expected = 100 * slope / curve[low]
    assert frequency.step_max_pct(curve) == pytest.approx(expected, rel=1e-9)
    assert 0.9 < expected < 1.0


@pytest.mark.parametrize("code", [108, 122])
def test_largest_step_found_in_either_place(code):
    curve = linear_curve()
    curve[code + 1:] += 0.02 * curve[code]
    found = frequency.step_max_pct(curve)
    assert found == pytest.approx(100 * (curve[code + 1] - curve[code]) / curve[code], rel=1e-9)
    assert found > 2.5


def test_falling_step_measured_against_the_lower_code():
    curve = linear_curve()
    curve[116] = curve[115] * 0.97
    curve[117:] = curve[116] + (curve[117:] - curve[117]) + 17.4e3
    assert frequency.step_max_pct(curve) == pytest.approx(100 * 0.03 / 0.97, rel=1e-6)


def test_step_without_codes_in_window_fails():
    with pytest.raises(MeasurementError):
        frequency.step_max_pct(linear_curve(1e3))


@pytest.mark.parametrize("curve", [np.arange(255.0), np.full(256, np.nan), np.ones((2, 128))])
def test_garbled_curve_fails(curve):
    with pytest.raises(MeasurementError):
        frequency.monotonic(curve)


def test_nearest_code():
    assert frequency.nearest_code(linear_curve()) == 115


@pytest.mark.parametrize("cold, hot, expected", [(0.9, 1.05, 10.0), (0.97, 1.2, 20.0)])
def test_drift_takes_the_larger_change(cold, hot, expected):
    base = linear_curve()
    assert frequency.drift_pct(base, [base * cold, base * hot], 115) == pytest.approx(expected, rel=1e-9)
    assert frequency.drift_pct(base, [base * hot, base * cold], 115) == pytest.approx(expected, rel=1e-9)


def test_compression_of_small_amplitude():
    # 1 - 3 A^2 / (32 v_ov^2) for a square-law pair
    assert frequency.square_law_ratio(0.03, 0.3) == pytest.approx(1 - 3 * 0.01 / 32, rel=2e-5)


def test_compression_of_switched_pair():
    # past sqrt(2) v_ov the pair is a limiter: 4 I / (pi A) of g_m0 A at large A
    amplitude = 10.0
    assert frequency.square_law_ratio(amplitude, 0.01) == pytest.approx(
        4 * 0.01 / (math.pi * amplitude), rel=2e-3)


def test_overdrive_inverts_compression():
    ratio = frequency.square_law_ratio(0.16, 0.31)
    assert frequency.overdrive_for(0.16, ratio) == pytest.approx(0.31, rel=1e-6)


def test_overdrive_of_no_compression_fails():
    with pytest.raises(MeasurementError):
        frequency.overdrive_for(0.16, 1.01)


def test_pair_transfer_of_known_pair():
    g_m0, ratio = frequency.pair_compression(CASES / "pair_square_law.txt", 0.15)
    assert g_m0 == pytest.approx(70e-6, rel=2e-3)
    assert ratio == pytest.approx(frequency.square_law_ratio(0.15, 0.3), rel=2e-4)
    assert frequency.overdrive_for(0.15, ratio) == pytest.approx(0.3, rel=0.01)


def test_pair_transfer_garbled_fails():
    with pytest.raises(MeasurementError):
        frequency.pair_compression(CASES / "pair_garbled.txt", 0.15)


def test_pair_transfer_too_narrow_fails():
    with pytest.raises(MeasurementError):
        frequency.pair_compression(CASES / "pair_square_law.txt", 0.3)


def test_squarer_law_of_known_squarer():
    law, error = frequency.squarer_law(CASES / "squarer_sweep.txt")
    assert law["k"] == pytest.approx(2.1, rel=1e-6)
    assert law["i_0"] == pytest.approx(40e-9, rel=1e-4)
    assert law["c_1"] == pytest.approx(0.01, rel=1e-4)
    assert law["c_3"] == pytest.approx(-0.05, rel=1e-4)
    assert error < 1e-6


def test_squarer_law_keeps_tail_rising_below_the_sweep():
    law, error = frequency.squarer_law(CASES / "squarer_sweep_falling.txt")
    assert law["c_1"] == 0.0
    assert error < 5.0
    model = frequency.Model({"dac": {"i_zero": 0.0, "bits": [47e-9 * 2 ** k for k in range(8)]},
                             "squarer": law, "vdba": {}, "a_set": 0.15})
    tails = [model.tail(code) for code in range(256)]
    assert np.all(np.diff(tails) > 0)


def test_low_end_softness_of_known_squarer():
    law = {"k": 2.1, "i_a": 10e-6, "i_0": -0.2e-6, "c_1": 0.0, "c_3": 0.0}
    softness = frequency.squarer_low_softness(CASES / "squarer_low_offset.txt", law)
    assert softness == pytest.approx(50e-9, rel=0.05)


def test_tail_keeps_rising_where_the_law_goes_through_zero():
    law = {"k": 2.1, "i_a": 10e-6, "i_0": -0.3e-6, "c_1": 0.0, "c_3": 0.0, "i_s": 50e-9}
    model = frequency.Model({"dac": {"i_zero": 0.0, "bits": [47e-9 * 2 ** k for k in range(8)]},
                             "squarer": law, "vdba": {}, "a_set": 0.15})
    tails = np.array([model.tail(code) for code in range(256)])
    assert np.all(tails > 0)
    assert np.all(np.diff(tails) > 0)
    assert tails[115] == pytest.approx(2.1 * (115 * 47e-9) ** 2 / 10e-6 - 0.3e-6, rel=1e-6)


def test_low_end_garbled_fails():
    law = {"k": 2.1, "i_a": 10e-6, "i_0": 0.0, "c_1": 0.0, "c_3": 0.0}
    with pytest.raises(MeasurementError):
        frequency.squarer_low_softness(CASES / "garbled.txt", law)


def test_overdrive_where_the_pair_switches_at_the_peaks():
    overdrive = frequency.overdrive_for(0.15, 0.768)
    assert overdrive < 0.15 / np.sqrt(2.0)
    assert frequency.square_law_ratio(0.15, overdrive) == pytest.approx(0.768, abs=1e-6)


def test_squarer_law_garbled_fails():
    with pytest.raises(MeasurementError):
        frequency.squarer_law(CASES / "garbled.txt")


def test_natural_frequency_of_known_pole():
    pole = complex(-0.01, 1.0) * 2 * math.pi * 1.93e6
    hz = np.linspace(1.5e6, 2.5e6, 41)
    s = 2j * math.pi * hz
    inverse = (s - pole) * (s - pole.conjugate()) / (s * s)
    found = frequency.natural_frequency(hz, inverse)
    assert found.imag / (2 * math.pi) == pytest.approx(1.93e6, rel=1e-4)
    assert found.real / found.imag == pytest.approx(-0.01, abs=2e-4)


def test_natural_frequency_outside_band_fails():
    pole = complex(0.0, 1.0) * 2 * math.pi * 3e6
    hz = np.linspace(1.5e6, 2.5e6, 41)
    s = 2j * math.pi * hz
    with pytest.raises(MeasurementError):
        frequency.natural_frequency(hz, (s - pole) * (s - pole.conjugate()) / (s * s))


def test_dac_currents_need_every_bit():
    figures = {"ib_zero_ua": 0.0, **{f"ib_bit{k}_ua": 0.047 * 2 ** k for k in range(7)}}
    with pytest.raises(MeasurementError):
        frequency.dac_currents(figures)
    figures["ib_bit7_ua"] = -6.0
    with pytest.raises(MeasurementError):
        frequency.dac_currents(figures)
    figures["ib_bit7_ua"] = 6.0
    zero, bits = frequency.dac_currents(figures)
    assert bits[7] == pytest.approx(6e-6) and bits[0] == pytest.approx(47e-9)


def test_gm_law_through_fitted_codes():
    truth = {"k_gm": 0.03, "i_spec": 0.5e-6, "theta": 0.02}
    model = frequency.Model({"dac": {}, "squarer": {}, "a_set": 0.15,
                             "vdba": {**truth, "v_ov_ref": 0.3, "i_ref": 6e-6, "v_ov_exp": 0.5}})
    tails = [1.2e-6, 6.4e-6, 30e-6]
    law = frequency.gm_law(tails, [model.transconductance(tail) for tail in tails])
    fitted = frequency.Model({"dac": {}, "squarer": {}, "a_set": 0.15,
                              "vdba": {**law, "v_ov_ref": 0.3, "i_ref": 6e-6, "v_ov_exp": 0.5}})
    for tail in (2e-6, 9e-6, 20e-6):
        assert fitted.transconductance(tail) == pytest.approx(model.transconductance(tail), rel=2e-3)


def test_model_frequency_of_square_law_loop():
    # ideal pair at a tiny amplitude: f = k_gm sqrt(I) G a_f / (2 pi C_z)
    parameters = {
        "dac": {"i_zero": 0.0, "bits": [47e-9 * 2 ** k for k in range(8)]},
        "squarer": {"i_a": 10e-6, "k": 2.0, "i_0": 0.0, "c_1": 0.0, "c_3": 0.0},
        "vdba": {"k_gm": 0.03, "i_spec": 1.0, "theta": 0.0, "v_ov_ref": 0.3, "i_ref": 6e-6,
                 "v_ov_exp": 0.5, "c_z": 5.4e-12, "a_f": 1.0, "f_pole": 60e6},
        "a_set": 1e-4,
    }
    model = frequency.Model(parameters)
    tail = 2.0 * (115 * 47e-9) ** 2 / 10e-6
    expected = 0.03 * math.sqrt(tail) * float(frequency.inversion_factor(tail, 1.0)) / (2 * math.pi * 5.4e-12)
    assert model.frequency(115) == pytest.approx(expected, rel=1e-6)
    assert frequency.monotonic(model.sweep()) == 1

import pathlib

import numpy as np
import pytest

from onsetquad import measure
from onsetquad.measure import MeasurementError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def load(name, names):
    return measure.load_wrdata(CASES / name, names)


def test_frequency_of_known_sine():
    data = load("sine_2mhz.txt", ["w"])
    assert measure.frequency(data["time"], data["w"]) == pytest.approx(2.0e6, rel=1e-4)


def test_amplitude_of_known_sine():
    data = load("sine_2mhz.txt", ["w"])
    assert measure.amplitude(data["time"], data["w"]) == pytest.approx(0.150, rel=2e-3)


def test_thd_of_known_distortion():
    data = load("sine_distorted.txt", ["w"])
    frequency = measure.frequency(data["time"], data["w"])
    assert frequency == pytest.approx(1.5e6, rel=1e-4)
    assert measure.thd_percent(data["time"], data["w"], frequency) == pytest.approx(1.118, abs=0.01)


def test_thd_of_clean_sine_is_small():
    data = load("sine_2mhz.txt", ["w"])
    assert measure.thd_percent(data["time"], data["w"], 2.0e6) < 0.02


def test_phase_lag_sign_and_size():
    data = load("pair_lag72.txt", ["w1", "w2"])
    assert measure.phase_lag(data["time"], data["w1"], data["w2"]) == pytest.approx(72.0, abs=0.2)
    assert measure.phase_lag(data["time"], data["w2"], data["w1"]) == pytest.approx(288.0, abs=0.2)


def phase_edges(name):
    data = load(name, ["ph0", "ph1", "ph2", "ph3"])
    return [measure.hysteretic_edges(data["time"], data[f"ph{k}"], 0.36, 0.84) for k in range(4)]


def test_quadrature_worst_in_first_spacing():
    assert measure.quadrature_error(phase_edges("phases_first_worst.txt")) == pytest.approx(3.0, abs=0.05)


def test_quadrature_worst_in_last_spacing():
    assert measure.quadrature_error(phase_edges("phases_last_worst.txt")) == pytest.approx(6.5, abs=0.05)


def test_quadrature_swapped_phases_is_large():
    edges = phase_edges("phases_first_worst.txt")
    swapped = [edges[0], edges[3], edges[2], edges[1]]
    assert measure.quadrature_error(swapped) == pytest.approx(180.0, abs=3.5)
    assert measure.quadrature_error([edges[0], edges[3], edges[1], edges[2]]) > 90.0


def test_quadrature_missing_phase_fails():
    edges = phase_edges("phases_first_worst.txt")
    with pytest.raises(MeasurementError):
        measure.quadrature_error([edges[0], edges[1], edges[2], np.array([])])


def test_wake_figures():
    data = load("wake_settling.txt", ["w", "good"])
    time = data["time"]
    t_good = measure.crossings(time, data["good"], 0.6)[0]
    edges = measure.crossings(time, data["w"], 1.7)
    edges = edges[edges > 1.2e-6]
    wake, error, settled = measure.wake_figures(edges, 1e-6, t_good)
    assert wake == pytest.approx(8e-6, abs=5e-9)
    assert settled == pytest.approx(2.0e6, rel=1e-4)
    # the frequency is 5% * exp(-4) above 2 MHz at 9 us, and the first whole cycle starts up to
    # a quarter period later
    assert 5.0 * np.exp(-4.3) < error < 5.0 * np.exp(-4.0)


def test_cycle_amplitudes_about_a_given_level():
    data = load("wake_settling.txt", ["w", "good"])
    awake = data["time"] > 1e-6
    starts, values = measure.cycle_amplitudes(data["time"][awake], data["w"][awake], 1.7)
    assert values[-1] == pytest.approx(0.15, rel=0.01)
    assert values[0] == pytest.approx(0.15 * (1 + 3.0 * np.exp(-0.25)), rel=0.1)
    assert np.all(np.diff(starts) > 0.45e-6)


def test_settling_time_picks_last_excursion():
    starts = np.arange(10) * 1.0
    values = np.array([5, 1, 1, 1.5, 1, 1, 1, 1, 1, 1.0])
    assert measure.settling_time(starts, values, 1.0, 0.1) == 4.0
    later = np.array([1.5, 1, 1, 1, 1, 5, 1, 1, 1, 1.0])
    assert measure.settling_time(starts, later, 1.0, 0.1) == 6.0


def test_settling_never_reached_fails():
    with pytest.raises(MeasurementError):
        measure.settling_time(np.arange(3.0), np.array([1, 1, 3.0]), 1.0, 0.1)


def test_time_average_of_unevenly_sampled_supply():
    data = load("supply_uneven.txt", ["i"])
    assert measure.time_average(data["time"], data["i"]) == pytest.approx(119e-6, rel=0.01)
    assert np.mean(data["i"]) > 5 * 119e-6


def test_time_average_from_a_start():
    data = load("supply_uneven.txt", ["i"])
    late = measure.time_average(data["time"], data["i"], start=2.5e-6)
    assert late == pytest.approx(119e-6, rel=0.02)


def test_time_average_of_too_short_record_fails():
    data = load("supply_uneven.txt", ["i"])
    with pytest.raises(MeasurementError):
        measure.time_average(data["time"], data["i"], start=1.0)
    with pytest.raises(MeasurementError):
        measure.time_average(data["time"], data["i"][:-1])


def test_missing_file_fails():
    with pytest.raises(MeasurementError):
        load("no_such_record.txt", ["w"])


def test_garbled_file_fails():
    with pytest.raises(MeasurementError):
        load("garbled.txt", ["w"])


def test_nan_fails():
    with pytest.raises(MeasurementError):
        load("nan.txt", ["w"])


def test_wrong_column_count_fails():
    with pytest.raises(MeasurementError):
        load("pair_lag72.txt", ["w"])


def test_flat_signal_has_no_frequency():
    data = load("flat.txt", ["w"])
    with pytest.raises(MeasurementError):
        measure.frequency(data["time"], data["w"])


def test_short_record_has_no_thd():
    data = load("sine_2mhz.txt", ["w"])
    with pytest.raises(MeasurementError):
        measure.thd_percent(data["time"][:100], data["w"][:100], 2.0e6)


def test_fundamental_lag_of_known_pair():
    data = load("pair_lag72.txt", ["w1", "w2"])
    time = data["time"]
    assert measure.fundamental_lag(time, data["w1"], data["w2"], 2.5e6) == pytest.approx(72.0, abs=0.01)
    assert measure.fundamental_lag(time, data["w2"], data["w1"], 2.5e6) == pytest.approx(288.0, abs=0.01)


def test_fundamental_lag_ignores_second_harmonic():
    data = load("pair_lag87_hd2.txt", ["w1", "w2"])
    time, w1, w2 = data["time"], data["w1"], data["w2"]
    assert measure.fundamental_lag(time, w1, w2, 2.0e6) == pytest.approx(87.0, abs=0.01)
    # the mean crossings give about 90 degrees here, which the fundamental must not follow
    assert abs(measure.phase_lag(time, w1, w2) - 87.0) > 2.0


def test_fundamental_lag_of_flat_signal_fails():
    data = load("flat.txt", ["w"])
    with pytest.raises(MeasurementError):
        measure.fundamental_lag(data["time"], data["w"], data["w"], 2.0e6)


def crossing_record():
    data = load("crossing_delays.txt", ["w", "copy", "ph0", "ph2"])
    edges = {name: measure.hysteretic_edges(data["time"], data[name], 0.36, 0.84) for name in ("ph0", "ph2")}
    return data, edges


def test_crossing_delays_rising_and_falling():
    data, edges = crossing_record()
    rising = measure.crossing_delays(data["time"], data["w"], data["copy"], edges["ph0"], rising=True)
    falling = measure.crossing_delays(data["time"], data["w"], data["copy"], edges["ph2"], rising=False)
    assert rising.size >= 3 and falling.size >= 3
    assert rising == pytest.approx(30e-9, abs=2e-12)
    assert falling == pytest.approx(27e-9, abs=2e-12)


def test_crossing_delays_swapped_edge_or_sign_is_far_off():
    data, edges = crossing_record()
    time, w, copy = data["time"], data["w"], data["copy"]
    # the other phase's edges, or the copy taken as the signal, land half a period later
    assert measure.crossing_delays(time, w, copy, edges["ph2"], rising=True) == pytest.approx(277e-9, abs=2e-12)
    assert measure.crossing_delays(time, copy, w, edges["ph0"], rising=True) == pytest.approx(280e-9, abs=2e-12)


def test_crossing_delays_lost_or_doubled_edge_fails():
    data, edges = crossing_record()
    time, w, copy = data["time"], data["w"], data["copy"]
    with pytest.raises(MeasurementError):
        measure.crossing_delays(time, w, copy, np.delete(edges["ph0"], 1), rising=True)
    with pytest.raises(MeasurementError):
        measure.crossing_delays(time, w, copy, np.sort(np.append(edges["ph0"], edges["ph0"][1] + 100e-9)))


def test_crossing_delays_garbled_reference_fails():
    data, edges = crossing_record()
    copy = data["copy"].copy()
    copy[100] = np.nan
    with pytest.raises(MeasurementError):
        measure.crossing_delays(data["time"], data["w"], copy, edges["ph0"])
    with pytest.raises(MeasurementError):
        measure.crossing_delays(data["time"], data["w"], data["copy"][:-1], edges["ph0"])


def test_delay_error_picks_worst_step_first_or_last():
    period = 500e-9
    # steps of -4, 1, 1 and 2 ns, then 1, 1, 2 and -4 ns: 4 ns is 2.88 degrees at 2 MHz
    assert measure.delay_error(np.array([34, 30, 31, 32]) * 1e-9, period) == pytest.approx(2.88, abs=1e-9)
    assert measure.delay_error(np.array([30, 31, 32, 34]) * 1e-9, period) == pytest.approx(2.88, abs=1e-9)
    assert measure.delay_error(np.full(4, 30e-9), period) == 0.0


def test_delay_error_needs_four_delays_and_a_period():
    with pytest.raises(MeasurementError):
        measure.delay_error(np.array([30e-9, 31e-9, 27e-9]), 500e-9)
    with pytest.raises(MeasurementError):
        measure.delay_error(np.full(4, 30e-9), 0.0)
    with pytest.raises(MeasurementError):
        measure.delay_error(np.array([30e-9, np.nan, 27e-9, 29e-9]), 500e-9)

import numpy as np
import pytest

from onsetquad import tune
from onsetquad.measure import MeasurementError

TIME = np.arange(0, 12e-6, 2e-9)


def record(start_mv, end_mv, frequency=4.3e6):
    """w1 at the frequency, its amplitude moving linearly from start_mv to end_mv over the record."""
    amplitude = 1e-3 * (start_mv + (end_mv - start_mv) * TIME / TIME[-1])
    return {"time": TIME, "w1": 1.5 + amplitude * np.sin(2 * np.pi * frequency * TIME)}


def test_fall_of_a_falling_amplitude():
    # over 10 us the first and last ten cycles' centres lie 7.7 us apart at 4.3 MHz
    fall = tune.amplitude_fall(record(180.0, 168.0), 2e-6)
    assert fall == pytest.approx(12.0e-3 * 7.67 / 12.0, rel=0.03)
    assert tune.from_above(record(180.0, 168.0), 2e-6) == pytest.approx(fall)


def test_rise_beyond_the_noise_fails():
    assert tune.amplitude_fall(record(168.0, 180.0), 2e-6) < 0
    with pytest.raises(MeasurementError):
        tune.from_above(record(168.0, 180.0), 2e-6)


def test_flat_amplitude_passes():
    assert tune.from_above(record(170.0, 170.0), 2e-6) == pytest.approx(0.0, abs=0.02e-3)


def test_too_few_cycles_fail():
    with pytest.raises(MeasurementError):
        tune.amplitude_fall(record(180.0, 168.0, frequency=0.6e6), 2e-6)

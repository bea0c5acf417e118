import numpy as np
import pytest

from measure import loop
from measure.waves import MeasurementError

FREQUENCY = np.logspace(0, 8, 801)


def two_pole(gain, first, second):
    s = 1j * FREQUENCY
    return gain / ((1 + s / first) * (1 + s / second))


def exact_margin(gain, first, second):
    frequency = FREQUENCY[np.argmin(np.abs(np.abs(two_pole(gain, first, second)) - 1))]
    return 180 - np.degrees(np.arctan(frequency / first) + np.arctan(frequency / second)), frequency


def test_phase_margin_of_two_poles():
    margin, _ = exact_margin(1e4, 100.0, 1e6)
    assert loop.phase_margin(FREQUENCY, two_pole(1e4, 100.0, 1e6)) == pytest.approx(margin, abs=0.5)
    assert 45 < margin < 60


def test_phase_margin_sign_of_phase():
    assert loop.phase_margin(FREQUENCY, np.conj(two_pole(1e4, 100.0, 1e6))) > 90 + 45


def test_double_injection_recovers_true_loop_gain():
    gain, output_resistance, load = 10.0, 1.0, 1.0
    tv = gain + output_resistance / load
    ti = (1 + gain) * load / output_resistance
    assert loop.double_injection(tv, ti) == pytest.approx(gain * load / (load + output_resistance))


def test_corner_frequency_of_one_pole():
    response = 10 / (1 + 1j * FREQUENCY / 4000.0)
    assert loop.corner_frequency(FREQUENCY, response, 20.0) == pytest.approx(4000.0, rel=0.01)


def test_no_crossing_fails():
    with pytest.raises(MeasurementError):
        loop.phase_margin(FREQUENCY, np.full(FREQUENCY.shape, 10 + 0j))
    with pytest.raises(MeasurementError):
        loop.corner_frequency(FREQUENCY, np.full(FREQUENCY.shape, 10 + 0j), 20.0)


def test_frequency_outside_sweep_fails():
    with pytest.raises(MeasurementError):
        loop.at_frequency(FREQUENCY, FREQUENCY, 1e9)

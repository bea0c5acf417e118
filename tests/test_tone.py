import numpy as np
import pytest

from measure import tone
from measure.waves import MeasurementError


def uneven_time(stop, points=20000, seed=1):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    time = np.concatenate([[0], np.cumsum(steps)])
    return time * stop / time[-1]


def test_thd_of_known_harmonics():
    time = uneven_time(5e-3)
    angle = 2 * np.pi * 1e3 * time
    wave = 1.65 + 1.0 * np.sin(angle) + 0.01 * np.sin(2 * angle) + 0.005 * np.cos(3 * angle)
    assert tone.thd(time, wave, 1e3, 4) == pytest.approx(np.hypot(1.0, 0.5), rel=0.02)


def test_thd_of_pure_tone_is_small():
    time = uneven_time(5e-3)
    assert tone.thd(time, np.sin(2 * np.pi * 1e3 * time), 1e3, 4) < 0.01


def test_amplitude_and_phase_sign():
    time = uneven_time(10e-3)
    peak, phase = tone.amplitude(time, 0.3 + 0.2 * np.cos(2 * np.pi * 200 * time - 0.4), 200, 0, 10e-3)
    assert peak == pytest.approx(0.2, rel=1e-3)
    assert phase == pytest.approx(-0.4, abs=2e-3)


def test_window_outside_run_fails():
    time = uneven_time(1e-3)
    with pytest.raises(MeasurementError, match="not inside"):
        tone.amplitude(time, np.sin(time), 1e3, 0, 2e-3)


def test_no_fundamental_fails():
    time = uneven_time(4e-3)
    with pytest.raises(MeasurementError, match="fundamental"):
        tone.thd(time, np.zeros_like(time), 1e3, 4)


def test_time_going_back_fails():
    with pytest.raises(MeasurementError, match="back"):
        tone.uniform([0, 2, 1], [0, 0, 0], 0, 1, 10)


def test_repeated_breakpoint_keeps_the_later_point():
    # a step at t = 1 written twice, as ngspice writes a breakpoint: 0 before, 2 after
    grid, wave = tone.uniform([0, 1, 1, 2], [0, 0, 2, 2], 0, 2, 4)
    assert list(wave) == pytest.approx([0, 1, 2, 2])

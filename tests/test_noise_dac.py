import numpy as np
import pytest

from measure import dac, noise
from measure.waves import MeasurementError


def test_flat_noise_integrates_to_root_bandwidth():
    frequency = np.logspace(1, 5, 200)
    assert noise.integrated(frequency, np.full_like(frequency, 10e-9), 20, 4000) == pytest.approx(10e-9 * np.sqrt(3980), rel=1e-6)


def test_noise_band_outside_sweep_fails():
    frequency = np.logspace(2, 4, 50)
    with pytest.raises(MeasurementError):
        noise.integrated(frequency, np.ones_like(frequency), 20, 4000)


def test_negative_density_fails():
    frequency = np.logspace(1, 4, 50)
    with pytest.raises(MeasurementError):
        noise.integrated(frequency, -np.ones_like(frequency), 20, 4000)


def ideal(top=4e-6):
    return top * np.array([dac.ideal_ratio(code) for code in range(16)])


def test_ideal_currents_have_no_error():
    assert dac.worst_ratio_error(ideal())[0] < 1e-9
    assert dac.ideal_ratio(0) == pytest.approx(1 / 12)


@pytest.mark.parametrize("first, second", [((2, -4.0), (9, 3.0)), ((9, -4.0), (2, 3.0))])
def test_worst_code_in_both_orders(first, second):
    currents = ideal()
    for code, percent in (first, second):
        currents[code] *= 1 + percent / 100
    error, code = dac.worst_ratio_error(currents)
    assert error == pytest.approx(4.0)
    assert code == first[0]


def test_top_code_error_moves_every_ratio():
    currents = ideal()
    currents[15] *= 1.02
    assert dac.ratio_errors(currents)[0] == pytest.approx(100 * (1 / 1.02 - 1))


def test_reversed_or_short_readout_fails():
    with pytest.raises(MeasurementError, match="not positive"):
        dac.worst_ratio_error(-ideal())
    with pytest.raises(MeasurementError, match="16 currents"):
        dac.worst_ratio_error(ideal()[:15])

"""Small-signal loop figures: gain at a frequency, -3 dB frequency, and the margin from double injection."""

import numpy as np

from .waves import MeasurementError


def db(response):
    return 20 * np.log10(np.abs(response))


def at_frequency(frequency, values, target):
    """values interpolated on a log frequency axis."""
    frequency = np.asarray(frequency, float)
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasurementError(f"{target:g} Hz is outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    return float(np.interp(np.log10(target), np.log10(frequency), values))


def corner_frequency(frequency, response, reference_hz, drop_db=3.0):
    """The first frequency above reference_hz where the gain has fallen drop_db below its value there."""
    gain = db(response)
    level = at_frequency(frequency, gain, reference_hz) - drop_db
    frequency = np.asarray(frequency, float)
    for index in range(1, len(frequency)):
        if frequency[index] > reference_hz and gain[index - 1] >= level > gain[index]:
            share = (gain[index - 1] - level) / (gain[index - 1] - gain[index])
            return float(10 ** (np.log10(frequency[index - 1]) + share * np.log10(frequency[index] / frequency[index - 1])))
    raise MeasurementError(f"the gain never falls {drop_db:g} dB below its value at {reference_hz:g} Hz")


def double_injection(voltage_ratio, current_ratio):
    """Loop gain from a voltage run Tv and a current run Ti at one node: T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    tv, ti = np.asarray(voltage_ratio, complex), np.asarray(current_ratio, complex)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, loop_gain):
    """Degrees of phase left where |T| first falls through 1, with T positive at low frequency."""
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasurementError("the loop gain is below 1 at the start of the sweep")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360 * np.round(phase[0] / 360)
    for index in range(1, len(magnitude)):
        if magnitude[index] < 1 <= magnitude[index - 1]:
            share = np.log(magnitude[index - 1]) / np.log(magnitude[index - 1] / magnitude[index])
            crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
            return float(180 + crossing)
    raise MeasurementError("the loop gain never falls through 1 in the sweep")

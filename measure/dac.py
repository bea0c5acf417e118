"""The bias-readout ratio error against the ideal law 12^((k-15)/15)."""

import numpy as np

from .waves import MeasurementError

CODES = 16
SPAN = 12.0


def ideal_ratio(code):
    return SPAN ** ((code - (CODES - 1)) / (CODES - 1))


def ratio_errors(currents):
    """Percent error of each code's current over the top code's, against the ideal ratio."""
    currents = np.asarray(currents, float)
    if currents.shape != (CODES,):
        raise MeasurementError(f"{CODES} currents are needed, one a code, not {currents.size}")
    if np.any(currents <= 0):
        raise MeasurementError("a code's current is not positive: the readout is off or reversed")
    ratios = currents / currents[-1]
    return 100.0 * (ratios / ideal_ratio(np.arange(CODES)) - 1)


def worst_ratio_error(currents):
    errors = ratio_errors(currents)
    return float(np.max(np.abs(errors))), int(np.argmax(np.abs(errors)))

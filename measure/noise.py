"""Integrated noise from a .noise spectral density."""

import numpy as np

from .waves import MeasurementError


def integrated(frequency, density, low, high):
    """Root of the integral of density squared (V/sqrt(Hz)) from low to high, in Vrms."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if not frequency[0] <= low < high <= frequency[-1] * (1 + 1e-9):
        raise MeasurementError(f"band {low:g} to {high:g} Hz is not inside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    if np.any(density < 0):
        raise MeasurementError("a negative noise density")
    inside = (frequency > low) & (frequency < high)
    edges = np.concatenate([[low], frequency[inside], [high]])
    power = np.interp(np.log(edges), np.log(frequency), density ** 2)
    return float(np.sqrt(np.trapezoid(power, edges)))

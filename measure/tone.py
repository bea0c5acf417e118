"""Tones in transient waveforms: amplitude by least squares, and harmonic distortion."""

import numpy as np

from .waves import MeasurementError


def uniform(time, value, start, stop, points):
    """The waveform resampled on an even grid over [start, stop), since ngspice's steps are uneven."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time goes back")
    # ngspice writes a breakpoint twice at one printed time; the later point is kept
    keep = np.append(np.diff(time) > 0, True)
    time, value = time[keep], value[keep]
    if len(time) < 2:
        raise MeasurementError("time does not increase")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"window {start:g} to {stop:g} s is not inside the run ({time[0]:g} to {time[-1]:g} s)")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, value)


def amplitude(time, value, frequency, start, stop, points=4096):
    """Peak amplitude and phase (rad) of the tone at frequency, with offset removed, fitted over [start, stop)."""
    grid, wave = uniform(time, value, start, stop, points)
    angle = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(grid)])
    (cosine, sine, _), *_ = np.linalg.lstsq(basis, wave, rcond=None)
    return float(np.hypot(cosine, sine)), float(np.arctan2(-sine, cosine))


def fitted(time, frequency, peak, phase, offset=0.0):
    return offset + peak * np.cos(2 * np.pi * frequency * np.asarray(time) + phase)


def thd(time, value, frequency, periods, harmonics=9, points_per_period=256):
    """THD in percent over the last whole periods of the run, from an FFT of the resampled waveform."""
    if periods < 1 or int(periods) != periods:
        raise MeasurementError("the THD window needs a whole number of periods")
    stop = float(np.asarray(time)[-1])
    start = stop - periods / frequency
    _, wave = uniform(time, value, start, stop, int(periods * points_per_period))
    spectrum = np.abs(np.fft.rfft(wave - wave.mean()))
    if harmonics * periods >= len(spectrum):
        raise MeasurementError("too few points for the harmonics asked for")
    fundamental = spectrum[int(periods)]
    if fundamental <= 0:
        raise MeasurementError("no fundamental in the window")
    distortion = np.sqrt(sum(spectrum[int(periods) * order] ** 2 for order in range(2, harmonics + 1)))
    return 100.0 * distortion / fundamental

"""Fits of the Verilog-A model's parameters to the block runs, and the model's own closed-loop response."""

import math

import numpy as np

from .waves import MeasurementError

CODES = range(16)


def _band(frequency, low, high, where):
    frequency = np.asarray(frequency, float)
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"{where}: fewer than 3 points from {low:g} to {high:g} Hz")
    return inside


def _least_squares(rows, targets):
    solution, *_ = np.linalg.lstsq(np.asarray(rows), np.asarray(targets), rcond=None)
    return solution


def feedback(frequency, through_rf, through_rs, low=10.0, high=4e3, where="rdac"):
    """RF, CF and RS from the transfer admittances of the network seen from fb (A/V), with the largest
    relative misfit of either admittance over the band."""
    inside = _band(frequency, low, high, where)
    omega = 2 * math.pi * np.asarray(frequency, float)[inside]
    rf_admittance, rs_admittance = np.asarray(through_rf)[inside], np.asarray(through_rs)[inside]
    if np.any(rf_admittance == 0) or np.any(rs_admittance == 0):
        raise MeasurementError(f"{where}: an admittance of zero, so a branch is open")

    # (g + j w C) / Y = 1 with relative weight
    inverse = 1 / rf_admittance
    rows = np.concatenate([np.column_stack([inverse.real, (1j * omega * inverse).real]),
                           np.column_stack([inverse.imag, (1j * omega * inverse).imag])])
    conductance, capacitance = _least_squares(rows, np.concatenate([np.ones(len(omega)), np.zeros(len(omega))]))
    rs_conductance = float(np.mean(rs_admittance.real))
    if conductance <= 0 or rs_conductance <= 0:
        raise MeasurementError(f"{where}: a resistance that is not positive, so a current is reversed")
    if capacitance <= 0:
        raise MeasurementError(f"{where}: CF is not positive")
    misfit = max(np.max(np.abs((conductance + 1j * omega * capacitance) / rf_admittance - 1)),
                 np.max(np.abs(rs_conductance / rs_admittance - 1)))
    return 1 / conductance, float(capacitance), 1 / rs_conductance, float(misfit)


def amplifier(frequency, gain, low=1.0, high=20e3, where="open loop"):
    """A0 and wp1 (rad/s) of A0 / (1 + s/wp1) fitted to the open-loop gain, with the largest relative misfit."""
    inside = _band(frequency, low, high, where)
    frequency, gain = np.asarray(frequency, float)[inside], np.asarray(gain, complex)[inside]

    # A (x0 + j f x1) = 1, where x0 = 1/A0 and x1 = 1/(A0 fp1)
    rows = np.concatenate([np.column_stack([gain.real, (1j * frequency * gain).real]),
                           np.column_stack([gain.imag, (1j * frequency * gain).imag])])
    inverse_gain, slope = _least_squares(rows, np.concatenate([np.ones(len(gain)), np.zeros(len(gain))]))
    if inverse_gain <= 0 or slope <= 0:
        raise MeasurementError(f"{where}: the gain is inverted or has no falling pole in the band")
    a0, pole_hz = 1 / inverse_gain, inverse_gain / slope
    misfit = np.max(np.abs(a0 / (1 + 1j * frequency / pole_hz) / gain - 1))
    return float(a0), float(2 * math.pi * pole_hz), float(misfit)


def noise(frequency, density, low, high, where="noise"):
    """White density en (V/sqrt(Hz)) and flicker corner fc (Hz) of en^2 (1 + fc/f), with the largest misfit in dB."""
    inside = _band(frequency, low, high, where)
    frequency, density = np.asarray(frequency, float)[inside], np.asarray(density, float)[inside]
    if np.any(density <= 0):
        raise MeasurementError(f"{where}: a noise density that is not positive")
    power = density ** 2
    white, flicker = _least_squares(np.column_stack([1 / power, 1 / (frequency * power)]), np.ones(len(power)))
    if white <= 0 or flicker < 0:
        raise MeasurementError(f"{where}: the spectrum fits no white floor and falling flicker")
    misfit = np.max(np.abs(10 * np.log10((white + flicker / frequency) / power)))
    return math.sqrt(white), float(flicker / white), float(misfit)


def swing(output, supply, where="swing"):
    """Distances of the lowest and highest output from vss and vdd, none below zero."""
    output = np.asarray(output, float)
    low, high = float(np.min(output)), float(np.max(output))
    if not low < supply / 2 < high:
        raise MeasurementError(f"{where}: out spans {low:.3f} to {high:.3f} V, which does not straddle {supply / 2:g} V")
    return max(low, 0.0), max(supply - high, 0.0)


def closed_loop(frequency, rs, rf, cf, a0, wp1):
    """(out - vcm) / vin of the model."""
    s = 2j * math.pi * np.asarray(frequency, float)
    beta = rs / (rs + rf / (1 + s * rf * cf))
    amplification = a0 / (1 + s / wp1)
    return amplification / (1 + amplification * beta)


def bandwidth(rs, rf, cf, a0, wp1, drop_db=3.0):
    """The frequency where the model's gain has fallen drop_db below its value at 20 Hz, by bisection."""
    reference = 20 * math.log10(abs(closed_loop(20.0, rs, rf, cf, a0, wp1)))

    def fallen(frequency):
        return reference - 20 * math.log10(abs(closed_loop(frequency, rs, rf, cf, a0, wp1))) >= drop_db

    low, high = 20.0, 20.0
    while not fallen(high):
        low, high = high, high * 2
        if high > 1e9:
            raise MeasurementError(f"the model's gain never falls {drop_db:g} dB")
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (low, middle) if fallen(middle) else (middle, high)
    return math.sqrt(low * high)


PER_CODE = ("rs", "rf", "a0", "wp1", "en", "fc", "iq")
SHARED = ("cf", "swing_low", "swing_high", "ivdl")


FIT_STAMP = "* fit made at commit "
UNNAMED_STAMP = "* fit made in a tree that git could not name"


def model_card(parameters, commit, name="astmic_fit"):
    """A .model card of the Verilog-A module astmic, headed by the commit that made the fit (None where git
    could not name one); parameters holds each PER_CODE name as a list of 16 and each SHARED name."""
    missing = [key for key in (*PER_CODE, *SHARED) if key not in parameters]
    if missing:
        raise MeasurementError(f"the model card lacks {', '.join(missing)}")
    if commit is not None and (not commit or any(character.isspace() for character in commit)):
        raise MeasurementError(f"the model card needs a commit name without spaces, not {commit!r}")
    lines = [UNNAMED_STAMP if commit is None else FIT_STAMP + commit, f".model {name} astmic"]
    for key in PER_CODE:
        values = list(parameters[key])
        if len(values) != len(CODES):
            raise MeasurementError(f"{key} has {len(values)} values, not one a code")
        lines += ["+ " + " ".join(f"{key}_{code}={values[code]:.6e}" for code in part) for part in (CODES[:8], CODES[8:])]
    lines.append("+ " + " ".join(f"{key}={parameters[key]:.6e}" for key in SHARED))
    return "\n".join(lines) + "\n"


def card_commit(text):
    """The commit named in a card's first line."""
    first = text.splitlines()[0] if text.strip() else ""
    commit = first[len(FIT_STAMP):].strip() if first.startswith(FIT_STAMP) else ""
    if not commit:
        raise MeasurementError("model card: its first line names no commit, so the fit is of unknown age; fit it again")
    return commit


def read_model_card(text):
    """The parameters of a card written by model_card."""
    values = {}
    body = "\n".join(line for line in text.splitlines() if not line.startswith("*"))
    for word in body.replace("\n+", " ").split()[3:]:
        key, _, number = word.partition("=")
        try:
            values[key] = float(number)
        except ValueError:
            raise MeasurementError(f"model card: {word!r} is not name=number") from None
    parameters = {key: values[key] for key in SHARED if key in values}
    for key in PER_CODE:
        parameters[key] = [values.get(f"{key}_{code}") for code in CODES]
    missing = [key for key in SHARED if key not in parameters] + [key for key in PER_CODE if None in parameters[key]]
    if missing:
        raise MeasurementError(f"model card: no {', '.join(missing)}")
    return parameters


def code_parameters(parameters, code):
    return {key: parameters[key][code] for key in PER_CODE} | {key: parameters[key] for key in SHARED}


def code_bandwidth(parameters, code):
    """The model's own -3 dB frequency at a code."""
    values = code_parameters(parameters, code)
    return bandwidth(values["rs"], values["rf"], values["cf"], values["a0"], values["wp1"])

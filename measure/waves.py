"""Reading the tables that ngspice writes with wrdata (wr_singlescale and wr_vecnames set)."""

import math
import re
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A table or a waveform that can't give the figure asked for."""


def read_table(path, rows=2):
    """{name: array} from a wrdata file with at least rows rows (1 for an operating point).
    A name written twice in a row is a complex vector (real, imaginary)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < rows + 1:
        raise MeasurementError(f"{path}: fewer than {rows} rows of data")
    names, body = lines[0], lines[1:]
    try:
        data = np.array([[float(word) for word in row] for row in body])
    except ValueError as error:
        raise MeasurementError(f"{path}: a row that is not numbers ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasurementError(f"{path}: {len(names)} columns named, rows of another length")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value that is not finite")

    table, column = {}, 0
    while column < len(names):
        name = names[column].lower()
        if column + 1 < len(names) and names[column + 1].lower() == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def column(table, name, where=""):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasurementError(f"{where}: no vector {name}; there are {', '.join(table)}") from None


def figure(name, value):
    """One line that sign-off reads as a figure."""
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    return f"{name} = {value:.6g}"


def printed_figures(folder):
    """{name: value} of the 'name = number' lines that a testbench's readout printed (post.log in its run folder)."""
    path = Path(folder) / "post.log"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file; give the run folder of a testbench with a readout")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise MeasurementError(f"{path}: {match[1]} has the value '{match[2]}', not a number") from None
    return figures

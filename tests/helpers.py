"""Writing tables in the form that ngspice's wrdata gives, for the measurement tests."""

import numpy as np

from measure import model_fit


def write_table(path, columns):
    """columns: {name: array}; a complex array becomes two columns of the same name."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    rows = np.column_stack(data)
    lines = [" ".join(f"{name:<15}" for name in names)] + [" ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def card_parameters():
    """Model parameters that differ from code to code, for a card to be written and read back."""
    parameters = {key: [float(code + 1) for code in range(16)] for key in model_fit.PER_CODE}
    return parameters | {"cf": 44e-12, "swing_low": 0.1, "swing_high": 0.2, "ivdl": 1e-12}


def write_raw(path, names, data, flags="real"):
    """A binary raw file as ngspice's write gives it: names and a (points, variables) array of float64."""
    data = np.asarray(data, float)
    header = ["Title: * test", "Date: none", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage-density'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.astype("<f8").tobytes())

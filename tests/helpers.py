"""Writing tables in the form that ngspice's wrdata gives, for the measurement tests."""

import numpy as np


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

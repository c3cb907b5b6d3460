import numpy as np


def write_dat(path, names, columns):
    """Write a wrdata-style file. Complex columns repeat their name, as ngspice 45 does."""
    header = []
    data = []
    for name, column in zip(names, columns):
        column = np.asarray(column)
        if np.iscomplexobj(column):
            header += [name, name]
            data += [column.real, column.imag]
        else:
            header.append(name)
            data.append(column)
    lines = [" ".join(f"{name:<15}" for name in header)]
    for row in np.column_stack(data):
        lines.append(" ".join(f"{value: .10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")

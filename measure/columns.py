import numpy as np


def load_columns(path, names):
    """Named columns of an ngspice wrdata file with a header line, as float arrays."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: no data")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise ValueError(f"{path}: line {number} has {len(row)} fields, not {len(header)}")
    data = np.array(lines[1:], dtype=float)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not finite")
    return {name: data[:, header.index(name)] for name in names}

# =============================================================================
# spicedata.py          reader for ngspice wrdata tables
# =============================================================================

import math
from pathlib import Path

import numpy as np


class DataError(ValueError):
    pass


def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Every named column must be present and every cell must be a finite number.
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DataError(f"{path}: no data rows")
    header = [name.lower() for name in lines[0]]
    index = {}
    for name in columns:
        key = name.lower()
        if key not in header:
            raise DataError(f"{path}: column {name} is missing (has {' '.join(header)})")
        index[name] = header.index(key)

    rows = []
    for number, cells in enumerate(lines[1:], start=2):
        if len(cells) != len(header):
            raise DataError(f"{path}:{number}: {len(cells)} cells, header has {len(header)}")
        try:
            row = [float(cell) for cell in cells]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number in {' '.join(cells)}") from None
        if not all(math.isfinite(value) for value in row):
            raise DataError(f"{path}:{number}: NaN or infinity")
        rows.append(row)

    table = np.array(rows)
    return {name: table[:, column] for name, column in index.items()}

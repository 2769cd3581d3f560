"""Reader for ngspice wrdata files."""
import numpy as np


class DataError(Exception):
    pass


def read_columns(path, columns, least_rows):
    """All rows of a wrdata file as an array, refusing short rows, text and non-finite values."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != columns:
                raise DataError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
            try:
                rows.append([float(x) for x in fields])
            except ValueError:
                raise DataError(f"{path}:{number}: not a number: {line.strip()}")
    if len(rows) < least_rows:
        raise DataError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: non-finite values")
    return data

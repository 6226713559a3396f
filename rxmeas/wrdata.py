"""Reader for ngspice wrdata files."""

import pathlib

import numpy as np


class WrdataError(ValueError):
    pass


def read_wrdata(path, signals, minimum_rows=2):
    """Read a wrdata file written for the given signals, in order.

    Returns the scale column (time or frequency) and a dict of signal arrays.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise WrdataError(f"{path}: no such file")
    columns = 2 * len(signals)
    if not signals:
        raise WrdataError("no signals requested")

    # parse rows strictly
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise WrdataError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WrdataError(f"{path}:{number}: {error}") from None
        rows.append(values)
    if len(rows) < minimum_rows:
        raise WrdataError(f"{path}: {len(rows)} rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WrdataError(f"{path}: value that is not finite")

    # every signal carries its own copy of the scale
    scale = table[:, 0]
    for k in range(1, len(signals)):
        if not np.array_equal(table[:, 2 * k], scale):
            raise WrdataError(f"{path}: scale of {signals[k]} differs from the first")
    return scale, {name: table[:, 2 * k + 1] for k, name in enumerate(signals)}

from pathlib import Path

import numpy as np

from .base import MeasureError


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def read_wrdata(path, names=None, single_scale=False):
    """Read an ngspice wrdata file into {"time": array, name: array, ...}.

    Columns are pairs of time and value unless single_scale is set (ngspice
    `set wr_singlescale`). Names come from the `set wr_vecnames` header row
    when there is one, and are replaced by `names` when that is given.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # optional header row
    first = lines[0].split()
    numeric = [_is_number(field) for field in first]
    header = None
    if not any(numeric):
        header = first
        lines = lines[1:]
    elif not all(numeric):
        raise MeasureError(f"{path}: line 1 mixes names and numbers: {lines[0].strip()}")
    if not lines:
        raise MeasureError(f"{path}: header but no data")

    # column layout
    width = len(lines[0].split())
    if single_scale:
        count = width - 1
    else:
        if width % 2:
            raise MeasureError(f"{path}: {width} columns, expected time and value pairs")
        count = width // 2
    if count < 1:
        raise MeasureError(f"{path}: no value columns")
    if header is not None:
        expected = 1 + count if single_scale else 2 * count
        if len(header) != expected:
            raise MeasureError(f"{path}: header has {len(header)} names for {width} columns")
        found = header[1:] if single_scale else header[1::2]
    else:
        found = None
    if names is None:
        if found is None:
            raise MeasureError(f"{path}: no header row and no names given")
        names = found
    names = list(names)
    if len(names) != count:
        raise MeasureError(f"{path}: {count} vectors in the file, {len(names)} names given")
    if "time" in names or len(set(names)) != len(names):
        raise MeasureError(f"{path}: names must be unique and must not be 'time'")

    # numbers
    try:
        table = np.loadtxt(lines, dtype=float, comments=None, ndmin=2)
    except ValueError as exc:
        raise MeasureError(f"{path}: garbled data ({exc})") from None
    if table.shape[0] < 2:
        raise MeasureError(f"{path}: {table.shape[0]} time point, at least 2 needed")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: contains NaN or infinity")

    if single_scale:
        time = table[:, 0]
        values = [table[:, 1 + index] for index in range(count)]
    else:
        time = table[:, 0]
        for index in range(1, count):
            if not np.array_equal(table[:, 2 * index], time):
                raise MeasureError(f"{path}: time column of '{names[index]}' differs from the first")
        values = [table[:, 2 * index + 1] for index in range(count)]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is not ascending")

    result = {"time": time}
    result.update(zip(names, values))
    return result

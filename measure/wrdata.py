import math
from pathlib import Path

import numpy as np

from . import MeasureError


def read_wrdata(path, names, scale="time"):
    """Read the named vectors from a file written by wrdata with wr_singlescale and wr_vecnames.

    Returns a dict with the scale and every requested vector. ngspice writes a complex
    vector as two adjacent columns under the same name (real, then imaginary), which are
    returned as one complex array.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    # HEADER
    header = [name.lower() for name in lines[0].split()]
    if header[0] != scale:
        raise MeasureError(f"{path}: first column is '{header[0]}', expected '{scale}'")
    columns = {}
    index = 1
    while index < len(header):
        name = header[index]
        if name in columns:
            raise MeasureError(f"{path}: vector '{name}' appears twice in the header")
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = (index, index + 1)
            index += 2
        else:
            columns[name] = (index,)
            index += 1
    if scale in columns:
        raise MeasureError(f"{path}: scale '{scale}' appears twice in the header")

    # ROWS
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} has a non-numeric field") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: line {number} has a NaN or infinite value")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    data = np.array(rows)

    scale_values = data[:, 0]
    if np.any(np.diff(scale_values) <= 0):
        at = int(np.argmax(np.diff(scale_values) <= 0)) + 3
        raise MeasureError(f"{path}: {scale} is not strictly increasing at line {at}")

    # VECTORS
    result = {scale: scale_values}
    for name in names:
        key = name.lower()
        if key not in columns:
            available = ", ".join(columns) or "none"
            raise MeasureError(f"{path}: no column '{name}' (columns: {available})")
        where = columns[key]
        if len(where) == 2:
            result[name] = data[:, where[0]] + 1j * data[:, where[1]]
        else:
            result[name] = data[:, where[0]]
    return result


def read_real(path, names, scale="time"):
    """Read vectors that must be real, such as transient waveforms or noise densities."""
    table = read_wrdata(path, names, scale)
    for name in names:
        if np.iscomplexobj(table[name]):
            raise MeasureError(f"{path}: column '{name}' is complex, expected a real vector")
    return table


def read_complex(path, names, scale="frequency"):
    """Read vectors that must be complex, such as AC node voltages."""
    table = read_wrdata(path, names, scale)
    for name in names:
        if not np.iscomplexobj(table[name]):
            raise MeasureError(f"{path}: column '{name}' is real, expected real and imaginary columns")
    return table

"""Reading ngspice wrdata files, and the checks shared by the measurements."""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """An input that can't be measured."""


def read_wrdata(path, complex_names=None):
    """Read a table that ngspice wrote with wr_singlescale and wr_vecnames set.

    The header holds the vector names and the first one is the scale (time,
    frequency). ngspice 45 writes a complex vector as a real and an imaginary
    column and repeats its name over both, so two neighbouring columns with the
    same name are read as one complex vector. A writer that gives a complex
    vector a single name is handled by the column count: if there are two
    columns for every name after the scale, all of them are complex, and
    otherwise `complex_names` must list the complex ones. Lines starting with
    `#` before the header are skipped.

    Returns a dict from vector name to array, scale included, in file order.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: can't read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file (a binary raw file?)") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    while lines and lines[0][1][0].startswith("#"):
        lines.pop(0)
    if not lines:
        raise MeasureError(f"{path}: empty")

    header = lines[0][1]
    if _is_number(header[0]):
        raise MeasureError(f"{path}: no header of vector names (wr_vecnames not set?)")
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: header but no data")

    width = len(rows[0][1])
    columns = _column_layout(path, header, width, complex_names)

    # numbers
    data = np.empty((len(rows), width))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            data[index] = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: field that is not a number") from None
    bad = ~np.isfinite(data)
    if bad.any():
        row = int(np.argwhere(bad)[0][0])
        raise MeasureError(f"{path}:{rows[row][0]}: non-finite value")

    scale = data[:, 0]
    if len(scale) > 1 and not np.all(np.diff(scale) > 0):
        row = int(np.argmax(np.diff(scale) <= 0)) + 1
        raise MeasureError(f"{path}:{rows[row][0]}: {header[0]} does not increase")

    # vectors
    vectors = {}
    for name, first, is_complex in columns:
        if is_complex:
            vectors[name] = data[:, first] + 1j * data[:, first + 1]
        else:
            vectors[name] = data[:, first].copy()
    return vectors


def _column_layout(path, header, width, complex_names):
    """List (name, first column, complex) for every vector in the header."""
    complex_names = set(complex_names or ())

    # names repeated over the real and imaginary columns
    groups = []
    for name in header:
        if groups and groups[-1][0] == name and groups[-1][1] == 1:
            groups[-1][1] = 2
        else:
            groups.append([name, 1])
    names = [name for name, _ in groups]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: vector names repeat (wr_singlescale not set?)")
    if groups[0][1] != 1:
        raise MeasureError(f"{path}: the scale {names[0]} is complex")
    unknown = complex_names - set(names[1:])
    if unknown:
        raise MeasureError(f"{path}: no vector {sorted(unknown)[0]} in the header")

    if len(header) == width:
        split = [name for name, count in groups if count == 2]
        if complex_names - set(split):
            raise MeasureError(f"{path}: {sorted(complex_names - set(split))[0]} is not complex")
    elif any(count == 2 for _, count in groups):
        raise MeasureError(f"{path}: {width} columns for {len(header)} names")
    elif complex_names:
        split = complex_names
    elif width == 1 + 2 * (len(names) - 1):
        split = names[1:]
    else:
        raise MeasureError(f"{path}: {width} columns for {len(names)} names")

    layout = []
    column = 0
    for name in names:
        is_complex = name in split
        layout.append((name, column, is_complex))
        column += 2 if is_complex else 1
    if column != width:
        raise MeasureError(f"{path}: {width} columns, the header and complex names give {column}")
    return layout


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def trace(t, y, name="y"):
    """Check a sampled waveform and return it as float arrays."""
    t = real_array(t, "t")
    y = real_array(y, name)
    if t.ndim != 1 or y.shape != t.shape:
        raise MeasureError(f"t and {name} must be 1-D and of equal length")
    if len(t) < 2:
        raise MeasureError("fewer than two samples")
    if not np.all(np.diff(t) > 0):
        raise MeasureError("t does not increase")
    return t, y


def real_array(values, name):
    """A finite float array, or MeasureError."""
    try:
        array = np.asarray(values)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    if np.iscomplexobj(array):
        raise MeasureError(f"{name} is complex")
    try:
        array = array.astype(float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} has a non-finite value")
    return array


def real_number(value, name):
    """A finite float, or MeasureError."""
    array = real_array(value, name)
    if array.ndim != 0:
        raise MeasureError(f"{name} must be a single number")
    return float(array)

# ---------------------------------------------------------------------------
# rawfile.py   reader for ngspice ASCII raw files
# ---------------------------------------------------------------------------

import numpy as np


class RawFileError(ValueError):
    pass


def read_raw(path, allow_nan=False):
    """Return {vector name: numpy array} of the last plot in an ASCII raw file.

    Complex plots give complex arrays. Every malformed or short file raises
    RawFileError, so a broken run can never read as data. NaN passes only
    with allow_nan, for .noise output, where the caller must judge it.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RawFileError(f"cannot read {path}: {error}") from error

    plots = []
    index = 0
    while index < len(lines):
        if lines[index].startswith("Title:"):
            plot, index = _read_plot(lines, index, path, allow_nan)
            plots.append(plot)
        else:
            index += 1
    if not plots:
        raise RawFileError(f"{path}: no plot found")
    return plots[-1]


def _read_plot(lines, index, path, allow_nan):
    header = {}
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: header lacks variable or point count") from error
    is_complex = "complex" in header.get("Flags", "")

    names = []
    index += 1
    for _ in range(count):
        if index >= len(lines):
            raise RawFileError(f"{path}: variable list cut short")
        fields = lines[index].split()
        if len(fields) < 3:
            raise RawFileError(f"{path}: bad variable line {lines[index]!r}")
        names.append(fields[1])
        index += 1

    if index >= len(lines) or not lines[index].startswith("Values:"):
        raise RawFileError(f"{path}: no Values section")
    index += 1

    values = []
    while index < len(lines) and not lines[index].startswith("Title:"):
        text = lines[index].strip()
        index += 1
        if not text:
            continue
        fields = text.split()
        # the first value of each point follows the point's number
        if len(values) % count == 0:
            if len(fields) != 2:
                raise RawFileError(f"{path}: bad point line {text!r}")
            fields = fields[1:]
        if len(fields) != 1:
            raise RawFileError(f"{path}: bad value line {text!r}")
        values.append(_parse_value(fields[0], is_complex, path))

    if len(values) != count * points:
        raise RawFileError(f"{path}: {len(values)} values where {count * points} were expected")
    table = np.array(values).reshape(points, count)
    if np.any(np.isinf(table)) or (not allow_nan and np.any(np.isnan(table))):
        raise RawFileError(f"{path}: a value is not finite")
    return {name: table[:, column] for column, name in enumerate(names)}, index


def _parse_value(text, is_complex, path):
    try:
        if is_complex:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError as error:
        raise RawFileError(f"{path}: cannot read value {text!r}") from error

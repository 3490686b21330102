"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import math

import numpy as np

from . import MeasureError


class FormatError(MeasureError):
    """A wrdata file that is missing, empty or garbled."""


def columns(header, path):
    """Group header names into (name, first column, is complex) in file order."""
    groups = []
    index = 1
    while index < len(header):
        name = header[index]
        doubled = index + 1 < len(header) and header[index + 1] == name
        groups.append((name, index, doubled))
        index += 2 if doubled else 1

    seen = set()
    for name, _, _ in groups:
        if name in seen or name == header[0]:
            raise FormatError(f"{path}: vector {name} appears more than once in the header")
        seen.add(name)
    return groups


def parse_number(field, path, line_number):
    try:
        value = float(field)
    except ValueError:
        raise FormatError(f"{path} line {line_number}: {field!r} is not a number") from None
    if not math.isfinite(value):
        raise FormatError(f"{path} line {line_number}: {field} is not finite")
    return value


def read(path, names=(), scale=None):
    """Return {name: array} for every vector of a wrdata file, the scale first.

    A name written twice in a row is one complex vector (real part, then imaginary
    part). Every name in names must be present, and the first column must be called
    scale when scale is given.
    """
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise FormatError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise FormatError(f"{path}: cannot be read ({error})") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise FormatError(f"{path}: empty file")

    header_number, header = numbered[0]
    for field in header:
        try:
            float(field)
        except ValueError:
            continue
        raise FormatError(f"{path}: no header line (the first line holds the number {field})")
    if scale is not None and header[0] != scale:
        raise FormatError(f"{path}: first column is {header[0]}, expected {scale}")
    groups = columns(header, path)

    rows = numbered[1:]
    if not rows:
        raise FormatError(f"{path}: header but no data")
    table = np.empty((len(rows), len(header)))
    for row, (number, fields) in enumerate(rows):
        if len(fields) != len(header):
            raise FormatError(
                f"{path} line {number}: {len(fields)} fields, the header has {len(header)}")
        table[row] = [parse_number(field, path, number) for field in fields]

    data = {header[0]: table[:, 0]}
    for name, index, doubled in groups:
        if doubled:
            data[name] = table[:, index] + 1j * table[:, index + 1]
        else:
            data[name] = table[:, index]

    missing = [name for name in names if name not in data]
    if missing:
        raise FormatError(f"{path}: no vector {', '.join(missing)} (found {', '.join(data)})")
    return data


def increasing(values, path, strict=True):
    """Raise unless a scale rises from row to row."""
    steps = np.diff(values)
    bad = steps <= 0 if strict else steps < 0
    if np.any(bad):
        row = int(np.argmax(bad)) + 2
        raise FormatError(f"{path}: scale does not rise at data row {row}")
    return values

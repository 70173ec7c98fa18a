"""Readers for ngspice output files."""

from pathlib import Path

import numpy as np

from .errors import MeasurementError


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")

    try:
        text = path.read_bytes().decode("utf-8")
    except UnicodeDecodeError as error:
        raise MeasurementError(f"{path}: not a text file ({error})") from None
    if not text.strip():
        raise MeasurementError(f"{path}: file is empty")

    # Reject a last line without its newline. ngspice ends every line it
    # writes, so a missing one means the file was cut inside a row.
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: truncated, the last line is not terminated")
    return text


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path, columns):
    """Return the named columns of a wrdata table (wr_singlescale, wr_vecnames)."""
    return parse_table(read_text(path), path, columns)


def parse_table(text, path, columns):
    """read_table on text already read from path."""
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]

    # Check the header
    header_line, names = lines[0]
    if any(is_number(name) for name in names):
        raise MeasurementError(f"{path}: line {header_line} is not a header of vector names (set wr_vecnames)")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasurementError(f"{path}: repeated column names {repeated} (set wr_singlescale)")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasurementError(f"{path}: missing columns {missing}, found {names}")

    # Check every row
    rows = lines[1:]
    if not rows:
        raise MeasurementError(f"{path}: no data rows")
    for number, fields in rows:
        if len(fields) != len(names):
            raise MeasurementError(f"{path}: line {number} has {len(fields)} fields, the header names {len(names)}")

    # Convert to numbers
    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            for name, field in zip(names, fields):
                if not is_number(field):
                    raise MeasurementError(f"{path}: line {number}: {name} '{field}' is not a number") from None
        raise

    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise MeasurementError(f"{path}: line {rows[row][0]}: {names[column]} is {data[row, column]}")

    scale = data[:, 0]
    steps = np.flatnonzero(np.diff(scale) <= 0)
    if steps.size:
        number = rows[steps[0] + 1][0]
        raise MeasurementError(f"{path}: line {number}: {names[0]} does not increase")

    return {name: data[:, names.index(name)] for name in columns}


def print_figures(figures):
    """Print each figure as 'name = value', once every one of them is finite."""
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

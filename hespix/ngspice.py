"""Reading what ngspice prints and writes."""

import math
import re
from pathlib import Path

import numpy as np

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
VALUE_WORD = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class MeasurementError(ValueError):
    """A simulation result that is missing, garbled or not a number."""


def read_values(text, names):
    """The last value printed as 'name = number' for each name, in any case; every name must be there and finite."""
    wanted = {name.lower(): name for name in names}
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match[1].lower() in wanted:
            found[wanted[match[1].lower()]] = match[2]

    values = {}
    for name in names:
        if name not in found:
            raise MeasurementError(f"{name} was not printed")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise MeasurementError(f"{name} = {found[name]} is not a number") from None
        if not math.isfinite(values[name]):
            raise MeasurementError(f"{name} = {found[name]} is not finite")
    return values


def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None


def read_log(path, names):
    return read_values(read_text(path), names)


def read_table(path):
    """Header and rows of a wrdata file written with wr_singlescale and wr_vecnames; values may be nan."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path} holds no data")
    header = lines[0].split()
    if any(VALUE_WORD.fullmatch(word) for word in header):
        raise MeasurementError(f"{path} has no header of vector names (wr_vecnames was not set)")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise MeasurementError(f"{path} has a line that is not numbers") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise MeasurementError(f"{path}: rows do not match the header {header}")
    return header, table


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames; a repeated name is a complex vector."""
    header, table = read_table(path)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")

    columns, index = {header[0]: table[:, 0]}, 1
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            columns[name] = table[:, index]
            index += 1
    return columns

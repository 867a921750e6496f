# =============================================================================
# waveform.py  Readers for ngspice wrdata and show files
# =============================================================================

import math
import os
import re
from collections import OrderedDict

import numpy as np


class MeasurementError(ValueError):
    pass


# =============================================================================
# Array checks
# =============================================================================

def finite_array(values, name, complex_ok=False):
    kind = complex if complex_ok else float
    try:
        array = np.asarray(values, dtype=kind)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, has shape {array.shape}")
    if array.size == 0:
        raise MeasurementError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        index = int(np.flatnonzero(~np.isfinite(array))[0])
        raise MeasurementError(f"{name} has a NaN or infinite value at index {index}")
    return array


def finite_number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{name} is not finite: {value!r}")
    return number


def same_length(first, second, first_name, second_name):
    if first.size != second.size:
        raise MeasurementError(
            f"{first_name} has {first.size} points but {second_name} has {second.size}")


def increasing(array, name, allow_equal=False):
    steps = np.diff(array)
    bad = steps < 0 if allow_equal else steps <= 0
    if np.any(bad):
        index = int(np.flatnonzero(bad)[0])
        rule = "non-decreasing" if allow_equal else "strictly increasing"
        raise MeasurementError(
            f"{name} is not {rule} at index {index + 1} "
            f"({array[index]!r} then {array[index + 1]!r})")


# =============================================================================
# wrdata tables
# =============================================================================

def read_lines(path):
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: file not found")
    with open(path, encoding="utf-8", errors="replace") as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: file is empty")
    return lines


def column_groups(header, path):
    groups = OrderedDict()
    for index, name in enumerate(header):
        key = name.casefold()
        if key in groups:
            first, count = groups[key]
            if first + count != index or count >= 2:
                raise MeasurementError(
                    f"{path}: header names {name!r} more than once "
                    "(written without wr_singlescale, or a vector written twice)")
            groups[key] = (first, count + 1)
        else:
            groups[key] = (index, 1)
    return groups


def read_table(path, names):
    """Read a file that ngspice wrote with wrdata, wr_singlescale and wr_vecnames.

    A complex vector fills two adjacent columns under the same name, real then
    imaginary, and is returned complex. This is accepted only when the scale
    is frequency. Names match without regard to case, as in ngspice.
    A time scale may repeat a point at a breakpoint but never go back.
    Every other scale must be strictly increasing.
    """
    path = os.fspath(path)
    lines = read_lines(path)

    # Header
    header = lines[0].split()
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise MeasurementError(f"{path}: first line is data, not a header (set wr_vecnames)")
    groups = column_groups(header, path)
    scale_name = header[0]
    if groups[scale_name.casefold()][1] != 1:
        raise MeasurementError(f"{path}: scale {scale_name!r} fills more than one column")
    is_frequency = scale_name.casefold() == "frequency"

    # Body
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} values for {len(header)} header columns")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: non-numeric value in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}:{number}: NaN or infinite value in {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise MeasurementError(f"{path}: header but no data rows")
    data = np.array(rows)

    # Scale
    scale = data[:, 0]
    if scale_name.casefold() == "time":
        increasing(scale, f"{path}: time", allow_equal=True)
    else:
        increasing(scale, f"{path}: {scale_name}")
    table = {scale_name: scale}

    # Requested vectors
    for name in names:
        key = name.casefold()
        if key not in groups:
            raise MeasurementError(
                f"{path}: no column {name!r} in header {' '.join(header)}")
        first, count = groups[key]
        if count == 1:
            table[name] = data[:, first].copy()
        elif is_frequency:
            table[name] = data[:, first] + 1j * data[:, first + 1]
        else:
            raise MeasurementError(
                f"{path}: {name!r} fills two columns but scale {scale_name!r} has no complex vectors")
    return table


# =============================================================================
# show files
# =============================================================================

def read_show(path, skip=None):
    """Read the output of ngspice show with altshow set.

    Each block opens with the device name and a colon at the start of a line.
    Indented lines below it hold a parameter and its value, with or without an
    equals sign. The model line is the one value that is not a number.
    Blocks of devices whose name matches the pattern skip are passed over.
    """
    path = os.fspath(path)
    lines = read_lines(path)
    devices = OrderedDict()
    device = None
    skipping = False

    for number, line in enumerate(lines, start=1):
        where = f"{path}:{number}"

        # Device line
        if not line[0].isspace():
            text = line.strip()
            if not text.endswith(":") or len(text.split()) != 1 or text == ":":
                raise MeasurementError(f"{where}: cannot parse {line!r}")
            if device is not None and not devices[device]:
                raise MeasurementError(f"{path}: device {device!r} has no value line")
            device = text[:-1]
            if skip and re.search(skip, device):
                device = None
                skipping = True
                continue
            skipping = False
            if device in devices:
                raise MeasurementError(f"{where}: device {device!r} listed twice")
            devices[device] = OrderedDict()
            continue

        # Parameter line
        if skipping:
            continue
        if device is None:
            raise MeasurementError(f"{where}: value line before any device line")
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=":
            param, value = fields[0], fields[2]
        elif len(fields) == 2 and "=" not in line:
            param, value = fields
        else:
            raise MeasurementError(f"{where}: cannot parse {line!r}")
        if param == "model":
            continue
        try:
            number_value = float(value)
        except ValueError:
            raise MeasurementError(f"{where}: {param} of {device} is not a number: {value!r}") from None
        if not math.isfinite(number_value):
            raise MeasurementError(f"{where}: {param} of {device} is not finite: {value!r}")
        if param in devices[device]:
            raise MeasurementError(f"{where}: {param} of {device} given twice")
        devices[device][param] = number_value

    if not devices:
        raise MeasurementError(f"{path}: no device block")
    if device is not None and not devices[device]:
        raise MeasurementError(f"{path}: device {device!r} has no value line")
    return devices

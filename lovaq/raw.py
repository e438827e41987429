# ============================================================================
# raw.py : reader of ngspice raw files, binary and ASCII
# ============================================================================

from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def read(path, plot=-1):
    """The vectors of one plot (the last by default) as {lower-case name: array}."""
    plots = read_plots(path)
    try:
        return plots[plot]
    except IndexError:
        raise RawError(f"{path}: has {len(plots)} plots, not plot {plot}") from None


def read_plots(path):
    data = Path(path).read_bytes()
    plots, position = [], 0
    while data[position:].strip():
        while data[position:position + 1].isspace():
            position += 1
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: empty raw file")
    return plots


def _read_plot(data, position, path):
    header, names, complex_values, points, variables = {}, [], False, None, None

    # Header
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends early")
        line = data[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags":
            complex_values = "complex" in value.lower()
        elif key == "no. variables":
            variables = _count(value, line, path)
        elif key == "no. points":
            points = _count(value, line, path)
        elif key == "variables":
            if variables is None:
                raise RawError(f"{path}: variables listed before their count")
            for _ in range(variables):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list ends early")
                words = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(words) < 3:
                    raise RawError(f"{path}: garbled variable line {words}")
                names.append(words[1].lower())
        elif key in ("binary", "values"):
            break
        header[key] = value.strip()
    if variables is None or points is None or len(names) != variables:
        raise RawError(f"{path}: header lacks the variable or point count")

    # Values
    width = 2 if complex_values else 1
    if key == "binary":
        size = points * variables * width * 8
        if position + size > len(data):
            raise RawError(f"{path}: {points} points announced, data cut short")
        table = np.frombuffer(data, dtype="<f8", count=points * variables * width, offset=position)
        position += size
        table = table.reshape(points, variables, width)
    else:
        table, position = _read_ascii(data, position, points, variables, width, path)
    values = table[..., 0] + 1j * table[..., 1] if complex_values else table[..., 0]
    return {name: values[:, index].copy() for index, name in enumerate(names)}, position


def _count(value, line, path):
    try:
        return int(value)
    except ValueError:
        raise RawError(f"{path}: garbled header line {line!r}") from None


def _read_ascii(data, position, points, variables, width, path):
    table = np.empty((points, variables, width))
    lines = data[position:].split(b"\n")
    used, row = 0, 0
    words = []
    while row < points * variables:
        if used >= len(lines):
            raise RawError(f"{path}: {points} points announced, data cut short")
        line = lines[used].decode("ascii", "replace")
        used += 1
        if not line.strip():
            if row % variables == 0:
                continue
            raise RawError(f"{path}: blank line inside a point")
        words = line.split()
        if row % variables == 0:
            words = words[1:]
        try:
            parts = [float(part) for part in words[0].split(",")]
        except (IndexError, ValueError):
            raise RawError(f"{path}: garbled value line {line!r}") from None
        if len(parts) != width:
            raise RawError(f"{path}: value {line!r} is not {'complex' if width == 2 else 'real'}")
        table[row // variables, row % variables] = parts
        row += 1
    consumed = sum(len(line) + 1 for line in lines[:used])
    return table, min(position + consumed, len(data))

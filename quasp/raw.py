from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def _header(lines):
    fields = {}
    variables = []
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if line.startswith("Variables:"):
            if "No. Variables" not in fields:
                raise RawError("variable list before its count")
            count = int(fields["No. Variables"])
            for _ in range(count):
                if index >= len(lines):
                    raise RawError("variable list cut short")
                parts = lines[index].split()
                index += 1
                if len(parts) < 3:
                    raise RawError(f"garbled variable line: {lines[index - 1]!r}")
                variables.append(parts[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            return fields, variables, line.rstrip(":")
        key, sep, value = line.partition(":")
        if not sep:
            raise RawError(f"garbled header line: {line!r}")
        fields[key.strip()] = value.strip()
    raise RawError("no data section")


def read_raw(path):
    """Return a list of plots; each is a dict of lower-case vector name to numpy array."""
    data = Path(path).read_bytes()
    if not data.startswith(b"Title:"):
        raise RawError(f"{path} is not an ngspice raw file")
    plots = []
    offset = 0
    while offset < len(data):
        end = data.find(b"Binary:\n", offset)
        end_ascii = data.find(b"Values:\n", offset)
        if end < 0 and end_ascii < 0:
            raise RawError("no data section")
        binary = end >= 0 and (end_ascii < 0 or end < end_ascii)
        stop = end if binary else end_ascii
        marker_length = len(b"Binary:\n")
        text = data[offset:stop + marker_length].decode("ascii", errors="strict")
        fields, names, _ = _header(text.splitlines())
        points = int(fields.get("No. Points", "-1"))
        if points < 0 or not names:
            raise RawError("header lacks points or variables")
        complex_data = "complex" in fields.get("Flags", "")
        width = 2 if complex_data else 1
        body = stop + marker_length
        if binary:
            count = points * len(names) * width
            size = count * 8
            if body + size > len(data):
                raise RawError("binary data cut short")
            values = np.frombuffer(data, dtype="<f8", count=count, offset=body)
            offset = body + size
        else:
            values, offset = _ascii_values(data, body, points, len(names), complex_data)
        values = values.reshape(points, len(names) * width)
        plot = {}
        for column, name in enumerate(names):
            if complex_data:
                plot[name] = values[:, 2 * column] + 1j * values[:, 2 * column + 1]
            else:
                plot[name] = values[:, column].copy()
        if "time" in plot and points > 1 and np.any(np.diff(plot["time"]) < 0):
            raise RawError("time is not monotonic")
        if not np.all(np.isfinite(values)):
            raise RawError("raw data holds a non-finite value")
        plots.append(plot)
        while offset < len(data) and data[offset:offset + 1] in (b"\n", b" "):
            offset += 1
    if not plots:
        raise RawError("no plot in raw file")
    return plots


def _ascii_values(data, body, points, variables, complex_data):
    text = data[body:].decode("ascii")
    # ngspice ends every value with a newline; without one the last number may be cut short.
    if not text.endswith("\n"):
        raise RawError("ASCII data cut short")
    tokens = text.split()
    values = []
    position = 0
    for point in range(points):
        if position >= len(tokens) or int(tokens[position]) != point:
            raise RawError(f"ASCII point {point} missing")
        position += 1
        for _ in range(variables):
            if position >= len(tokens):
                raise RawError("ASCII data cut short")
            token = tokens[position]
            position += 1
            if complex_data:
                real, imag = token.split(",")
                values.extend([float(real), float(imag)])
            else:
                values.append(float(token))
    if position != len(tokens):
        raise RawError("ASCII raw files with more than one plot are not read")
    return np.array(values), len(data)


def read_tran(path):
    """The single transient plot of a raw file; fails when there is not exactly one."""
    plots = read_raw(path)
    trans = [plot for plot in plots if "time" in plot]
    if len(trans) != 1:
        raise RawError(f"{path}: expected one transient plot, found {len(trans)}")
    return trans[0]


def vector(plot, name):
    """One vector by name, case-insensitive; a missing vector is an error."""
    key = name.lower()
    if key not in plot:
        raise RawError(f"vector {name} not in raw file (have {', '.join(sorted(plot))})")
    return plot[key]

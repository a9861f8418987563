# ------------------------------------------------------------------------------
# waves.py  readers for ngspice wrdata tables and raw files
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Names and checks
# ------------------------------------------------------------------------------

def normalise_name(name):
    name = name.strip().lower()
    match = re.fullmatch(r"v\(([^,()]+)\)", name)
    if match:
        return match.group(1)
    match = re.fullmatch(r"(.+)#branch", name)
    if match:
        return f"i({match.group(1)})"
    return name


def _check_finite(path, columns):
    for name, values in columns.items():
        if not np.all(np.isfinite(values)):
            raise WaveError(f"{path}: column {name} holds a non-finite value")


def _check_scale(path, columns, scale):
    values = columns[scale]
    if len(values) < 2:
        raise WaveError(f"{path}: fewer than two points")
    if np.any(np.diff(values) < 0):
        raise WaveError(f"{path}: {scale} is not monotonic")


# ------------------------------------------------------------------------------
# wrdata tables
# ------------------------------------------------------------------------------

def read_table(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError as error:
        raise WaveError(f"{path}: not a text table ({error.reason})") from None

    lines = [line for line in lines if line.strip()]
    if not lines:
        raise WaveError(f"{path}: empty file")

    names = [name.lower() for name in lines[0].split()]
    if len(set(names)) != len(names):
        raise WaveError(f"{path}: repeated column name in header")
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise WaveError(f"{path}: first line is not a header of vector names")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}: line {number} has {len(fields)} fields, "
                            f"header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveError(f"{path}: line {number} holds a value that is not a number") from None
    if not rows:
        raise WaveError(f"{path}: header without data")

    data = np.array(rows, dtype=float)
    columns = {name: data[:, index] for index, name in enumerate(names)}
    _check_finite(path, columns)
    if names[0] == "time":
        _check_scale(path, columns, "time")
    return columns


# ------------------------------------------------------------------------------
# Raw files, binary or ASCII
# ------------------------------------------------------------------------------

def _read_header(blob, start, path):
    header = {}
    variables = []
    position = start
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise WaveError(f"{path}: raw header ends early")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1

        if line.strip() in ("Binary:", "Values:"):
            return header, variables, line.strip()[:-1].lower(), position
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "0"))
            if count < 1:
                raise WaveError(f"{path}: raw header gives no variable count")
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise WaveError(f"{path}: raw variable list ends early")
                fields = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise WaveError(f"{path}: garbled variable line")
                variables.append((fields[1], fields[2]))
            continue
        if ":" not in line:
            raise WaveError(f"{path}: garbled raw header line {line[:40]!r}")
        key, value = line.split(":", 1)
        header[key.strip().lower()] = value.strip()


def _read_plot(blob, start, path):
    header, variables, kind, position = _read_header(blob, start, path)
    flags = header.get("flags", "").lower()
    if "complex" in flags:
        raise WaveError(f"{path}: complex data, a real transient is expected")
    try:
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise WaveError(f"{path}: raw header gives no point count") from None
    count = len(variables)

    if kind == "binary":
        size = points * count * 8
        if len(blob) - position < size:
            raise WaveError(f"{path}: truncated, {len(blob) - position} of {size} data bytes")
        data = np.frombuffer(blob, dtype="<f8", count=points * count, offset=position)
        data = data.reshape(points, count)
        position += size
    else:
        data, position = _read_ascii_values(blob, position, points, count, path)

    return header, variables, data, position


def _read_ascii_values(blob, position, points, count, path):
    end = blob.find(b"\n\nTitle:", position)
    text = blob[position:] if end < 0 else blob[position:end]
    fields = text.decode("latin-1").split()
    if len(fields) < points * (count + 1):
        raise WaveError(f"{path}: truncated, {len(fields)} of {points * (count + 1)} values")
    try:
        table = np.array(fields[: points * (count + 1)], dtype=float)
    except ValueError:
        raise WaveError(f"{path}: garbled value in ASCII data") from None
    table = table.reshape(points, count + 1)
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise WaveError(f"{path}: ASCII point indices out of order")
    position = len(blob) if end < 0 else end + 2
    return table[:, 1:], position


def read_raw(path):
    path = Path(path)
    blob = path.read_bytes()
    if not blob.startswith(b"Title:"):
        raise WaveError(f"{path}: not an ngspice raw file")

    position = 0
    while position < len(blob):
        header, variables, data, position = _read_plot(blob, position, path)
        if header.get("plotname", "").lower().startswith("transient"):
            break
        while position < len(blob) and blob[position:position + 1] in b"\r\n":
            position += 1
    else:
        raise WaveError(f"{path}: no transient plot")

    if variables[0][0].lower() != "time":
        raise WaveError(f"{path}: first variable is {variables[0][0]}, not time")

    data = np.ascontiguousarray(data.T)
    columns = {}
    for index, (name, _) in enumerate(variables):
        key = normalise_name(name)
        if key in columns:
            raise WaveError(f"{path}: variable {key} appears twice")
        columns[key] = data[index]
    _check_finite(path, columns)
    _check_scale(path, columns, "time")
    return columns

"""Reader for ngspice raw files (binary or ascii, real transient data)."""
from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Return a dict of name -> numpy array for every vector in the first plot."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"raw file missing: {path}")
    data = path.read_bytes()
    names = []
    points = None
    flags = ""
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: no data section")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags":
            flags = value.strip().lower()
        elif key == "no. points":
            points = int(value)
        elif key == "variables":
            while True:
                end = data.find(b"\n", position)
                row = data[position:end].decode("latin-1")
                fields = row.split()
                if len(fields) < 3 or not row[:1].isspace():
                    break
                names.append(fields[1].lower())
                position = end + 1
        elif key in ("binary", "values"):
            break
    if not names or points is None:
        raise RawError(f"{path}: header has no variables or point count")
    if "complex" in flags:
        raise RawError(f"{path}: complex data is not read here")
    count = len(names)
    if key == "binary":
        needed = points * count * 8
        if len(data) - position < needed:
            raise RawError(f"{path}: {len(data) - position} bytes of data, {needed} needed")
        table = np.frombuffer(data, dtype="<f8", count=points * count, offset=position)
        table = table.reshape(points, count)
    else:
        tokens = data[position:].decode("latin-1").split()
        values = []
        index = 0
        for _ in range(points):
            if index >= len(tokens):
                raise RawError(f"{path}: ascii data cut short")
            index += 1
            row = tokens[index:index + count]
            if len(row) < count:
                raise RawError(f"{path}: ascii data cut short")
            values.append([float(item) for item in row])
            index += count
        table = np.array(values)
    return {name: table[:, column].copy() for column, name in enumerate(names)}

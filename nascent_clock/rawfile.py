"""Reader for ngspice's binary raw files (real transient data)."""

from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


def read(path, names=None):
    """Vectors of the first plot in a binary raw file, by lower-case name."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawFileError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", errors="replace").splitlines()

    fields, variables, inside = {}, [], False
    for line in header:
        if inside:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit():
                raise RawFileError(f"{path}: unreadable variable line {line!r}")
            variables.append(words[1].lower())
        elif line.startswith("Variables:"):
            inside = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()

    if "complex" in fields.get("flags", ""):
        raise RawFileError(f"{path}: complex data is not a transient")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header lacks its variable or point count") from None
    if count != len(variables) or count == 0:
        raise RawFileError(f"{path}: {len(variables)} variables listed, {count} announced")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise RawFileError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected")
    table = np.frombuffer(body, dtype="<f8", count=count * points).reshape(points, count)
    vectors = {name: table[:, index].copy() for index, name in enumerate(variables)}

    if names is None:
        return vectors
    missing = [name for name in names if name.lower() not in vectors]
    if missing:
        raise RawFileError(f"{path}: no vector {', '.join(missing)}; it has {', '.join(variables)}")
    return {name: vectors[name.lower()] for name in names}

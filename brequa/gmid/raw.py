# ==============================================================================
# raw.py
# Reader of ngspice binary raw files, real data
# ==============================================================================
import pathlib

import numpy as np


class RawError(Exception):
    pass


def read(path, points=None):
    """The vectors of a one-plot binary raw file of real values, by name. A file that is not
    exactly that (complex data, a short or long data block, a missing header line), or whose
    point count is not `points` when given, is an error."""
    path = pathlib.Path(path)
    try:
        blob = path.read_bytes()
    except OSError as e:
        raise RawError(f"{path}: cannot read ({e.strerror})") from None

    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no 'Binary:' section (not a binary raw file)")
    try:
        head = blob[:marker].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise RawError(f"{path}: header is not text") from None

    fields, names, in_variables = {}, [], False
    for line in head:
        if in_variables:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
                raise RawError(f"{path}: cannot parse variable line {line!r}")
            names.append(words[1])
            continue
        key, sep, value = line.partition(":")
        if not sep:
            raise RawError(f"{path}: cannot parse header line {line!r}")
        if key == "Variables":
            in_variables = True
        else:
            fields[key] = value.strip()

    for key in ("Flags", "No. Variables", "No. Points"):
        if key not in fields:
            raise RawError(f"{path}: no '{key}:' line")
    if fields["Flags"].split()[0] != "real":
        raise RawError(f"{path}: flags {fields['Flags']!r}, expected real data")
    try:
        count, length = int(fields["No. Variables"]), int(fields["No. Points"])
    except ValueError:
        raise RawError(f"{path}: garbled variable or point count") from None
    if count != len(names) or count == 0:
        raise RawError(f"{path}: {len(names)} variables listed, header says {count}")
    if points is not None and length != points:
        raise RawError(f"{path}: {length} points, expected {points}")

    body = blob[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * length:
        raise RawError(f"{path}: {len(body)} data bytes, expected {8 * count * length}")
    values = np.frombuffer(body, dtype="<f8").reshape(length, count)
    if len(set(names)) != len(names):
        raise RawError(f"{path}: a variable name is listed twice")
    return {name: values[:, k].copy() for k, name in enumerate(names)}

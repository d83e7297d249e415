"""Reader for ngspice binary raw files."""

import numpy as np


class RawError(Exception):
    pass


def _name(text):
    text = text.strip().lower()
    if text.endswith("#branch"):
        return "i(" + text[: -len("#branch")] + ")"
    if text.startswith("v(") and text.endswith(")"):
        return text[2:-1]
    return text


def read_raw(path):
    """Return the vectors of the first plot of a real binary raw file, keyed by node name."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error}") from error

    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no binary section")
    header = data[:marker].decode("latin-1").splitlines()

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables and line.startswith("\t"):
            parts = line.split()
            if len(parts) < 3:
                raise RawError(f"{path}: garbled variable line {line!r}")
            names.append(_name(parts[1]))
            continue
        in_variables = False
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            in_variables = True

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: header lacks its sizes") from error
    if "complex" in fields.get("Flags", ""):
        raise RawError(f"{path}: complex data is not read here")
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variables listed, {count} declared")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise RawError(f"{path}: data cut short ({len(body)} bytes for {points} points)")
    values = np.frombuffer(body[: 8 * count * points], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: data holds NaN or infinity")
    return {name: values[:, column].copy() for column, name in enumerate(names)}

"""Reader for ngspice raw files holding one real plot, binary or ascii."""

from pathlib import Path

import numpy as np

from . import MeasureError

MARKERS = ("Binary:", "Values:")


def read(path):
    """Return {vector name in lower case: values} of the file's plot."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"{path.name} can't be read ({error.strerror})") from None
    if not data:
        raise MeasureError(f"{path.name} is empty")

    fields, names, marker, body = _header(data, path.name)
    flags = fields["flags"].lower().split()
    if "complex" in flags:
        raise MeasureError(f"{path.name} holds complex data, not a transient")
    if "real" not in flags:
        raise MeasureError(f"{path.name} has flags '{fields['flags']}', not real")

    count, points = len(names), fields["points"]
    table = _binary(body, count, points, path.name) if marker == "Binary:" else _ascii(body, count, points, path.name)

    # sanity of the plot
    if not np.isfinite(table).all():
        raise MeasureError(f"{path.name} holds values that are not finite")
    if names[0] != "time":
        raise MeasureError(f"{path.name} starts with '{names[0]}', not time, so it is no transient")
    if points < 2 or (np.diff(table[:, 0]) < 0).any():
        raise MeasureError(f"{path.name} has no rising time axis")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def vector(plot, node, path):
    """The voltage of node, saved either as v(node) or as node."""
    for name in (f"v({node})", node):
        if name in plot:
            return plot[name]
    raise MeasureError(f"{Path(path).name} holds no vector v({node}) (only {', '.join(plot)})")


def _header(data, filename):
    lines, start = [], 0
    while True:
        end = data.find(b"\n", start)
        if end < 0:
            raise MeasureError(f"{filename} has a garbled header (no Binary: or Values: line)")
        line = data[start:end].decode("latin-1").rstrip("\r")
        start = end + 1
        if line.strip() in MARKERS:
            marker = line.strip()
            break
        lines.append(line)

    # keyed lines, then the variable list
    fields, listed = {}, None
    for number, line in enumerate(lines):
        key, colon, value = line.partition(":")
        if key.strip() == "Variables" and colon:
            listed = ([value] if value.strip() else []) + lines[number + 1:]
            break
        if colon:
            fields[key.strip().lower()] = value.strip()
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
        flags = fields["flags"]
    except (KeyError, ValueError):
        raise MeasureError(f"{filename} has a garbled header (variables, points or flags unreadable)") from None
    if listed is None or count < 2 or points < 0:
        raise MeasureError(f"{filename} has a garbled header (no variable list)")

    names = []
    for line in listed:
        words = line.split()
        if len(words) < 3 or words[0] != str(len(names)):
            raise MeasureError(f"{filename} has a garbled variable line '{line.strip()}'")
        names.append(words[1].lower())
    if len(names) != count or len(set(names)) != count:
        raise MeasureError(f"{filename} lists {len(names)} distinct variables, its header says {count}")
    return {"points": points, "flags": flags}, names, marker, data[start:]


def _binary(body, count, points, filename):
    size = count * points * 8
    if len(body) < size:
        raise MeasureError(f"{filename} is truncated: {len(body) // (8 * count)} of {points} points")
    if len(body) > size:
        raise MeasureError(f"{filename} has {len(body) - size} bytes after its plot (more than one plot?)")
    return np.frombuffer(body, dtype="<f8").reshape(points, count)


def _ascii(body, count, points, filename):
    words = body.split()
    size = points * (count + 1)
    if len(words) < size:
        raise MeasureError(f"{filename} is truncated: {len(words) // (count + 1)} of {points} points")
    if len(words) > size:
        raise MeasureError(f"{filename} has text after its plot (more than one plot?)")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise MeasureError(f"{filename} holds a value that is no real number") from None
    if (table[:, 0] != np.arange(points)).any():
        raise MeasureError(f"{filename} has its points out of order")
    return table[:, 1:]

"""Reader for ngspice raw files, binary and ascii."""

from pathlib import Path

import numpy as np


def _header(data, position, path):
    """Fields, lower-cased variable names, data kind and data offset of the plot header at `position`."""
    fields = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise ValueError(f"{path}: header ends before its data section")
        line = data[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        key, _, rest = line.partition(":")
        key = key.strip().lower()

        if key in ("binary", "values") and not rest.strip():
            return fields, names, key, position

        if key == "variables":
            count = _integer(fields, "no. variables", path)
            if rest.strip():
                raise ValueError(f"{path}: unexpected text after 'Variables:'")
            for index in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise ValueError(f"{path}: variable list is cut short")
                parts = data[position:end].decode("ascii", errors="replace").split()
                position = end + 1
                if len(parts) < 3 or parts[0] != str(index):
                    raise ValueError(f"{path}: bad variable line {index}: {' '.join(parts)!r}")
                names.append(parts[1].lower())
            continue

        if not line.strip():
            continue
        if ":" not in line:
            raise ValueError(f"{path}: not an ngspice raw header line: {line[:60]!r}")
        fields[key] = rest.strip()


def _integer(fields, key, path):
    try:
        return int(fields[key])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: header has no valid '{key}' line") from None


def _binary(data, position, variables, points, complex_data, path):
    width = 2 if complex_data else 1
    size = 8 * width * variables * points
    if position + size > len(data):
        raise ValueError(f"{path}: binary data is truncated ({len(data) - position} of {size} bytes)")
    table = np.frombuffer(data, dtype="<f8", count=width * variables * points, offset=position)
    if complex_data:
        table = table.reshape(points, variables, 2)
        table = table[..., 0] + 1j * table[..., 1]
    else:
        table = table.reshape(points, variables)
    return table.copy(), position + size


def _ascii(data, position, variables, points, complex_data, path):
    following = data.find(b"\nTitle:", position)
    end = len(data) if following < 0 else following + 1
    chunk = data[position:end]

    # A last line without its newline may hold a cut number that still parses, so refuse it
    if points and not chunk.endswith(b"\n"):
        raise ValueError(f"{path}: ascii data is truncated in its last line")

    width = 2 * variables if complex_data else variables
    tokens = (chunk.replace(b",", b" ") if complex_data else chunk).split()
    if len(tokens) != points * (width + 1):
        raise ValueError(f"{path}: ascii data holds {len(tokens)} fields where {points} points need "
                         f"{points * (width + 1)}, so it is truncated or garbled")
    if not points:
        return np.empty((0, variables), dtype=complex if complex_data else float), end

    fields = np.array(tokens).reshape(points, width + 1)
    if not np.array_equal(fields[:, 0], np.arange(points).astype(fields.dtype)):
        bad = int(np.flatnonzero(fields[:, 0] != np.arange(points).astype(fields.dtype))[0])
        raise ValueError(f"{path}: ascii point {bad} is numbered {fields[bad, 0].decode(errors='replace')!r}")
    try:
        table = fields[:, 1:].astype(float)
    except ValueError:
        raise ValueError(f"{path}: ascii data holds a value that is not a number") from None
    if complex_data:
        table = table[:, 0::2] + 1j * table[:, 1::2]
    return table, end


def read_raw(path, plot=None):
    """Read an ngspice raw file into a dict of lower-cased vector names to arrays.

    The last plot of the file is returned unless `plot` (0-based, negative counts from the end) is given.
    Complex plots (ac) give complex arrays. Anything missing, cut short or malformed raises ValueError.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise ValueError(f"{path}: cannot read raw file ({error.strerror})") from None
    if not data:
        raise ValueError(f"{path}: raw file is empty")

    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        fields, names, kind, position = _header(data, position, path)
        if "title" not in fields and "plotname" not in fields:
            raise ValueError(f"{path}: not an ngspice raw file (no Title or Plotname)")
        variables = _integer(fields, "no. variables", path)
        points = _integer(fields, "no. points", path)
        if len(names) != variables or variables < 1:
            raise ValueError(f"{path}: header lists {len(names)} variables but says {variables}")
        flags = fields.get("flags", "").lower().split()
        complex_data = "complex" in flags
        if not complex_data and "real" not in flags:
            raise ValueError(f"{path}: flags {fields.get('flags')!r} say neither real nor complex")

        reader = _binary if kind == "binary" else _ascii
        table, position = reader(data, position, variables, points, complex_data, path)
        if not np.all(np.isfinite(table)):
            raise ValueError(f"{path}: plot {fields.get('plotname', '')!r} holds non-finite values")
        plots.append({name: np.ascontiguousarray(table[:, index]) for index, name in enumerate(names)})

    if not plots:
        raise ValueError(f"{path}: no plot found")
    index = len(plots) - 1 if plot is None else plot
    if not -len(plots) <= index < len(plots):
        raise ValueError(f"{path}: plot {plot} asked for, the file holds {len(plots)}")
    return plots[index]

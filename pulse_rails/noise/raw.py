"""ngspice raw files of one real analysis, binary or ASCII."""

from pathlib import Path

import numpy

FIELDS = ("Title", "Plotname", "Flags", "No. Variables", "No. Points")


class RawError(Exception):
    pass


def read(path):
    """Vectors of the first plot, by lower-case name (time, v(node), i(source))."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path} is missing")
    data = path.read_bytes()

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: the header ends before Binary: or Values:")
        line = data[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        if line in ("Binary:", "Values:"):
            body = line
            break
        if line.startswith("\t") or line.startswith(" "):
            if "Variables" not in header:
                raise RawError(f"{path}: a variable line stands outside the variable list: {line.strip()!r}")
            words = line.split()
            if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
                raise RawError(f"{path}: garbled variable line {line.strip()!r}")
            names.append(words[1].lower())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"{path}: garbled header line {line!r}")
        header[key.strip()] = value.strip() or None

    missing = [key for key in FIELDS if key not in header]
    if missing:
        raise RawError(f"{path}: the header has no {', '.join(missing)}")
    if "real" not in (header["Flags"] or "").split():
        raise RawError(f"{path}: only real data is read, the flags are {header['Flags']!r}")
    try:
        variables = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (TypeError, ValueError):
        raise RawError(f"{path}: garbled counts {header['No. Variables']!r}, {header['No. Points']!r}") from None
    if len(names) != variables or variables < 2 or points < 2:
        raise RawError(f"{path}: {len(names)} variables listed, {variables} declared, {points} points")
    if names[0] != "time":
        raise RawError(f"{path}: the first variable is {names[0]}, not time")

    if body == "Binary:":
        size = variables * points * 8
        if len(data) - position < size:
            raise RawError(f"{path}: {len(data) - position} bytes of data, {size} expected")
        table = numpy.frombuffer(data, dtype="<f8", count=variables * points, offset=position)
        table = table.reshape(points, variables)
    else:
        table = ascii_values(path, data[position:].decode("ascii", errors="replace"), variables, points)

    if not numpy.all(numpy.isfinite(table)):
        raise RawError(f"{path}: the data hold a value that is not finite")
    times = table[:, 0]
    if numpy.any(numpy.diff(times) < 0):
        raise RawError(f"{path}: time runs backwards")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def ascii_values(path, text, variables, points):
    words = text.split()
    expected = points * (variables + 1)
    if len(words) < expected:
        raise RawError(f"{path}: {len(words)} words of data, {expected} expected")
    table = numpy.empty((points, variables))
    for point in range(points):
        row = words[point * (variables + 1):(point + 1) * (variables + 1)]
        if row[0] != str(point):
            raise RawError(f"{path}: point {point} is numbered {row[0]!r}")
        try:
            table[point] = [float(word) for word in row[1:]]
        except ValueError:
            raise RawError(f"{path}: garbled value in point {point}: {' '.join(row[1:])}") from None
    return table

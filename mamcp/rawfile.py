"""ngspice raw file reader."""

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Return {vector name in lower case: array} of the first plot in an ngspice raw file."""
    with open(path, "rb") as stream:
        data = stream.read()

    # split the header from the data
    header, points, names, flags, offset = {}, None, [], "", None
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: the header ends before the data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header.get("no. variables", "0"))
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: the variable list is cut short")
                words = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3:
                    raise RawError(f"{path}: garbled variable line {words}")
                names.append(words[1].lower())
            continue
        if key in ("binary", "values"):
            offset = (key, position)
            break
        header[key] = value.strip()
    flags = header.get("flags", "").lower()
    try:
        points = int(header["no. points"])
        count = int(header["no. variables"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: the header has no usable point or variable count") from error
    if count != len(names) or count == 0 or points == 0:
        raise RawError(f"{path}: {len(names)} variables listed against {count} declared, {points} points")
    if "complex" in flags:
        raise RawError(f"{path}: complex data is not read here")

    # read the values
    kind, start = offset
    if kind == "binary":
        wanted = points * count * 8
        body = data[start:start + wanted]
        if len(body) < wanted:
            raise RawError(f"{path}: truncated, {len(body)} of {wanted} data bytes")
        table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        words = data[start:].decode("latin-1").split()
        table = np.empty((points, count))
        index = 0
        try:
            for point in range(points):
                if int(words[index]) != point:
                    raise RawError(f"{path}: point {point} is out of order")
                index += 1
                for column in range(count):
                    table[point, column] = float(words[index].split(",")[0])
                    index += 1
        except (IndexError, ValueError) as error:
            raise RawError(f"{path}: truncated or garbled at point {point}") from error
    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: holds values that are not finite")
    return dict(zip(names, table.T.copy()))

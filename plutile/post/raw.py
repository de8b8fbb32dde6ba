"""ngspice raw file reader"""
import os

import numpy as np

HEADER_LINES_MAX = 200


class RawError(ValueError):
    """A raw file that cannot be read: missing, truncated, garbled or not what was asked for."""


def read_raw(path):
    """The one real plot of an ngspice raw file (binary or ASCII) as {vector name: float64 array}.

    Names are lower-cased as written in the Variables table, in file order; the
    first is the scale (time for a transient).  Raises RawError for a missing
    file, a header that does not parse, a complex plot, data shorter or longer
    than the header's point count, or a value that is not finite.
    """
    if not os.path.isfile(path):
        raise RawError(f"no raw file at {path}")
    with open(path, "rb") as f:
        blob = f.read()

    # read the header
    header, position, marker = {}, 0, None
    names = []
    for _ in range(HEADER_LINES_MAX):
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: the header ends before a Binary: or Values: line")
        try:
            line = blob[position:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawError(f"{path}: the header holds a line that is not text, at byte {position}") from None
        position = end + 1
        if line.strip() in ("Binary:", "Values:"):
            marker = line.strip()
            break
        if header.get("variables") is not None and line[:1] in ("\t", " ") and line.strip():
            names.append(_variable(line, len(names), path))
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"{path}: header line {line!r} is no 'Key: value'")
        header[key.strip().lower()] = value.strip()
    else:
        raise RawError(f"{path}: no Binary: or Values: line in the first {HEADER_LINES_MAX} lines")

    # check counts and flags
    n_vars = _count(header, "no. variables", path)
    n_points = _count(header, "no. points", path)
    flags = header.get("flags", "").lower().split()
    if "complex" in flags or "real" not in flags:
        raise RawError(f"{path}: flags {header.get('flags')!r}; only a real plot is read")
    if len(names) != n_vars:
        raise RawError(f"{path}: {len(names)} variables listed, the header says {n_vars}")
    if len(set(names)) != n_vars:
        raise RawError(f"{path}: a variable name is listed twice in {names}")

    # read the data block
    if marker == "Binary:":
        data = _binary(blob[position:], n_vars, n_points, path)
    else:
        data = _ascii(blob[position:], n_vars, n_points, path)
    if not np.all(np.isfinite(data)):
        raise RawError(f"{path}: the data hold a value that is not finite")
    return {name: data[:, i].copy() for i, name in enumerate(names)}


def _variable(line, index, path):
    fields = line.split()
    if len(fields) < 3 or fields[0] != str(index):
        raise RawError(f"{path}: variable line {line.strip()!r} is not '{index} NAME TYPE'")
    return fields[1].lower()


def _count(header, key, path):
    try:
        value = int(header[key])
    except KeyError:
        raise RawError(f"{path}: the header has no '{key}' line") from None
    except ValueError:
        raise RawError(f"{path}: '{key}: {header[key]}' is not a count") from None
    if value < 1:
        raise RawError(f"{path}: '{key}: {value}' holds nothing")
    return value


def _binary(block, n_vars, n_points, path):
    expected = 8 * n_vars * n_points
    if len(block) != expected:
        raise RawError(f"{path}: {len(block)} bytes of binary data, the header's "
                       f"{n_points} points of {n_vars} variables need {expected}")
    return np.frombuffer(block, dtype="<f8").reshape(n_points, n_vars)


def _ascii(block, n_vars, n_points, path):
    try:
        tokens = block.decode("ascii").split()
    except UnicodeDecodeError:
        raise RawError(f"{path}: the Values: block is not text") from None
    if len(tokens) != n_points * (n_vars + 1):
        raise RawError(f"{path}: {len(tokens)} values in the Values: block, the header's "
                       f"{n_points} points of {n_vars} variables need {n_points * (n_vars + 1)}")
    rows = np.array(tokens, dtype=object).reshape(n_points, n_vars + 1)
    if list(rows[:, 0]) != [str(i) for i in range(n_points)]:
        raise RawError(f"{path}: the Values: block's point indices do not run 0 to {n_points - 1}")
    try:
        return rows[:, 1:].astype(float)
    except ValueError:
        raise RawError(f"{path}: the Values: block holds a value that is not a number") from None


def vector(plot, *names):
    """The first of `names` (any case) that the plot holds; RawError naming all of them if none."""
    for name in names:
        if name.lower() in plot:
            return plot[name.lower()]
    raise RawError(f"the raw file has none of {', '.join(names)} (it holds {', '.join(plot)})")


def write_raw(path, columns, binary=True, title="plutile", plotname="Transient Analysis"):
    """Write {name: array} as a real ngspice raw file, the first column as the scale."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    kinds = {"time": "time"}
    lines = [f"Title: {title}", "Date: none", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    for i, name in enumerate(names):
        kind = kinds.get(name, "current" if name.startswith("i(") or "#branch" in name else "voltage")
        lines.append(f"\t{i}\t{name}\t{kind}")

    # write header and data
    with open(path, "wb") as f:
        if binary:
            f.write(("\n".join(lines) + "\nBinary:\n").encode("ascii"))
            f.write(data.astype("<f8").tobytes())
        else:
            f.write(("\n".join(lines) + "\nValues:\n").encode("ascii"))
            for index, row in enumerate(data):
                rest = "".join(f"\t{value:.15e}\n" for value in row[1:])
                f.write(f" {index}\t{row[0]:.15e}\n{rest}\n".encode("ascii"))
    return path


# ------------------------------------------------------------------------------
# raw.py    time and vectors of ngspice raw files
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from .numbers import GROUND, MeasureError


HEADER_FIELDS = {"title", "date", "command", "option", "plotname", "flags", "no. variables", "no. points"}


@dataclass
class Waveforms:
    path:    str
    time:    np.ndarray
    vectors: dict

    def vector(self, name):
        name = name.lower()
        if name not in self.vectors:
            raise MeasureError(f"{self.path}: no vector {name}")
        return self.vectors[name]

    def node(self, net):
        net = net.lower()
        if net in GROUND:
            return np.zeros_like(self.time)
        return self.vector(f"v({net})")

    def current(self, source):
        # older ngspice releases name a source current vin#branch in the raw file
        source = source.lower()
        for name in (f"i({source})", f"{source}#branch"):
            if name in self.vectors:
                return self.vectors[name]
        raise MeasureError(f"{self.path}: no vector i({source}) or {source}#branch")


def read_raw(path):
    """Time and vectors of a real, one-plot ngspice raw file, binary or ascii."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read raw file {path}: {error.strerror}") from None
    if not data:
        raise MeasureError(f"raw file {path} is empty")

    # header
    markers = [(data.find(word), word) for word in (b"\nBinary:\n", b"\nValues:\n")]
    markers = sorted((place, word) for place, word in markers if place >= 0)
    if not markers:
        raise MeasureError(f"{path}: no Binary: or Values: line, not an ngspice raw file")
    place, word = markers[0]
    try:
        header = data[:place].decode("ascii")
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: header is not text, not an ngspice raw file") from None
    fields, names = read_header(path, header)
    body = data[place + len(word):]

    # data
    count, points = len(names), integer(path, fields, "no. points")
    if count != integer(path, fields, "no. variables"):
        raise MeasureError(f"{path}: header counts {fields['no. variables']} variables but lists {count}")
    if points < 2:
        raise MeasureError(f"{path}: empty waveform, {points} points")
    if word == b"\nBinary:\n":
        table = binary_table(path, body, points, count)
    else:
        table = ascii_table(path, body, points, count)

    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds values that are not finite")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return Waveforms(path, time, {name: table[:, index] for index, name in enumerate(names)})


def read_header(path, header):
    lines = header.split("\n")
    fields, names, index = {}, [], 0
    while index < len(lines):
        line = lines[index].strip()
        index += 1
        if not line:
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise MeasureError(f"{path}: garbled header line '{line}'")
        if key == "variables":
            count = integer(path, fields, "no. variables")
            names = [variable(path, position, lines[index + position] if index + position < len(lines) else "")
                     for position in range(count)]
            index += count
            continue
        if key == "dimensions":
            raise MeasureError(f"{path}: a plot with dimensions is not read, only a plain transient")
        if key not in HEADER_FIELDS:
            raise MeasureError(f"{path}: unknown header field '{key}'")
        fields[key] = value.strip()

    flags = set(fields.get("flags", "").lower().split())
    if "real" not in flags or not flags <= {"real", "padded"}:
        raise MeasureError(f"{path}: flags '{fields.get('flags', '')}' are not read, only real")
    if not names:
        raise MeasureError(f"{path}: header lists no variables")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a variable name appears twice")
    if names[0] != "time":
        raise MeasureError(f"{path}: first variable is {names[0]}, not time, so not a transient run")
    return fields, names


def integer(path, fields, key):
    try:
        return int(fields[key])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header has no whole number for '{key}'") from None


def variable(path, position, line):
    words = line.split()
    if len(words) != 3:
        # dims=, grid= and the like change how the data are laid out
        raise MeasureError(f"{path}: variable line '{line.strip()}' is not index, name and type alone")
    if words[0] != str(position):
        raise MeasureError(f"{path}: variable line '{line.strip()}' is out of order")
    return words[1].lower()


def binary_table(path, body, points, count):
    size = points * count * 8
    if len(body) < size:
        raise MeasureError(f"{path}: truncated, {len(body)} of {size} bytes of data")
    if len(body) > size:
        raise MeasureError(f"{path}: data past the {points} points of the header, a second plot is not read")
    return np.frombuffer(body, dtype="<f8").reshape(points, count)


def ascii_table(path, body, points, count):
    words = body.split()
    size = points * (count + 1)
    if len(words) < size:
        raise MeasureError(f"{path}: truncated, {len(words)} of {size} values")
    if len(words) > size:
        raise MeasureError(f"{path}: data past the {points} points of the header, a second plot is not read")
    try:
        table = np.array([float(word) for word in words]).reshape(points, count + 1)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a real number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasureError(f"{path}: point numbers out of order")
    return table[:, 1:]

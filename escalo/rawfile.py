"""ngspice raw file reader."""

from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    """A raw file that is missing, malformed or incomplete."""


REQUIRED_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points")
REPEATED_KEYS = ("command", "option")
KNOWN_FLAGS = {"real", "complex", "forward", "log", "padded", "unpadded"}
VECTOR_OPTIONS = ("min=", "max=", "color=", "grid=", "plot=", "scale=")


class Plot:
    """One plot of a raw file: the scale is the first vector, lookup ignores case."""

    def __init__(self, title, plotname, names, types, data, is_complex):
        self.title = title
        self.plotname = plotname
        self.names = names
        self.types = types
        self.data = data
        self.is_complex = is_complex
        # An operating point repeats its first vector as the scale, so a name may come twice.
        self._index = {}
        for number, name in enumerate(names):
            self._index.setdefault(name.lower(), number)

    @property
    def scale(self):
        return self.data[0].real

    def __getitem__(self, name):
        number = self._index.get(name.lower())
        if number is None:
            raise KeyError(f"no vector {name!r} in plot '{self.plotname}' (has {', '.join(self.names)})")
        return self.data[number]

    def __contains__(self, name):
        return name.lower() in self._index

    def __len__(self):
        return self.data.shape[1]


class _Cursor:
    def __init__(self, blob, path):
        self.blob = blob
        self.path = path
        self.position = 0

    def fail(self, message):
        raise RawFileError(f"{self.path}: {message}")

    def at_end(self):
        return self.position >= len(self.blob)

    def line(self, what):
        if self.at_end():
            self.fail(f"file ends where {what} was expected")
        end = self.blob.find(b"\n", self.position)
        if end < 0:
            end = len(self.blob)
        text = self.blob[self.position:end].decode("latin-1").rstrip("\r")
        self.position = end + 1
        return text

    def skip_blank_lines(self):
        while not self.at_end():
            end = self.blob.find(b"\n", self.position)
            end = len(self.blob) if end < 0 else end
            if self.blob[self.position:end].strip():
                return
            self.position = end + 1


def read(path):
    """Return the last plot of an ngspice raw file (binary or ascii)."""
    return read_all(path)[-1]


def read_all(path):
    """Return every plot of an ngspice raw file, in file order."""
    try:
        blob = Path(path).read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: {error.strerror or error}") from error

    cursor = _Cursor(blob, path)
    plots = [_read_plot(cursor)]
    while True:
        cursor.skip_blank_lines()
        if cursor.at_end():
            return plots
        if not blob.startswith(b"Title:", cursor.position):
            cursor.fail(f"{len(blob) - cursor.position} bytes after plot {len(plots)} are not another plot")
        plots.append(_read_plot(cursor))


def _read_plot(cursor):
    header = _read_header(cursor)
    flags = header["flags"].split()
    if not flags or any(flag not in KNOWN_FLAGS for flag in flags):
        cursor.fail(f"unparsed flags '{header['flags']}'")
    if ("real" in flags) == ("complex" in flags):
        cursor.fail(f"flags '{header['flags']}' must hold exactly one of real and complex")
    is_complex = "complex" in flags

    variables = _count(cursor, header, "no. variables", 1)
    points = _count(cursor, header, "no. points", 0)
    names, types = _read_variables(cursor, variables)

    # read values
    marker = cursor.line("Values: or Binary:")
    if marker == "Binary:":
        data = _read_binary(cursor, variables, points, is_complex)
    elif marker == "Values:":
        data = _read_ascii(cursor, variables, points, is_complex)
    else:
        cursor.fail(f"expected Values: or Binary: after {variables} variables, found '{marker}'")

    # check values
    # The scale's imaginary part is left uninitialised in batch (-r) output, so it is dropped.
    if is_complex:
        data[0] = data[0].real
    if not np.all(np.isfinite(data)):
        row, column = np.argwhere(~np.isfinite(data))[0]
        cursor.fail(f"non-finite value in '{names[row]}' at point {column}")
    _check_scale(cursor, names[0], types[0], data[0].real)
    return Plot(header["title"], header["plotname"], names, types, data, is_complex)


def _check_scale(cursor, name, kind, scale):
    """Refuse a time or frequency scale that does not increase at every point.

    A DC sweep may run downwards and an operating point has one point, so other scales pass.
    """
    if kind not in ("time", "frequency"):
        return
    steps = np.diff(scale)
    if np.any(steps <= 0):
        point = int(np.nonzero(steps <= 0)[0][0]) + 1
        cursor.fail(f"{name} does not increase at point {point} ({scale[point - 1]:g} to {scale[point]:g})")
    if kind == "frequency" and scale[0] < 0:
        cursor.fail(f"{name} starts at {scale[0]:g}, below zero")


def _read_header(cursor):
    header = {}
    while True:
        text = cursor.line("a header line")
        key, colon, value = text.partition(":")
        key = key.strip().lower()
        if not colon:
            cursor.fail(f"unparsed header line '{text}'")
        if key == "variables":
            if value.strip():
                cursor.fail(f"unparsed header line '{text}'")
            break
        if key in REPEATED_KEYS:
            continue
        if key not in REQUIRED_KEYS and key != "dimensions":
            cursor.fail(f"unknown header line '{text}'")
        if key in header:
            cursor.fail(f"repeated header line '{text}'")
        header[key] = value.strip()

    missing = [key for key in REQUIRED_KEYS if key not in header]
    if missing:
        cursor.fail(f"missing header line(s): {', '.join(missing)}")
    return header


def _count(cursor, header, key, least):
    text = header[key]
    if not (text.isascii() and text.isdigit()) or int(text) < least:
        cursor.fail(f"unparsed count '{key}: {text}'")
    return int(text)


def _read_variables(cursor, variables):
    names, types = [], []
    for number in range(variables):
        text = cursor.line(f"variable {number}")
        fields = text.split()
        if len(fields) < 3 or fields[0] != str(number):
            cursor.fail(f"expected variable {number} of {variables}, found '{text}'")
        if any(not field.startswith(VECTOR_OPTIONS) for field in fields[3:]):
            cursor.fail(f"unsupported vector option in '{text}'")
        names.append(fields[1])
        types.append(fields[2])
    return names, types


def _read_binary(cursor, variables, points, is_complex):
    width = 2 if is_complex else 1
    size = 8 * width * variables * points
    if cursor.position + size > len(cursor.blob):
        cursor.fail(f"data truncated: {len(cursor.blob) - cursor.position} of {size} bytes")
    values = np.frombuffer(cursor.blob, dtype="<f8", count=width * variables * points, offset=cursor.position)
    cursor.position += size

    # Set the parts apart, because x + 1j * nan is nan in its real part as well.
    if is_complex:
        pairs = values
        values = np.empty(variables * points, dtype=complex)
        values.real = pairs[0::2]
        values.imag = pairs[1::2]
    return values.reshape(points, variables).T.copy()


def _read_ascii(cursor, variables, points, is_complex):
    data = np.zeros((variables, points), dtype=complex if is_complex else float)
    for point in range(points):
        for number in range(variables):
            cursor.skip_blank_lines()
            text = cursor.line(f"point {point} of {points}")
            fields = text.split()
            if number == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    cursor.fail(f"expected point {point} of {points}, found '{text}'")
                fields = fields[1:]
            if len(fields) != 1:
                cursor.fail(f"unparsed value line '{text}' at point {point}")
            data[number, point] = _value(cursor, fields[0], is_complex)
    return data


def _value(cursor, token, is_complex):
    parts = token.split(",")
    if len(parts) != (2 if is_complex else 1):
        cursor.fail(f"unparsed value '{token}'")
    try:
        numbers = [float(part) for part in parts]
    except ValueError:
        cursor.fail(f"unparsed value '{token}'")
    return complex(*numbers) if is_complex else numbers[0]

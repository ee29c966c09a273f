"""Reader for ngspice raw files, binary or ascii, with every plot of the file."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    name: str
    is_complex: bool
    names: list
    kinds: list
    data: np.ndarray

    @property
    def scale(self):
        return self.data[0]

    @property
    def points(self):
        return self.data.shape[1]

    def vector(self, name):
        index = self._index.get(name.lower())
        if index is None:
            raise RawError(f"no vector {name} in plot '{self.name}'")
        return self.data[index]

    def voltage(self, node):
        """Node voltage, whether ngspice wrote the name as v(node) or bare. Ground reads 0."""
        node = node.lower()
        if node in ("0", "gnd"):
            return np.zeros(self.points, dtype=self.data.dtype)
        for name in (f"v({node})", node):
            index = self._index.get(name)
            if index is not None and self.kinds[index] == "voltage":
                return self.data[index]
        raise RawError(f"node {node} is not in plot '{self.name}'")

    def __post_init__(self):
        self._index = {name.lower(): index for index, name in enumerate(self.names)}


def read(path):
    """Every plot of the file, in order. A missing, cut or garbled file raises RawError."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: {error.strerror}") from None
    if not blob:
        raise RawError(f"{path}: empty file")

    plots, offset = [], _skip_space(blob, 0)
    while offset < len(blob):
        try:
            plot, offset = _plot(blob, offset)
        except RawError as error:
            raise RawError(f"{path}: {error}") from None
        plots.append(plot)
        offset = _skip_space(blob, offset)
    return plots


def _plot(blob, offset):
    header, marker, offset = _header(blob, offset)
    fields = {}
    variables_at = None
    for number, line in enumerate(header):
        if line.strip().lower() == "variables:":
            variables_at = number
            break
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"header line not understood: {line!r}")
        fields[key.strip().lower()] = value.strip()
    if variables_at is None or "title" not in fields:
        raise RawError("header without title or variables")

    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawError("header lacks a valid variable or point count") from None
    flags = fields.get("flags", "").lower().split()
    is_complex = "complex" in flags
    if not is_complex and "real" not in flags:
        raise RawError(f"flags {fields.get('flags')!r} name neither real nor complex")

    names, kinds = [], []
    for line in header[variables_at + 1:]:
        words = line.split()
        if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
            raise RawError(f"variable line not understood: {line!r}")
        names.append(words[1])
        kinds.append(words[2].lower())
    if len(names) != count or count < 1:
        raise RawError(f"header says {count} variables and lists {len(names)}")
    if points < 1:
        raise RawError("plot holds no points")

    if marker == "binary":
        data, offset = _binary(blob, offset, count, points, is_complex)
    else:
        data, offset = _ascii(blob, offset, count, points, is_complex)
    return Plot(fields["title"], fields.get("plotname", ""), is_complex, names, kinds, data), offset


def _header(blob, offset):
    lines = []
    while True:
        end = blob.find(b"\n", offset)
        if end < 0:
            raise RawError("file ends inside a header")
        try:
            line = blob[offset:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawError("header holds bytes that are not text") from None
        offset = end + 1
        if line.strip().lower() in ("binary:", "values:"):
            return lines, line.strip().lower().rstrip(":"), offset
        if line.strip():
            lines.append(line)


def _binary(blob, offset, count, points, is_complex):
    width = 16 if is_complex else 8
    size = count * points * width
    if len(blob) - offset < size:
        raise RawError(f"data cut short: {len(blob) - offset} bytes of {size}")
    values = np.frombuffer(blob, dtype="<f8", count=size // 8, offset=offset)
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, count).T.copy(), offset + size


def _ascii(blob, offset, count, points, is_complex):
    data = np.empty((count, points), dtype=complex if is_complex else float)
    for point in range(points):
        for index in range(count):
            word, offset = _next_word(blob, offset)
            if index == 0:
                if word != str(point).encode():
                    raise RawError(f"point {point} not found where expected")
                word, offset = _next_word(blob, offset)
            try:
                if is_complex:
                    real, imaginary = word.split(b",")
                    data[index, point] = complex(float(real), float(imaginary))
                else:
                    data[index, point] = float(word)
            except ValueError:
                raise RawError(f"value {word[:40]!r} is not a number") from None
    return data, offset


def _skip_space(blob, offset):
    while offset < len(blob) and blob[offset] in b" \t\r\n":
        offset += 1
    return offset


def _next_word(blob, offset):
    offset = _skip_space(blob, offset)
    if offset >= len(blob):
        raise RawError("data cut short")
    end = offset
    while end < len(blob) and blob[end] not in b" \t\r\n":
        end += 1
    return blob[offset:end], end

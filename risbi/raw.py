"""Reader for ngspice raw files, binary or ASCII, with one or more plots."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawError(ValueError):
    """The file is not a complete ngspice raw file."""


@dataclass
class Plot:
    title: str
    name: str
    flags: tuple
    variables: list
    vectors: dict = field(repr=False)
    ambiguous: frozenset = frozenset()

    @property
    def complex(self):
        return "complex" in self.flags

    @property
    def points(self):
        return len(next(iter(self.vectors.values())))

    @property
    def scale(self):
        return self.vectors[self.variables[0][0].lower()]

    def names(self):
        return [name for name, _ in self.variables]

    def _key(self, name):
        key = name.strip().lower()
        if key in self.ambiguous:
            raise RawError(f"vector {name!r} appears twice in plot {self.name!r}, so it can't be told apart")
        if key in self.vectors:
            return key

        # ngspice spellings that mean the same vector
        if key.endswith("#branch") and f"i({key[:-7]})" in self.vectors:
            return f"i({key[:-7]})"
        if f"v({key})" in self.vectors:
            return f"v({key})"
        raise KeyError(f"no vector {name!r} in plot {self.name!r}; it has {', '.join(self.names())}")

    def __getitem__(self, name):
        return self.vectors[self._key(name)]

    def __contains__(self, name):
        try:
            self._key(name)
        except KeyError:
            return False
        return True


def read(path, plot=None):
    """The last plot of the file, or the one whose name matches plot (case-insensitive, exact or unique part)."""
    plots = read_all(path)
    if plot is None:
        return plots[-1]

    wanted = plot.strip().lower()
    exact = [each for each in plots if each.name.lower() == wanted]
    if exact:
        return exact[-1]
    partial = [each for each in plots if wanted in each.name.lower()]
    if len(partial) == 1:
        return partial[0]
    names = ", ".join(repr(each.name) for each in plots)
    if not partial:
        raise KeyError(f"{path}: no plot named {plot!r}; it has {names}")
    raise KeyError(f"{path}: {plot!r} matches more than one plot of {names}")


def read_all(path):
    """Every plot of the file, in the order ngspice wrote them."""
    data = Path(path).read_bytes()
    plots, offset = [], 0
    while offset < len(data):
        if not data[offset:].strip():
            break
        plot, offset = _read_plot(data, offset, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: the file is empty")
    return plots


def _line(data, offset, path):
    end = data.find(b"\n", offset)
    if end < 0:
        raise RawError(f"{path}: the header ends without a Binary: or Values: line")
    return data[offset:end].decode("latin-1").rstrip("\r"), end + 1


def _value_line(data, offset):
    end = data.find(b"\n", offset)
    end = len(data) if end < 0 else end
    return data[offset:end].decode("latin-1"), end + 1


def _count(header, key, path):
    text = header.get(key)
    if text is None:
        raise RawError(f"{path}: the header has no '{key}:' line")
    try:
        number = int(text.split()[0])
    except (ValueError, IndexError):
        raise RawError(f"{path}: '{key}: {text}' is not a count") from None
    if number < 1:
        raise RawError(f"{path}: '{key}: {text}' leaves the plot empty")
    return number


def _read_plot(data, offset, path):
    header = {}

    # header lines up to the variable list
    while True:
        line, offset = _line(data, offset, path)
        if not line.strip() and not header:
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or not key:
            raise RawError(f"{path}: unexpected header line {line[:80]!r}")
        if key == "variables":
            break
        if key in ("binary", "values"):
            raise RawError(f"{path}: the header has no variable list")
        header[key] = value.strip()

    if "plotname" not in header or "flags" not in header:
        raise RawError(f"{path}: the header lacks a Plotname: or Flags: line")
    count = _count(header, "no. variables", path)
    points = _count(header, "no. points", path)
    flags = tuple(header["flags"].lower().split())
    is_complex = "complex" in flags
    if not is_complex and "real" not in flags:
        raise RawError(f"{path}: flags '{header['flags']}' name neither real nor complex")

    # variable list
    variables = []
    for number in range(count):
        line, offset = _line(data, offset, path)
        words = line.split()
        if len(words) < 3 or words[0] != str(number):
            raise RawError(f"{path}: variable line {line[:80]!r} is not variable {number}")
        variables.append((words[1], words[2]))
    # ngspice's noise summary names some device contributions twice; those can't be read, the rest can
    names = [name.lower() for name, _ in variables]
    ambiguous = frozenset(name for name in names if names.count(name) > 1)
    if names[0] in ambiguous:
        raise RawError(f"{path}: the scale {names[0]!r} appears twice")

    # anything else ngspice writes before the data
    while True:
        line, offset = _line(data, offset, path)
        kind = line.strip().lower()
        if kind in ("binary:", "values:"):
            break
        if not kind.partition(":")[1]:
            raise RawError(f"{path}: unexpected line {line[:80]!r} before the data")

    if kind == "binary:":
        table, offset = _binary(data, offset, points, count, is_complex, path)
    else:
        table, offset = _ascii(data, offset, points, count, is_complex, path)

    vectors = {}
    for column, name in enumerate(names):
        if name in ambiguous:
            continue
        values = table[:, column]
        if is_complex and column == 0:
            # The scale is real, and ngspice leaves its imaginary part uninitialised.
            values = values.real.copy()
        vectors[name] = values
    plot = Plot(header.get("title", ""), header["plotname"], flags, variables, vectors, ambiguous)
    return plot, offset


def _binary(data, offset, points, count, is_complex, path):
    width = 2 if is_complex else 1
    size = points * count * width * 8
    chunk = data[offset:offset + size]
    if len(chunk) < size:
        raise RawError(f"{path}: {points} points need {size} bytes of data, the file has {len(chunk)}")
    rest = data[offset + size:]
    if rest.strip() and not _is_header(rest):
        raise RawError(f"{path}: data continues past the {points} points that the header gives")
    values = np.frombuffer(chunk, dtype="<f8").reshape(points, count * width)
    if is_complex:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    return values.copy(), offset + size


def _ascii(data, offset, points, count, is_complex, path):
    needed = points * (count + 1)
    tokens = []
    while len(tokens) < needed:
        if offset >= len(data):
            raise RawError(f"{path}: the values stop after {len(tokens)} of {needed} numbers")
        line, offset = _value_line(data, offset)
        tokens += line.split()
    if len(tokens) != needed:
        raise RawError(f"{path}: a value line holds more numbers than the header gives")
    if data[offset - 1:offset] != b"\n":
        raise RawError(f"{path}: the last value line is cut short")
    rest = data[offset:]
    if rest.strip() and not _is_header(rest):
        raise RawError(f"{path}: values continue past the {points} points that the header gives")

    rows = [tokens[index:index + count + 1] for index in range(0, needed, count + 1)]
    kind = complex if is_complex else float
    values = np.empty((points, count), dtype=kind)
    for number, row in enumerate(rows):
        if row[0] != str(number):
            raise RawError(f"{path}: point {number} is numbered {row[0]!r}")
        for column, word in enumerate(row[1:]):
            values[number, column] = _number(word, is_complex, path)
    return values, offset


def _number(word, is_complex, path):
    try:
        if not is_complex:
            return float(word)
        real, comma, imag = word.partition(",")
        if not comma:
            raise ValueError
        return complex(float(real), float(imag))
    except ValueError:
        raise RawError(f"{path}: {word[:40]!r} is not a {'complex ' if is_complex else ''}number") from None


def _is_header(rest):
    start = rest.lstrip()[:10].lower()
    return start.startswith(b"title:") or start.startswith(b"plotname:")

"""Reader for the raw files that ngspice writes, binary or ASCII."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

_HEADER_LINE = re.compile(r"([A-Za-z][A-Za-z. ]*):\s*(.*)")
_BLANK = re.compile(rb"\s*")


class RawFileError(ValueError):
    pass


class MissingVectorError(RawFileError, KeyError):
    def __str__(self):
        return self.args[0]


@dataclass
class Plot:
    name: str
    vectors: dict[str, np.ndarray]
    source: str = "<memory>"

    @property
    def scale(self) -> str:
        return next(iter(self.vectors))

    def __getitem__(self, name: str) -> np.ndarray:
        key = name.lower()
        if key not in self.vectors:
            present = ", ".join(self.vectors)
            raise MissingVectorError(
                f"{self.source}: plot '{self.name}' has no vector '{name}' (it has {present})"
            )
        return self.vectors[key]

    def __contains__(self, name: str) -> bool:
        return name.lower() in self.vectors


def read(path) -> list[Plot]:
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise RawFileError(f"{path}: no such file") from None
    except OSError as error:
        raise RawFileError(f"{path}: cannot be read ({error.strerror})") from None

    offset = _BLANK.match(data).end()
    if offset == len(data):
        raise RawFileError(f"{path}: file is empty")

    plots = []
    while offset < len(data):
        plot, offset = _read_plot(data, offset, path, len(plots) + 1)
        plots.append(plot)
        offset = _BLANK.match(data, offset).end()
    return plots


def read_plot(path, kind: str) -> Plot:
    return last_plot(read(path), kind)


def plots_of_kind(plots: list[Plot], kind: str) -> list[Plot]:
    return [plot for plot in plots if plot.name.lower().startswith(kind.lower())]


def last_plot(plots: list[Plot], kind: str) -> Plot:
    matches = plots_of_kind(plots, kind)
    if not matches:
        names = ", ".join(f"'{plot.name}'" for plot in plots)
        raise RawFileError(f"{plots[0].source}: no plot of kind '{kind}' (plots: {names})")
    return matches[-1]


def _read_plot(data: bytes, offset: int, path: Path, number: int):
    where = f"{path}: plot {number}"
    fields = {}
    names = []

    # header
    while True:
        line, offset = _next_line(data, offset, where, "header")
        if line.strip() in ("Binary:", "Values:"):
            break
        match = _HEADER_LINE.fullmatch(line.strip())
        if not match:
            raise RawFileError(f"{where}: header line {line.strip()[:60]!r} is not 'Key: value'")
        key, value = match.groups()
        if key == "Variables":
            count = _header_int(fields, "No. Variables", where)
            names, offset = _read_variables(data, offset, count, where)
        else:
            fields[key] = value.strip()

    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in fields:
            raise RawFileError(f"{where}: header has no '{key}:' line")
    name = fields["Plotname"]
    where = f"{where} ('{name}')"
    variables = _header_int(fields, "No. Variables", where)
    points = _header_int(fields, "No. Points", where)
    if variables == 0 or points == 0:
        raise RawFileError(f"{where}: holds {variables} vectors of {points} points")
    if not names:
        raise RawFileError(f"{where}: header has no 'Variables:' list")

    flags = fields["Flags"].lower().split()
    if "complex" in flags:
        complex_data = True
    elif "real" in flags:
        complex_data = False
    else:
        raise RawFileError(f"{where}: flags '{fields['Flags']}' are neither real nor complex")

    # data
    if line.strip() == "Binary:":
        table, offset = _read_binary(data, offset, points, variables, complex_data, where)
    else:
        table, offset = _read_values(data, offset, points, variables, complex_data, where)

    if len(names) > 1 and names[1] == names[0] and not np.array_equal(table[:, 0], table[:, 1]):
        raise RawFileError(f"{where}: vector '{names[0]}' is written twice with different values")
    vectors = {vector: table[:, column].copy() for column, vector in enumerate(names)}
    # frequency of an AC plot is written as complex with zero imaginary part
    if complex_data:
        vectors[names[0]] = vectors[names[0]].real.copy()
    return Plot(name=name, vectors=vectors, source=str(path)), offset


def _next_line(data: bytes, offset: int, where: str, part: str):
    end = data.find(b"\n", offset)
    if end < 0:
        raise RawFileError(f"{where}: {part} is cut short")
    try:
        line = data[offset:end].decode("utf-8")
    except UnicodeDecodeError:
        raise RawFileError(f"{where}: {part} holds bytes that are not text") from None
    return line, end + 1


def _header_int(fields: dict, key: str, where: str) -> int:
    if key not in fields:
        raise RawFileError(f"{where}: header has no '{key}:' line before the variable list")
    try:
        value = int(fields[key])
    except ValueError:
        raise RawFileError(f"{where}: '{key}: {fields[key]}' is not a count") from None
    if value < 0:
        raise RawFileError(f"{where}: '{key}: {fields[key]}' is negative")
    return value


def _read_variables(data: bytes, offset: int, count: int, where: str):
    names = []
    for index in range(count):
        line, offset = _next_line(data, offset, where, "variable list")
        words = line.split()
        if len(words) < 2 or words[0] != str(index):
            raise RawFileError(f"{where}: variable line {line.strip()[:60]!r} is not 'index name type'")
        names.append(words[1].lower())
    # ngspice writes the first vector of a plot without a scale (an operating point) twice
    rest = names[1:] if len(names) > 1 and names[1] == names[0] else names
    if len(set(rest)) != len(rest):
        raise RawFileError(f"{where}: variable list repeats a name")
    return names, offset


def _read_binary(data, offset, points, variables, complex_data, where):
    dtype = np.dtype("<c16" if complex_data else "<f8")
    needed = points * variables * dtype.itemsize
    available = len(data) - offset
    if available < needed:
        raise RawFileError(
            f"{where}: header promises {points} points of {variables} vectors "
            f"({needed} bytes) but only {available} bytes follow"
        )
    table = np.frombuffer(data, dtype=dtype, count=points * variables, offset=offset)
    return table.reshape(points, variables), offset + needed


def _read_values(data, offset, points, variables, complex_data, where):
    words = []
    needed = points * (variables + 1)
    while len(words) < needed:
        end = data.find(b"\n", offset)
        end = len(data) if end < 0 else end
        line = data[offset:end].decode("utf-8", errors="replace")
        if offset >= len(data) or _HEADER_LINE.fullmatch(line.strip()):
            raise RawFileError(
                f"{where}: header promises {points} points of {variables} vectors "
                f"but only {len(words) // (variables + 1)} points follow"
            )
        words.extend(line.split())
        offset = end + 1

    table = np.empty((points, variables), dtype=complex if complex_data else float)
    for point in range(points):
        row = words[point * (variables + 1):(point + 1) * (variables + 1)]
        if row[0] != str(point):
            raise RawFileError(f"{where}: point {point} is labelled {row[0]!r}")
        try:
            for column, word in enumerate(row[1:]):
                table[point, column] = _ascii_value(word, complex_data)
        except ValueError:
            raise RawFileError(f"{where}: value {word!r} of point {point} is not a number") from None
    return table, min(offset, len(data))


def _ascii_value(word: str, complex_data: bool):
    if complex_data:
        real, imaginary = word.split(",")
        return complex(float(real), float(imaginary))
    return float(word)

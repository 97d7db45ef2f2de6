from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .errors import MeasureError, RawFileError

HEADER_KEYS = (
    "Title", "Date", "Command", "Plotname", "Flags", "No. Variables",
    "No. Points", "Dimensions", "Option", "Offset", "Variables",
    "Binary", "Values",
)
KNOWN_FLAGS = {"real", "complex", "padded"}
GROUND_NODES = {"0", "gnd"}


@dataclass
class Plot:
    title: str
    date: str
    plotname: str
    flags: tuple
    names: list
    types: list
    points: int
    data: dict = field(repr=False)

    @property
    def is_complex(self):
        return "complex" in self.flags

    @property
    def scale_name(self):
        return self.names[0]

    @property
    def scale(self):
        return np.real(self.data[self.names[0]])

    def find(self, name):
        """Stored name of a vector, matched exactly first, then ignoring case."""
        if name in self.data:
            return name
        folded = name.lower()
        for stored in self.names:
            if stored.lower() == folded:
                return stored
        return None

    def has(self, name):
        return self.find(name) is not None

    def vector(self, name):
        stored = self.find(name)
        if stored is None:
            raise MeasureError(
                f"plot '{self.plotname}' has no vector '{name}' "
                f"(it has: {', '.join(self.names)})"
            )
        return self.data[stored]

    def real_vector(self, name):
        values = self.vector(name)
        if np.iscomplexobj(values):
            raise MeasureError(f"vector '{name}' is complex, a real waveform is needed")
        return values

    def type_of(self, name):
        stored = self.find(name)
        if stored is None:
            raise MeasureError(f"plot '{self.plotname}' has no vector '{name}'")
        return self.types[self.names.index(stored)]

    def node_voltage(self, node):
        """v(node), with ground read as zero. Accepts 'n' or 'v(n)'."""
        text = node.strip()
        inner = text[2:-1] if text.lower().startswith("v(") and text.endswith(")") else text
        if inner.lower() in GROUND_NODES:
            return np.zeros(self.points)
        return self.real_vector(f"v({inner})")

    def branch_current(self, source):
        """Current of a source, as i(name) or, for current sources, i(@name[current])."""
        text = source.strip()
        if "(" in text:
            return self.real_vector(text)
        for candidate in (f"i({text})", f"i(@{text}[current])", f"@{text}[current]"):
            if self.has(candidate):
                return self.real_vector(candidate)
        raise MeasureError(
            f"plot '{self.plotname}' has no current for source '{text}' "
            f"(looked for i({text}) and i(@{text}[current]))"
        )


def resolve_path(path, base=None):
    path = Path(path)
    if path.is_absolute() or base is None:
        return path
    return Path(base) / path


class _Cursor:
    def __init__(self, buffer, source):
        self.buffer = buffer
        self.position = 0
        self.source = source

    def at_end(self):
        return self.position >= len(self.buffer)

    def fail(self, message):
        raise RawFileError(f"{self.source}: {message} (byte {self.position})")

    def line(self):
        """Next line without its newline. A line cut off by the end of the file is an error."""
        end = self.buffer.find(b"\n", self.position)
        if end < 0:
            self.fail("file ends inside a line")
        text = self.buffer[self.position:end].decode("latin-1")
        self.position = end + 1
        return text.rstrip("\r")


def _split_key(line, cursor):
    key, colon, value = line.partition(":")
    if not colon or key not in HEADER_KEYS:
        cursor.fail(f"unexpected header line {line[:60]!r}")
    return key, value.strip()


def _parse_int(text, what, cursor):
    try:
        number = int(text)
    except ValueError:
        cursor.fail(f"{what} is not an integer: {text!r}")
    if number <= 0:
        cursor.fail(f"{what} must be positive, got {number}")
    return number


def _read_header(cursor):
    fields = {}
    line = cursor.line()
    key, value = _split_key(line, cursor)
    if key != "Title":
        cursor.fail("plot does not begin with a Title line")
    fields["Title"] = value

    names, types = [], []
    while True:
        key, value = _split_key(cursor.line(), cursor)
        if key in ("Binary", "Values"):
            fields["format"] = key
            break
        if key == "Variables":
            count = fields.get("No. Variables")
            if count is None:
                cursor.fail("Variables list comes before No. Variables")
            for index in range(count):
                parts = cursor.line().split()
                if len(parts) < 3 or parts[0] != str(index):
                    cursor.fail(f"variable {index} is garbled")
                names.append(parts[1])
                types.append(parts[2])
            continue
        if key in fields:
            cursor.fail(f"header line '{key}' appears twice")
        if key in ("No. Variables", "No. Points"):
            value = _parse_int(value, key, cursor)
        fields[key] = value

    for required in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if required not in fields:
            cursor.fail(f"header has no '{required}' line")
    if not names:
        cursor.fail("header has no Variables list")

    flags = tuple(fields["Flags"].lower().split())
    unknown = set(flags) - KNOWN_FLAGS
    if unknown or (("real" in flags) == ("complex" in flags)):
        cursor.fail(f"unsupported flags {fields['Flags']!r}")
    fields["flags"] = flags
    return fields, names, types


def _read_binary(cursor, variables, points, is_complex):
    width = 2 if is_complex else 1
    count = points * variables * width
    size = 8 * count
    if len(cursor.buffer) - cursor.position < size:
        cursor.fail(
            f"binary data holds {len(cursor.buffer) - cursor.position} bytes, "
            f"{size} expected for {points} points"
        )
    values = np.frombuffer(cursor.buffer, dtype="<f8", count=count, offset=cursor.position)
    cursor.position += size
    values = values.reshape(points, variables, width)
    if is_complex:
        return values[:, :, 0] + 1j * values[:, :, 1]
    return values[:, :, 0].copy()


def _parse_value(text, is_complex, cursor):
    try:
        if is_complex:
            real, comma, imaginary = text.partition(",")
            if not comma:
                cursor.fail(f"complex value without imaginary part: {text!r}")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        cursor.fail(f"unparsable value {text!r}")


def _read_ascii(cursor, variables, points, is_complex):
    values = np.empty((points, variables), dtype=complex if is_complex else float)
    for point in range(points):
        line = ""
        while not line.strip():
            if cursor.at_end():
                cursor.fail(f"file ends after {point} of {points} points")
            line = cursor.line()
        if line.startswith("Title:"):
            cursor.fail(f"plot ends after {point} of {points} points")
        parts = line.split()
        if len(parts) != 2 or parts[0] != str(point):
            cursor.fail(f"point {point} does not start with its index: {line[:60]!r}")
        values[point, 0] = _parse_value(parts[1], is_complex, cursor)
        for variable in range(1, variables):
            if cursor.at_end():
                cursor.fail(f"file ends inside point {point}")
            parts = cursor.line().split()
            if len(parts) != 1:
                cursor.fail(f"point {point}, variable {variable} is garbled")
            values[point, variable] = _parse_value(parts[0], is_complex, cursor)
    while not cursor.at_end() and not cursor.buffer.startswith(b"Title:", cursor.position):
        if cursor.line().strip():
            cursor.fail("extra data after the last point")
    return values


def parse(buffer, source="<buffer>"):
    cursor = _Cursor(buffer, source)
    if not buffer:
        cursor.fail("file is empty")
    plots = []
    while not cursor.at_end():
        fields, names, types = _read_header(cursor)
        variables = fields["No. Variables"]
        points = fields["No. Points"]
        if len(names) != variables:
            cursor.fail(f"{len(names)} variables listed, header says {variables}")
        is_complex = "complex" in fields["flags"]
        if fields["format"] == "Binary":
            values = _read_binary(cursor, variables, points, is_complex)
            if not cursor.at_end() and not buffer.startswith(b"Title:", cursor.position):
                cursor.fail("unexpected bytes after binary data")
        else:
            values = _read_ascii(cursor, variables, points, is_complex)
        data = {name: values[:, index] for index, name in enumerate(names)}
        if len(data) != len(names):
            cursor.fail("plot lists a variable name twice")
        plots.append(Plot(
            title=fields["Title"],
            date=fields.get("Date", ""),
            plotname=fields["Plotname"],
            flags=fields["flags"],
            names=names,
            types=types,
            points=points,
            data=data,
        ))
    return plots


def read(path):
    path = Path(path)
    try:
        buffer = path.read_bytes()
    except FileNotFoundError:
        raise RawFileError(f"{path}: no such raw file") from None
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from None
    return parse(buffer, str(path))


def select_plot(plots, needed, index=None):
    """The plot holding every vector in needed; index picks one when several do."""
    if index is not None:
        if not 0 <= index < len(plots):
            raise MeasureError(f"plot index {index} is out of range (file has {len(plots)} plots)")
        plot = plots[index]
        missing = [name for name in needed if not plot.has(name)]
        if missing:
            raise MeasureError(
                f"plot {index} ('{plot.plotname}') has no vector {', '.join(missing)}"
            )
        return plot
    matches = [plot for plot in plots if all(plot.has(name) for name in needed)]
    if not matches:
        raise MeasureError(f"no plot in the file holds {', '.join(needed)}")
    if len(matches) > 1:
        raise MeasureError(
            f"{len(matches)} plots hold {', '.join(needed)}; choose one with --plot"
        )
    return matches[0]

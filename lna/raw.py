import re
from pathlib import Path

import numpy as np

from lna import MeasurementError

HEADER_KEYS = ("title", "date", "command", "plotname", "flags",
               "no. variables", "no. points", "dimensions", "option")
FLAGS = {"real", "complex", "padded"}


class RawError(MeasurementError):
    pass


class Plot:
    def __init__(self, source, header, names, types, data):
        self.source = source
        self.title = header.get("title", "")
        self.name = header.get("plotname", "")
        self.complex = np.iscomplexobj(data)
        self.names = names
        self.types = types
        self._columns = {name: index for index, name in enumerate(names)}

        # ngspice writes a voltage or current vector x as v(x) or i(x), so x
        # is also accepted where it names exactly one of them
        aliases = {}
        for index, name in enumerate(names):
            match = re.fullmatch(r"[vi]\(([^(),]+)\)", name)
            if match and match.group(1) not in self._columns:
                aliases.setdefault(match.group(1), []).append(index)
        for alias, indices in aliases.items():
            if len(indices) == 1:
                self._columns[alias] = indices[0]
        self._data = data

    def __contains__(self, name):
        return name.lower() in self._columns

    def __getitem__(self, name):
        key = name.lower()
        if key not in self._columns:
            raise RawError(f"{self.source}: plot '{self.name}' has no vector "
                           f"'{name}' (it has {', '.join(self.names)})")
        values = self._data[:, self._columns[key]]
        if not np.all(np.isfinite(values)):
            raise RawError(f"{self.source}: vector '{name}' holds NaN or inf")
        return values

    def real(self, name):
        values = self[name]
        if np.iscomplexobj(values):
            if np.any(values.imag != 0):
                raise RawError(f"{self.source}: vector '{name}' is complex")
            values = values.real
        return values

    @property
    def scale(self):
        return self.real(self.names[0])

    @property
    def points(self):
        return self._data.shape[0]


def _header_line(line, source):
    key, colon, value = line.partition(":")
    if not colon or key.strip().lower() not in HEADER_KEYS:
        raise RawError(f"{source}: unknown header line '{line.strip()[:60]}'")
    return key.strip().lower(), value.strip()


def _read_header(blob, position, source):
    header = {}
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError(f"{source}: header ends before its data")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        stripped = line.strip()
        if not stripped:
            continue
        lower = stripped.lower()
        if lower.startswith("variables:"):
            first = stripped[len("variables:"):].strip()
            break
        key, value = _header_line(stripped, source)
        if key in header and key != "option":
            raise RawError(f"{source}: header '{key}' given twice")
        header[key] = value

    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise RawError(f"{source}: header '{key}' is missing")
    flags = set(header["flags"].lower().split())
    if not flags <= FLAGS or len(flags & {"real", "complex"}) != 1:
        raise RawError(f"{source}: unsupported flags '{header['flags']}'")
    try:
        variables = int(header["no. variables"])
        points = int(header["no. points"])
    except ValueError:
        raise RawError(f"{source}: unreadable variable or point count") from None
    if variables < 1 or points < 0:
        raise RawError(f"{source}: {variables} variables, {points} points")

    names, types = [], []
    lines = [first] if first else []
    while len(lines) < variables:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError(f"{source}: variable list is cut short")
        line = blob[position:end].decode("latin-1").strip()
        position = end + 1
        if line:
            lines.append(line)
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(number):
            raise RawError(f"{source}: bad variable line '{line[:60]}'")
        name = fields[1].lower()
        if name in names:
            raise RawError(f"{source}: vector '{name}' listed twice")
        names.append(name)
        types.append(fields[2].lower())

    end = blob.find(b"\n", position)
    if end < 0:
        raise RawError(f"{source}: no Binary: or Values: line")
    marker = blob[position:end].decode("latin-1").strip().lower()
    if marker not in ("binary:", "values:"):
        raise RawError(f"{source}: expected Binary: or Values:, found "
                       f"'{marker[:40]}'")
    return header, names, types, "complex" in flags, marker == "binary:", end + 1


def _read_binary(blob, position, variables, points, is_complex, source):
    width = 16 if is_complex else 8
    size = points * variables * width
    if position + size > len(blob):
        raise RawError(f"{source}: binary data cut short "
                       f"({len(blob) - position} of {size} bytes)")
    values = np.frombuffer(blob, dtype="<f8", count=size // 8, offset=position)
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, variables), position + size


def _number(token, is_complex, source):
    try:
        if is_complex:
            real, comma, imag = token.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imag))
        return float(token)
    except ValueError:
        raise RawError(f"{source}: unreadable value '{token[:40]}'") from None


def _read_ascii(blob, position, variables, points, is_complex, source):
    following = re.compile(rb"^Title:", re.MULTILINE).search(blob, position)
    stop = following.start() if following else len(blob)
    if not blob[position:stop].endswith(b"\n"):
        raise RawError(f"{source}: last value line is cut short")
    tokens = blob[position:stop].decode("latin-1").split()
    if len(tokens) != points * (variables + 1):
        raise RawError(f"{source}: {len(tokens)} values where "
                       f"{points} points of {variables} vectors need "
                       f"{points * (variables + 1)}")
    values = np.empty((points, variables), dtype=complex if is_complex else float)
    for point in range(points):
        row = tokens[point * (variables + 1):(point + 1) * (variables + 1)]
        if row[0] != str(point):
            raise RawError(f"{source}: point {point} is numbered '{row[0]}'")
        values[point] = [_number(token, is_complex, source) for token in row[1:]]
    return values, stop


def read(path):
    path = Path(path)
    blob = path.read_bytes()
    source = path.name
    if not blob.strip():
        raise RawError(f"{source}: empty file")

    plots = []
    position = 0
    while position < len(blob):
        if not blob[position:].strip():
            break
        if not blob.startswith(b"Title:", position):
            raise RawError(f"{source}: garbage at byte {position}, "
                           "where a plot should begin")
        header, names, types, is_complex, binary, position = _read_header(
            blob, position, source)
        variables, points = len(names), int(header["no. points"])
        reader = _read_binary if binary else _read_ascii
        data, position = reader(blob, position, variables, points,
                                is_complex, source)
        plots.append(Plot(source, header, names, types, data))
    return plots


def read_plot(path, kind=None):
    """The only plot in a file, checked against the expected analysis."""
    plots = read(path)
    if len(plots) != 1:
        raise RawError(f"{Path(path).name}: holds {len(plots)} plots, "
                       "one expected")
    plot = plots[0]
    expected = {"ac": ("frequency", True), "tran": ("time", False),
                "noise": ("frequency", False), "op": (None, False)}
    if kind is not None:
        scale, is_complex = expected[kind]
        if scale is not None and plot.names[0] != scale:
            raise RawError(f"{plot.source}: scale is '{plot.names[0]}', "
                           f"a {kind} plot needs '{scale}'")
        if plot.complex != is_complex:
            raise RawError(f"{plot.source}: a {kind} plot must be "
                           f"{'complex' if is_complex else 'real'}")
        if kind == "op" and plot.points != 1:
            raise RawError(f"{plot.source}: an operating point has "
                           f"{plot.points} points")
        if kind != "op" and plot.points < 2:
            raise RawError(f"{plot.source}: only {plot.points} points")
    return plot

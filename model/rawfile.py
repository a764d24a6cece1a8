from dataclasses import dataclass, field

import numpy as np

VARIABLE_TYPES = {
    "notype", "time", "frequency", "voltage", "current",
    "voltage-density", "current-density", "sqr-voltage-density", "sqr-current-density",
    "sqr-voltage", "sqr-current", "pole", "zero", "s-param", "temp-sweep", "res-sweep",
    "impedance", "admittance", "power", "phase", "decibel", "capacitance", "charge",
}
KNOWN_FLAGS = {"real", "complex", "padded", "unpadded"}
TEXT_KEYS = {"Title", "Date", "Plotname", "Flags", "Command", "Option", "Dimensions"}
COUNT_KEYS = {"No. Variables", "No. Points"}


class RawFileError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    date: str
    name: str
    flags: frozenset
    types: dict = field(default_factory=dict)
    vectors: dict = field(default_factory=dict)
    repeated: frozenset = frozenset()

    @property
    def is_complex(self):
        return "complex" in self.flags

    def __getitem__(self, name):
        if name in self.repeated:
            raise RawFileError(f"{self.name}: {name!r} names more than one vector")
        return self.vectors[name]

    def __contains__(self, name):
        return name in self.vectors


def read(path):
    with open(path, "rb") as stream:
        data = stream.read()
    if not data.strip():
        raise RawFileError(f"{path}: empty file")

    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
    return plots


def read_one(path, name=None):
    plots = read(path)
    if name is not None:
        plots = [plot for plot in plots if plot.name == name]
    if len(plots) != 1:
        raise RawFileError(f"{path}: expected one plot{f' named {name!r}' if name else ''}, found {len(plots)}")
    return plots[0]


# HEADER

def _next_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: header cut at byte {position}")
    try:
        text = data[position:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: non-ascii header line at byte {position}") from None
    return text, end + 1


def _read_plot(data, position, path):
    header = {}
    while True:
        line, position = _next_line(data, position, path)
        if line in ("Variables:", "Variables: "):
            break
        key, colon, value = line.partition(":")
        if not colon or key not in TEXT_KEYS | COUNT_KEYS:
            raise RawFileError(f"{path}: unexpected header line {line!r}")
        if key in header and key not in ("Option", "Command"):
            raise RawFileError(f"{path}: repeated header key {key!r}")
        header[key] = value.strip()

    for key in ("Title", "Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in header:
            raise RawFileError(f"{path}: header lacks {key!r}")
    try:
        variable_count = int(header["No. Variables"])
        point_count = int(header["No. Points"])
    except ValueError:
        raise RawFileError(f"{path}: bad counts in header") from None
    if variable_count < 1 or point_count < 0:
        raise RawFileError(f"{path}: bad counts in header")

    flags = frozenset(header["Flags"].lower().split())
    if not flags <= KNOWN_FLAGS:
        raise RawFileError(f"{path}: unknown flags {sorted(flags - KNOWN_FLAGS)}")
    if len(flags & {"real", "complex"}) != 1:
        raise RawFileError(f"{path}: flags must say real or complex, got {header['Flags']!r}")
    is_complex = "complex" in flags

    # ngspice separates the fields with tabs, and a noise source's name may hold spaces
    names, types, repeated = [], {}, set()
    for index in range(variable_count):
        line, position = _next_line(data, position, path)
        fields = line.strip().split("\t") if "\t" in line.strip() else line.split()
        fields = [field.strip() for field in fields if field.strip()]
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(f"{path}: bad variable line {line!r}")
        name, kind = fields[1], fields[2].split()[0]
        if kind not in VARIABLE_TYPES:
            raise RawFileError(f"{path}: unknown variable type {kind!r} for {name!r}")
        if name in types:
            repeated.add(name)
        names.append(name)
        types[name] = kind

    line, position = _next_line(data, position, path)
    if line.strip() == "Binary:":
        table, position = _read_binary(data, position, variable_count, point_count, is_complex, path)
    elif line.strip() == "Values:":
        table, position = _read_ascii(data, position, variable_count, point_count, is_complex, path)
    else:
        raise RawFileError(f"{path}: expected Binary: or Values:, got {line!r}")

    plot = Plot(
        title=header["Title"],
        date=header.get("Date", ""),
        name=header["Plotname"],
        flags=flags,
        types=types,
        vectors={name: table[:, column].copy() for column, name in enumerate(names) if name not in repeated},
        repeated=frozenset(repeated),
    )
    return plot, position


# DATA

def _read_binary(data, position, variable_count, point_count, is_complex, path):
    width = 16 if is_complex else 8
    size = width * variable_count * point_count
    block = data[position:position + size]
    if len(block) != size:
        raise RawFileError(
            f"{path}: binary block cut, {len(block)} of {size} bytes "
            f"({len(block) // (width * variable_count)} of {point_count} points)")
    dtype = np.dtype("<c16") if is_complex else np.dtype("<f8")
    table = np.frombuffer(block, dtype=dtype).reshape(point_count, variable_count)
    position += size

    # ngspice ends the block without a newline, but a hand-edited file may have one
    rest = data[position:position + 1]
    if rest == b"\n":
        position += 1
    elif rest and not data.startswith(b"Title:", position):
        raise RawFileError(f"{path}: stray bytes after binary block at byte {position}")
    return table, position


def _parse_value(text, is_complex, path):
    try:
        if is_complex:
            real, comma, imaginary = text.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawFileError(f"{path}: bad value {text!r}") from None


def _read_ascii(data, position, variable_count, point_count, is_complex, path):
    table = np.empty((point_count, variable_count), dtype=complex if is_complex else float)
    for point in range(point_count):
        column = 0
        while column < variable_count:
            if position >= len(data):
                raise RawFileError(f"{path}: ascii data cut at point {point} of {point_count}")
            line, position = _next_line(data, position, path)
            if not line.strip():
                continue
            fields = line.split()
            if column == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawFileError(f"{path}: bad first line of point {point}: {line!r}")
                value = fields[1]
            else:
                if len(fields) != 1 or not line[:1].isspace():
                    raise RawFileError(f"{path}: bad value line at point {point}: {line!r}")
                value = fields[0]
            table[point, column] = _parse_value(value, is_complex, path)
            column += 1

    # a last line without its newline may be a number cut short, so it is refused
    while position < len(data) and not data.startswith(b"Title:", position):
        if not data[position:].strip():
            return table, len(data)
        line, position = _next_line(data, position, path)
        if line.strip():
            raise RawFileError(f"{path}: data beyond the {point_count} points in header: {line!r}")
    return table, position

from __future__ import annotations

import os
from dataclasses import dataclass, field

import numpy as np

KNOWN_FLAGS = {"real", "complex", "padded", "unpadded"}


class RawError(Exception):
    """A raw file that cannot be opened or does not parse."""

    def __init__(self, path, offset, reason):
        self.path = os.fspath(path)
        self.offset = offset
        if offset is None:
            super().__init__(f"{self.path}: {reason}")
        else:
            super().__init__(f"{self.path}: byte {offset}: {reason}")


@dataclass
class Plot:
    title: str
    date: str
    name: str
    flags: list[str]
    names: list[str]
    types: list[str]
    data: dict[str, np.ndarray]
    points: int
    commands: list[str] = field(default_factory=list)
    options: dict[str, str | bool] = field(default_factory=dict)

    def __getitem__(self, name):
        try:
            return self.data[name]
        except KeyError:
            known = ", ".join(self.names)
            raise KeyError(f"no vector {name!r} in plot {self.name!r} (it has {known})") from None


def read(path) -> list[Plot]:
    """Return every plot of a binary raw file, in file order."""
    try:
        with open(path, "rb") as stream:
            buffer = stream.read()
    except OSError as error:
        raise RawError(path, None, f"cannot read raw file ({error.strerror})") from error

    if not buffer:
        raise RawError(path, 0, "file is empty")

    # trailing newlines after the last plot are not a new plot
    end = len(buffer.rstrip())
    if end == 0:
        raise RawError(path, 0, "file holds no plot")

    plots = []
    position = 0
    while position < end:
        plot, position = _read_plot(path, buffer, position, len(plots) + 1)
        plots.append(plot)
    return plots


def _read_plot(path, buffer, start, number):
    header = {"title": "", "date": "", "commands": [], "options": {}}
    names = None
    types = []
    lengths = []
    position = start

    while True:
        line, line_start, position = _next_line(path, buffer, position, number)
        if not line.strip():
            continue
        label, colon, value = line.partition(":")
        key = label.strip().lower()
        value = value.strip()
        if not colon:
            raise RawError(path, line_start, f"plot {number}: header line {line!r} has no key")

        if key in ("title", "date", "plotname"):
            header[key] = value
        elif key == "command":
            header["commands"].append(value)
        elif key == "option":
            option, equals, setting = value.partition("=")
            header["options"][option.strip()] = setting.strip() if equals else True
        elif key == "flags":
            flags = value.lower().split()
            unknown = [flag for flag in flags if flag not in KNOWN_FLAGS]
            if unknown or ("real" in flags) == ("complex" in flags):
                raise RawError(path, line_start, f"plot {number}: unexpected flags {value!r}")
            if "unpadded" in flags:
                raise RawError(path, line_start, f"plot {number}: unpadded data is not supported")
            header["flags"] = flags
        elif key in ("no. variables", "no. points"):
            header[key] = _count(path, line_start, number, label.strip(), value)
        elif key == "dimensions":
            # data stays flat, in file order
            _dimensions(path, line_start, number, value)
        elif key == "variables":
            if value:
                raise RawError(path, line_start, f"plot {number}: text after 'Variables:'")
            if "no. variables" not in header or "no. points" not in header:
                raise RawError(path, line_start, f"plot {number}: 'Variables:' before the counts")
            names, types, lengths, position = _variables(path, buffer, position, number, header)
        elif key == "binary":
            break
        elif key == "values":
            raise RawError(path, line_start, f"plot {number}: ASCII data is not supported, write with filetype=binary")
        else:
            raise RawError(path, line_start, f"plot {number}: unknown header line {line!r}")

    missing = [key for key in ("plotname", "flags") if key not in header]
    if names is None:
        missing.append("variables")
    if missing:
        raise RawError(path, line_start, f"plot {number}: header has no {', '.join(missing)}")

    # data block
    points = header["no. points"]
    complex_data = "complex" in header["flags"]
    dtype = np.dtype("<c16" if complex_data else "<f8")
    size = points * len(names) * dtype.itemsize
    if position + size > len(buffer):
        raise RawError(
            path, position,
            f"plot {number}: data needs {size} bytes but only {len(buffer) - position} remain",
        )
    block = np.frombuffer(buffer, dtype=dtype, count=points * len(names), offset=position)
    block = block.reshape(points, len(names))
    native = np.complex128 if complex_data else np.float64
    data = {
        name: np.ascontiguousarray(block[:length, index], dtype=native)
        for index, (name, length) in enumerate(zip(names, lengths))
    }

    plot = Plot(
        title=header["title"],
        date=header["date"],
        name=header["plotname"],
        flags=header["flags"],
        names=names,
        types=types,
        data=data,
        points=points,
        commands=header["commands"],
        options=header["options"],
    )
    return plot, position + size


def _next_line(path, buffer, position, number):
    end = buffer.find(b"\n", position)
    if end < 0:
        raise RawError(path, position, f"plot {number}: file ends inside the header")
    line = buffer[position:end].decode("utf-8", errors="replace").rstrip("\r")
    return line, position, end + 1


def _count(path, offset, number, label, value):
    try:
        count = int(value)
    except ValueError:
        count = -1
    if count < 0 or (label.lower() == "no. variables" and count == 0):
        raise RawError(path, offset, f"plot {number}: bad count {value!r} in '{label}:'")
    return count


def _dimensions(path, offset, number, text):
    try:
        sizes = [int(size) for size in text.split(",")]
    except ValueError:
        sizes = []
    if not sizes or min(sizes) < 0:
        raise RawError(path, offset, f"plot {number}: bad dimensions {text!r}")
    return sizes


def _variables(path, buffer, position, number, header):
    names, types, lengths = [], [], []
    points = header["no. points"]
    for index in range(header["no. variables"]):
        line, line_start, position = _next_line(path, buffer, position, number)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawError(path, line_start, f"plot {number}: bad variable line {line!r}, expected index {index}")
        name, kind = fields[1], fields[2]
        if name in names:
            raise RawError(path, line_start, f"plot {number}: vector {name!r} appears twice")

        # ngspice pads short vectors to the plot length and marks them with dims=
        length = points
        for extra in fields[3:]:
            if extra.lower().startswith("dims="):
                sizes = _dimensions(path, line_start, number, extra[5:])
                length = min(points, int(np.prod(sizes)))

        names.append(name)
        types.append(kind)
        lengths.append(length)
    return names, types, lengths, position

import dataclasses
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from ..cells.cell import load_cell
from ..liberty import kit, writer
from ..liberty.tables import TableError, interpolate

TERM = re.compile(r"(!?)(\w+)")


class GateError(Exception):
    pass


@dataclass
class Signoff:
    """What signoff hands a [[bench]] command: its corner, models, netlist and folder."""
    corner: object      # kit.Corner, or a device corner for a device bench
    header: Path
    netlist: Path
    folder: Path


def _environment(environ, extra=()):
    environ = os.environ if environ is None else environ
    missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                 "SIGNOFF_VDD", "SIGNOFF_TEMP") + tuple(extra) if not environ.get(name)]
    if missing:
        raise GateError(f"not run by signoff: {', '.join(missing)} not set")
    return environ


def _same_point(environ, vdd, temp):
    for name, ours in (("SIGNOFF_VDD", vdd), ("SIGNOFF_TEMP", temp)):
        try:
            theirs = float(environ[name])
        except ValueError:
            raise GateError(f"{name} is {environ[name]!r}, not a number") from None
        if not math.isclose(theirs, ours, rel_tol=1e-9, abs_tol=1e-9):
            raise GateError(f"{name} is {theirs:g}, but {environ['SIGNOFF_CORNER']} has {ours:g}")


def _paths(environ):
    paths = [Path(environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")]
    for path in paths:
        if not path.is_file():
            raise GateError(f"{path} does not exist")
    return paths


def environment(environ, read_corner, extra=()):
    """Signoff's variables, with the corner that read_corner makes of them."""
    environ = _environment(environ, extra)
    corner = read_corner(environ)
    _same_point(environ, corner.vdd, corner.temp)
    header, netlist = _paths(environ)
    return Signoff(corner, header, netlist, Path(environ["SIGNOFF_DIR"]))


def signoff_environment(environ=None):
    return environment(environ, lambda found: kit.corner(found["SIGNOFF_CORNER"]))


def bench_cell(name, signoff):
    """A cell that simulates with signoff's models and netlist rather than the project's."""
    cell = load_cell(name, signoff.corner)
    return dataclasses.replace(cell, models=f".include {signoff.header}", netlist=f".include {signoff.netlist}")


def library_path(corner_name, build):
    """The merged library of a corner under a build folder."""
    return Path(build) / "lib" / f"{writer.library_name(corner_name)}.lib"


def read_library(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise GateError(f"{path}: {error.strerror}") from None
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise GateError(f"{path} is not readable as Liberty: {error}") from None
    if not library.get_groups("cell"):
        raise GateError(f"{path} holds no cell")
    return library


def library_cell(library, name, path):
    found = [group for group in library.get_groups("cell") if group.args and str(group.args[0]).strip('"') == name]
    if len(found) != 1:
        raise GateError(f"{path} holds {len(found)} cells named {name}")
    return found[0]


def levels_of(when, names, where):
    """Levels of exactly the inputs names from a written when, such as A1&!A2&B1."""
    levels = {}
    for term in when.split("&"):
        match = TERM.fullmatch(term.strip())
        if not match or match.group(2) not in names or match.group(2) in levels:
            raise GateError(f"{where}: {when!r} does not give each of {', '.join(names)} one level")
        levels[match.group(2)] = not match.group(1)
    if len(levels) != len(names):
        raise GateError(f"{where}: {when!r} does not give each of {', '.join(names)} one level")
    return {name: levels[name] for name in names}


def text(value):
    return str(value).strip('"') if value is not None else ""


@dataclass
class Table:
    """One written table, with its index values in the library's units (ns, pF)."""
    name: str
    index_1: list
    index_2: list        # empty for a table over one axis
    values: np.ndarray   # J or s, as the project measures them

    def at(self, slew, load=None):
        try:
            if self.index_2:
                return interpolate(self.values, self.index_1, slew, self.index_2, load)
            return interpolate(self.values, self.index_1, slew)
        except TableError as error:
            raise GateError(f"{self.name}: {error}") from None


def table(group, name, scale, where):
    """The table called name inside group, scaled to SI; a missing or garbled one is a GateError."""
    found = group.get_groups(name)
    if len(found) != 1:
        raise GateError(f"{where}: {len(found)} {name} tables")
    try:
        index_1 = [float(v) for v in np.ravel(found[0].get_array("index_1"))]
        values = np.asarray(found[0].get_array("values"), dtype=float) / scale
        index_2 = [float(v) for v in np.ravel(found[0].get_array("index_2"))] if found[0].get("index_2") else []
    except Exception as error:
        raise GateError(f"{where} {name}: {error}") from None
    shape = (len(index_1), len(index_2)) if index_2 else (1, len(index_1))
    if values.shape != shape:
        raise GateError(f"{where} {name}: values of shape {values.shape} against index values of {shape}")
    if not np.all(np.isfinite(values)):
        raise GateError(f"{where} {name} holds a value that is not a number")
    return Table(f"{where} {name}", index_1, index_2, values if index_2 else values[0])


def excess(written, direct, share, floor):
    """Error of a written value against its direct run, over the bound at that point."""
    return abs(written - direct) / max(share * abs(direct), floor)


def worst(rows):
    """The row with the largest ratio; rows are (ratio, ...) tuples, and an empty list is an error."""
    if not rows:
        raise GateError("nothing was compared")
    return max(rows, key=lambda row: row[0])


# points off the grid, and the groups of tables judged at them

def probe_points(axis):
    """Midpoints of the first, the middle and the last interval of an axis."""
    if len(axis) < 2:
        raise GateError(f"an axis of {len(axis)} index values has no interval")
    last = len(axis) - 2

    def middle(k):
        return float(f"{(axis[k] + axis[k + 1]) / 2:.6g}")

    return middle(0), middle(last // 2), middle(last)


def five_points(slews, loads):
    """The first and last interval of each axis at the other's centre, and the centre."""
    slew_first, slew_centre, slew_last = probe_points(slews)
    load_first, load_centre, load_last = probe_points(loads)
    return [(slew_first, load_centre), (slew_last, load_centre), (slew_centre, load_first),
            (slew_centre, load_last), (slew_centre, load_centre)]


@dataclass
class Group:
    """One written internal_power group, or a timing group's transition tables, and the states
    whose direct runs it is judged against."""
    cell: str
    label: str
    states: list          # arc, three-state or flop event states, or one hidden or stored state
    tables: dict          # name -> Table
    points: dict          # table -> (slew ns, load pF) on its own index, or (slew ns, None) for hidden power
    own: dict = None      # table -> pF of the output's own capacitance that its load index holds
    unprobed: dict = field(default_factory=dict)     # table -> why a flop writes it as zeros

    @property
    def rise_own(self):
        """pF of the output's own rise capacitance that the rise tables' load index holds."""
        if not self.own:
            return 0.0
        return next(value for name, value in self.own.items() if name.startswith("rise"))

    def run_at(self, name, point):
        """(slew ns, load pF) of the direct run behind a probe point of table name, loaded with
        the index value less the output's own capacitance."""
        slew, load = point
        if load is None or not self.own:
            return point
        return slew, float(f"{load - self.own[name]:.6g}")

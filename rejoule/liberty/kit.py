import os
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

KIT = "ihp-sg13g2"

# process word of a liberty corner name to the model corner letters
PROCESS = {"typ": "tt", "slow": "ss", "fast": "ff"}

THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)

UNITS = {
    "time": "time_unit",
    "voltage": "voltage_unit",
    "current": "current_unit",
    "leakage_power": "leakage_power_unit",
    "resistance": "pulling_resistance_unit",
}

MOS_PARAMS = ("w", "l", "ng", "m")
GEOMETRY_PARAMS = ("as", "ad", "ps", "pd")


class KitError(Exception):
    pass


def _error(path, line, message):
    where = f"{path}:{line}" if line else str(path)
    return KitError(f"{where}: {message}")


def _read(path):
    path = Path(path)
    try:
        return path.read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise _error(path, None, "file not found") from None
    except IsADirectoryError:
        raise _error(path, None, "is a folder, not a file") from None


# kit locations

def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set, so the {KIT} kit cannot be found")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise _error(kit, None, f"kit folder not found (PDK_ROOT is {root})")
    return kit


def _models_dir():
    return kit_root() / "libs.tech" / "ngspice" / "models"


def _stdcell_dir():
    return kit_root() / "libs.ref" / "sg13g2_stdcell"


def spiceinit() -> Path:
    path = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise _error(path, None, "file not found")
    return path


def liberty_path(name, folder=None) -> Path:
    folder = Path(folder) if folder else _stdcell_dir() / "lib"
    return folder / f"sg13g2_stdcell_{name}.lib"


# spice numbers

_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.I)
_SCALE = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}


def spice_number(text) -> float:
    match = _NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    value = float(match.group(1))
    if match.group(2):
        value *= _SCALE[match.group(2).lower()]
    return value


# spice text

def _logical_lines(lines, path):
    joined = []
    last = None
    for number, text in enumerate(lines, 1):
        text = text.strip()
        if not text:
            continue
        if text.startswith("+"):
            if last is None:
                raise _error(path, number, "continuation line with nothing to continue")
            last[1] += " " + text[1:].strip()
            continue
        entry = [number, text]
        joined.append(entry)
        if not text.startswith("*"):
            last = entry
    return [(number, text) for number, text in joined]


def _unquote(text):
    if len(text) >= 2 and text[0] == text[-1] and text[0] in "'\"":
        return text[1:-1]
    return text


def _split_sections(lines, path):
    top = []
    sections = {}
    current = None
    start = 0
    for number, text in lines:
        if text.startswith("*"):
            continue
        words = text.split()
        directive = words[0].lower()
        if directive == ".lib" and len(words) == 2:
            if current is not None:
                raise _error(path, number, f".lib {words[1]} opens before section {current} (line {start}) is closed")
            current = words[1].lower()
            start = number
            sections[current] = []
        elif directive == ".lib" and len(words) not in (2, 3):
            raise _error(path, number, "expected .lib SECTION or .lib FILE SECTION")
        elif directive == ".endl":
            if current is None:
                raise _error(path, number, ".endl outside any section")
            if len(words) > 1 and words[1].lower() != current:
                raise _error(path, number, f".endl {words[1]} closes section {current}")
            current = None
        elif current is None:
            top.append((number, text))
        else:
            sections[current].append((number, text))
    if current is not None:
        raise _error(path, start, f"section {current} has no .endl")
    return top, sections


def _sections(path):
    lines = _logical_lines(_read(path).splitlines(), path)
    return _split_sections(lines, path)


def model_corners(lib=None) -> list[str]:
    path = Path(lib) if lib else _models_dir() / "cornerMOSlv.lib"
    _, sections = _sections(path)
    names = [name for name in sections if not name.endswith(("_mismatch", "_stat"))]
    if not names:
        raise _error(path, None, "no .LIB corner sections")
    return names


# model files reached by a deck

_VARIABLE = re.compile(r"\$(\w+)")


def _expand(text, path, number):
    def value(match):
        name = match.group(1)
        if name == "PDK":
            return KIT
        if name == "PDK_ROOT":
            return str(kit_root().parent)
        if name in os.environ:
            return os.environ[name]
        raise _error(path, number, f"variable ${name} is not set")
    return _VARIABLE.sub(value, text)


def _read_spiceinit(path):
    search = []
    osdi = []
    for number, text in _logical_lines(_read(path).splitlines(), path):
        if text.startswith("*"):
            continue
        words = text.split()
        command = words[0].lower()
        if command in ("set", "setcs") and len(words) > 1 and words[1].lower().startswith("sourcepath"):
            match = re.search(r"\((.*)\)", text)
            if not match:
                raise _error(path, number, "sourcepath is not a ( ... ) list")
            for entry in match.group(1).split():
                if entry.lower() == "$sourcepath":
                    continue
                directory = Path(_expand(_unquote(entry), path, number))
                if directory not in search:
                    search.append(directory)
        elif command == "osdi":
            if len(words) != 2:
                raise _error(path, number, "expected osdi FILE")
            library = Path(_expand(_unquote(words[1]), path, number))
            if not library.is_file():
                raise _error(path, number, f"OSDI file {library} not found")
            osdi.append(library.resolve())
    return search, osdi


def _resolve(name, folder, search, origin, number):
    name = Path(_unquote(name))
    if name.is_absolute():
        candidates = [name]
    else:
        candidates = [folder / name] + [directory / name for directory in search]
    for candidate in candidates:
        if candidate.is_file():
            return candidate.resolve()
    tried = ", ".join(str(candidate.parent) for candidate in candidates)
    raise _error(origin, number, f"model file {name} not found (looked in {tried})")


def _follow(lines, origin, folder, search, found, visited):
    for number, text in lines:
        if text.startswith("*"):
            continue
        words = text.split()
        directive = words[0].lower()
        if directive in (".include", ".inc"):
            if len(words) != 2:
                raise _error(origin, number, "expected .include FILE")
            path = _resolve(words[1], folder, search, origin, number)
            section = None
        elif directive == ".lib" and len(words) == 3:
            path = _resolve(words[1], folder, search, origin, number)
            section = words[2].lower()
        else:
            continue

        if path not in found:
            found.append(path)
        if (path, section) in visited:
            continue
        visited.add((path, section))

        top, sections = _sections(path)
        if section is None:
            body = top
        elif section in sections:
            body = sections[section]
        else:
            raise _error(origin, number, f"{path.name} has no section {section}")
        _follow(body, path, path.parent, search, found, visited)


def model_files(deck_text, base=None, init=None, name="deck") -> list[Path]:
    init = Path(init) if init else spiceinit()
    search, osdi = _read_spiceinit(init)
    folder = Path(base) if base else Path.cwd()

    # ngspice takes the first line of a deck as its title
    lines = _logical_lines([""] + deck_text.splitlines()[1:], name)
    top, _ = _split_sections(lines, name)

    found = []
    _follow(top, name, folder, search, found, set())
    return found + [path for path in osdi if path not in found]


# liberty text

_LIBERTY_TOKEN = re.compile(
    r"""(?P<space>(?:[ \t\r\f\n]|\\\r?\n)+)
      | (?P<comment>/\*.*?\*/|//[^\n]*)
      | (?P<string>"(?:[^"\\]|\\.)*")
      | (?P<punct>[(){}:;,])
      | (?P<word>(?:[^\s(){}:;,"/\\]|/(?![*/]))+)""",
    re.S | re.X,
)


class _Token(NamedTuple):
    kind: str
    text: str
    line: int


@dataclass
class _Group:
    kind: str
    args: list
    line: int
    attributes: list = field(default_factory=list)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def attribute(self, name):
        for key, value, line in self.attributes:
            if key == name:
                return value, line
        return None, None


class _LibertyReader:
    def __init__(self, path, text, start=0, line=1):
        self.path = path
        self.text = text
        self.position = start
        self.line = line
        self.ahead = None

    def _scan(self):
        while self.position < len(self.text):
            match = _LIBERTY_TOKEN.match(self.text, self.position)
            if not match:
                raise _error(self.path, self.line, f"cannot read Liberty text at {self.text[self.position:self.position + 20]!r}")
            self.position = match.end()
            line = self.line
            self.line += match.group().count("\n")
            if match.lastgroup in ("space", "comment"):
                continue
            return _Token(match.lastgroup, match.group(), line)
        return _Token("end", "", self.line)

    def peek(self):
        if self.ahead is None:
            self.ahead = self._scan()
        return self.ahead

    def take(self):
        token = self.peek()
        self.ahead = None
        return token

    def expect(self, text, after):
        token = self.take()
        if token.text != text or token.kind == "string":
            found = token.text or "end of file"
            raise _error(self.path, token.line, f"expected '{text}' after {after}, found {found!r}")
        return token

    def statement(self, stop=()):
        name = self.take()
        if name.kind != "word":
            found = name.text or "end of file"
            raise _error(self.path, name.line, f"expected an attribute or group name, found {found!r}")
        mark = self.take()

        if mark.text == ":":
            values = []
            while True:
                token = self.peek()
                if token.kind == "end" or token.text in ("}", ";") or token.line != name.line:
                    break
                values.append(self.take().text)
            if not values:
                raise _error(self.path, name.line, f"attribute {name.text} has no value")
            if self.peek().text == ";":
                self.take()
            return "attribute", (name.text, " ".join(values), name.line)

        if mark.text == "(":
            args = []
            while True:
                token = self.take()
                if token.text == ")" and token.kind == "punct":
                    break
                if token.kind == "end" or token.text in ("{", "}", ";", "("):
                    raise _error(self.path, mark.line, f"{name.text} ( has no closing ')'")
                if token.text != ",":
                    args.append(_unquote(token.text))
            if self.peek().text == "{":
                self.take()
                group = _Group(name.text, args, name.line)
                self.body(group, stop)
                return "group", group
            if self.peek().text == ";":
                self.take()
            return "complex", (name.text, args, name.line)

        found = mark.text or "end of file"
        raise _error(self.path, mark.line, f"expected ':' or '(' after {name.text}, found {found!r}")

    def body(self, group, stop=()):
        while True:
            token = self.peek()
            if token.text == "}" and token.kind == "punct":
                self.take()
                return
            if token.kind == "end":
                raise _error(self.path, group.line, f"{group.kind} ({', '.join(group.args)}) is not closed")
            if token.text in stop:
                return
            kind, item = self.statement()
            if kind == "attribute":
                group.attributes.append(item)
            elif kind == "complex":
                group.complex.append(item)
            else:
                group.groups.append(item)


def _read_header(path):
    reader = _LibertyReader(path, _read(path))
    kind, library = reader.statement(stop=("cell",))
    if kind != "group" or library.kind != "library":
        raise _error(path, 1, "file does not start with a library group")
    if len(library.args) != 1:
        raise _error(path, library.line, "library group needs exactly one name")
    return library


# corners

_CORNER_NAME = re.compile(r"([a-z]+)_(\d+)p(\d+)V_(m?)(\d+)C")
_UNIT = re.compile(r"(\d+(?:\.\d*)?|\.\d+)?\s*(f|p|n|u|m|k)?(s|v|a|w|ohm|f)")
_PREFIX = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
_BASE = {"s": "s", "v": "V", "a": "A", "w": "W", "ohm": "ohm", "f": "F"}


@dataclass
class Corner:
    name: str
    section: str
    vdd: float
    temp: float
    lib_path: Path
    header: dict
    operating_conditions: tuple
    thresholds: dict
    units: dict
    scales: dict
    complex_attributes: dict
    delay_axes: tuple


def liberty_corners(folder=None) -> list[str]:
    folder = Path(folder) if folder else _stdcell_dir() / "lib"
    names = sorted(path.stem.removeprefix("sg13g2_stdcell_") for path in folder.glob("sg13g2_stdcell_*.lib"))
    if not names:
        raise _error(folder, None, "no sg13g2_stdcell_*.lib files")
    return names


def unit(text, path, line):
    match = _UNIT.fullmatch(text.strip().lower())
    if not match:
        raise _error(path, line, f"unit {text!r} is not understood")
    count = float(match.group(1)) if match.group(1) else 1.0
    prefix = match.group(2) or ""
    label = prefix + _BASE[match.group(3)]
    if count != 1.0:
        label = match.group(1) + label
    return label, count * _PREFIX[match.group(2)]


def split_corner_name(name):
    match = _CORNER_NAME.fullmatch(name)
    if not match:
        raise KitError(f"corner name {name!r} is not PROCESS_<volts>V_<degrees>C (e.g. typ_1p20V_25C, fast_1p32V_m40C)")
    process, volts, fraction, minus, degrees = match.groups()
    temp = -float(degrees) if minus else float(degrees)
    return process, float(f"{volts}.{fraction}"), temp


def corner(name, path=None, models=None) -> Corner:
    process, vdd, temp = split_corner_name(name)
    path = Path(path) if path else liberty_path(name)
    models = Path(models) if models else _models_dir() / "cornerMOSlv.lib"
    library = _read_header(path)

    if not library.args[0].endswith(name):
        raise _error(path, library.line, f"library {library.args[0]} is not corner {name}")

    if process not in PROCESS:
        known = ", ".join(PROCESS)
        raise _error(path, library.line, f"process word {process!r} of corner {name} is not one of {known}")
    section = f"mos_{PROCESS[process]}"
    if section not in model_corners(models):
        raise _error(path, library.line, f"corner {name} needs section {section}, which {models} does not define")

    def need(attribute):
        value, line = library.attribute(attribute)
        if value is None:
            raise _error(path, library.line, f"library {library.args[0]} has no {attribute}")
        return _unquote(value), line

    def number(attribute):
        value, line = need(attribute)
        try:
            return float(value), line
        except ValueError:
            raise _error(path, line, f"{attribute} {value!r} is not a number") from None

    # thresholds and units
    thresholds = {attribute: number(attribute)[0] for attribute in THRESHOLDS}
    units = {}
    scales = {}
    for quantity, attribute in UNITS.items():
        value, line = need(attribute)
        units[quantity], scales[quantity] = unit(value, path, line)
    capacitance = [item for item in library.complex if item[0] == "capacitive_load_unit"]
    if not capacitance:
        raise _error(path, library.line, f"library {library.args[0]} has no capacitive_load_unit")
    _, args, line = capacitance[0]
    if len(args) != 2:
        raise _error(path, line, "capacitive_load_unit needs (count, unit)")
    units["capacitance"], scales["capacitance"] = unit("".join(args), path, line)

    # nominal point against the corner name
    need("nom_process")
    voltage, line = number("nom_voltage")
    if abs(voltage - vdd) > 1e-6:
        raise _error(path, line, f"nom_voltage {voltage:g} disagrees with corner {name} ({vdd:.2f} V)")
    temperature, line = number("nom_temperature")
    if abs(temperature - temp) > 1e-6:
        raise _error(path, line, f"nom_temperature {temperature:g} disagrees with corner {name} ({temp:g} C)")

    conditions = [group for group in library.groups if group.kind == "operating_conditions"]
    if not conditions:
        raise _error(path, library.line, f"library {library.args[0]} has no operating_conditions group")
    wanted, _ = library.attribute("default_operating_conditions")
    chosen = next((group for group in conditions if wanted and group.args[:1] == [_unquote(wanted)]), conditions[0])
    operating_conditions = (
        chosen.args[0] if chosen.args else "",
        {key: value for key, value, _ in chosen.attributes},
    )

    return Corner(
        name=name,
        section=section,
        vdd=voltage,
        temp=temperature,
        lib_path=path,
        header={key: value for key, value, _ in library.attributes},
        operating_conditions=operating_conditions,
        thresholds=thresholds,
        units=units,
        scales=scales,
        complex_attributes={key: args for key, args, _ in library.complex},
        delay_axes=_delay_axes(library, path),
    )


def _delay_axes(library, path):
    """Index values of the shipped delay template, in the library's units."""
    for group in library.groups:
        if group.kind != "lu_table_template":
            continue
        variables = (group.attribute("variable_1")[0], group.attribute("variable_2")[0])
        if variables != ("input_net_transition", "total_output_net_capacitance"):
            continue
        axes = []
        for index in ("index_1", "index_2"):
            found = [item for item in group.complex if item[0] == index]
            if not found:
                raise _error(path, group.line, f"lu_table_template ({group.args[0]}) has no {index}")
            _, args, line = found[0]
            try:
                axes.append([float(value) for value in " ".join(args).replace(",", " ").split()])
            except ValueError:
                raise _error(path, line, f"{index} of {group.args[0]} is not a list of numbers") from None
        return tuple(axes)
    raise _error(path, library.line, "no lu_table_template over input_net_transition and "
                 "total_output_net_capacitance")


def typical_corner(folder=None) -> str:
    """The Liberty corner whose cell logic is read: the first of the typical process."""
    typical = [name for name in liberty_corners(folder) if PROCESS.get(name.split("_")[0]) == "tt"]
    if not typical:
        raise KitError("no shipped Liberty corner of the typical process")
    return typical[0]


# cell logic

DIRECTIONS = ("input", "output", "inout", "internal")


@dataclass
class CellLogic:
    name: str
    pins: dict
    functions: dict
    line: int
    axes: tuple = None     # index_1 and index_2 of the cell's first cell_rise table, or None
    three_states: dict = field(default_factory=dict)     # output -> the condition that disables it
    capacitances: dict = field(default_factory=dict)     # pin -> (rise, fall) in the library's unit
    ff: dict = None        # the ff group: its two state names under "state", and its attributes
    constraints: list = field(default_factory=list)     # the cell's ConstraintTables


def cell_logic(corner_or_lib_path, cell) -> CellLogic:
    source = corner_or_lib_path
    if isinstance(source, Corner):
        path = source.lib_path
    elif isinstance(source, str) and not source.endswith(".lib"):
        path = liberty_path(source)
    else:
        path = Path(source)
    text = _read(path)

    pattern = re.compile(rf'^[ \t]*cell[ \t]*\([ \t]*"?{re.escape(cell)}"?[ \t]*\)', re.M)
    match = pattern.search(text)
    if not match:
        raise _error(path, None, f"no cell {cell}")
    line = text.count("\n", 0, match.start()) + 1
    _, group = _LibertyReader(path, text, match.start(), line).statement()

    pins = {}
    functions = {}
    three_states = {}
    capacitances = {}
    for pin in group.groups:
        if pin.kind != "pin":
            continue
        direction, direction_line = pin.attribute("direction")
        if direction is None:
            raise _error(path, pin.line, f"pin {', '.join(pin.args)} of {cell} has no direction")
        direction = _unquote(direction)
        if direction not in DIRECTIONS:
            raise _error(path, direction_line, f"direction {direction!r} is not one of {', '.join(DIRECTIONS)}")
        function, _ = pin.attribute("function")
        three_state, _ = pin.attribute("three_state")
        found = []
        for edge in ("rise_capacitance", "fall_capacitance"):
            value, value_line = pin.attribute(edge)
            if value is not None:
                try:
                    found.append(float(_unquote(value)))
                except ValueError:
                    raise _error(path, value_line, f"{edge} {value!r} is not a number") from None
        for name in pin.args:
            pins[name] = direction
            if function is not None:
                functions[name] = _unquote(function)
            if three_state is not None:
                three_states[name] = _unquote(three_state)
            if len(found) == 2:
                capacitances[name] = tuple(found)
    return CellLogic(cell, pins, functions, line, _cell_axes(group, path), three_states, capacitances,
                     _ff(group, cell, path), _constraints(group, cell, path))


FF_ATTRIBUTES = ("next_state", "clocked_on", "clear", "preset", "clear_preset_var1", "clear_preset_var2")


def _ff(cell_group, cell, path):
    """The cell's ff group as {"state": (IQ, IQN), attribute: text}, or None for a cell without one."""
    found = [g for g in cell_group.groups if g.kind == "ff"]
    if not found:
        return None
    if len(found) > 1:
        raise _error(path, found[1].line, f"{cell} has more than one ff group")
    group = found[0]
    if len(group.args) != 2:
        raise _error(path, group.line, f"ff ({', '.join(group.args)}) of {cell} does not name two state variables")
    ff = {"state": tuple(group.args)}
    for key, value, _ in group.attributes:
        if key in FF_ATTRIBUTES:
            ff[key] = _unquote(value)
    for need in ("next_state", "clocked_on"):
        if need not in ff:
            raise _error(path, group.line, f"ff ({', '.join(group.args)}) of {cell} has no {need}")
    return ff


CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


@dataclass(frozen=True)
class ConstraintTable:
    """One constraint table of a shipped cell: its index values (ns), and its values (ns) as the kit
    gives them, index_1 the constrained pin's transition and index_2 the related pin's, which a
    pulse width's table lacks."""
    pin: str
    related: str
    type: str
    table: str
    index_1: tuple
    index_2: tuple
    values: tuple


def _numbers(args, path, line, what):
    try:
        return [float(v) for v in " ".join(args).replace(",", " ").split()]
    except ValueError:
        raise _error(path, line, f"{what} is not a list of numbers") from None


def _constraints(cell, name, path):
    """Every constraint table of a cell group, in the order of the file."""
    found = []
    for pin in (g for g in cell.groups if g.kind == "pin"):
        for timing in (g for g in pin.groups if g.kind == "timing"):
            kind, line = timing.attribute("timing_type")
            if kind is None or _unquote(kind) not in CONSTRAINT_TYPES:
                continue
            related, _ = timing.attribute("related_pin")
            if related is None:
                raise _error(path, timing.line, f"{name} pin {pin.args[0]}: {_unquote(kind)} has no related_pin")
            for table in (g for g in timing.groups if g.kind in CONSTRAINT_TABLES):
                items = {key: (args, at) for key, args, at in table.complex}
                if "index_1" not in items or "values" not in items:
                    raise _error(path, table.line, f"{name} pin {pin.args[0]} {_unquote(kind)} {table.kind} "
                                 "needs index_1 and values")
                index_1 = _numbers(*items["index_1"], path, "index_1")
                index_2 = _numbers(*items["index_2"], path, "index_2") if "index_2" in items else []
                values = _numbers(*items["values"], path, "values")
                if len(values) != len(index_1) * max(1, len(index_2)):
                    raise _error(path, items["values"][1], f"{name} pin {pin.args[0]} {_unquote(kind)} {table.kind} "
                                 f"holds {len(values)} values for {len(index_1)} x {max(1, len(index_2))} indices")
                rows = [tuple(values[i * len(index_2):(i + 1) * len(index_2)]) for i in range(len(index_1))] \
                    if index_2 else [tuple(values)]
                for pin_name in pin.args:
                    found.append(ConstraintTable(pin_name, _unquote(related), _unquote(kind), table.kind,
                                                 tuple(index_1), tuple(index_2), tuple(rows)))
    return found


def _cell_axes(cell, path):
    for pin in cell.groups:
        for timing in (g for g in pin.groups if g.kind == "timing"):
            for table in (g for g in timing.groups if g.kind == "cell_rise"):
                axes = []
                for index in ("index_1", "index_2"):
                    found = [item for item in table.complex if item[0] == index]
                    if not found:
                        break
                    _, args, line = found[0]
                    try:
                        axes.append([float(v) for v in " ".join(args).replace(",", " ").split()])
                    except ValueError:
                        raise _error(path, line, f"{index} is not a list of numbers") from None
                if len(axes) == 2:
                    return tuple(axes)
    return None


# cdl netlist

class Device(NamedTuple):
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict


@dataclass
class CdlCell:
    name: str
    ports: list
    directions: dict
    devices: list

    def subckt(self) -> str:
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for device in self.devices:
            values = " ".join(f"{key}={value}" for key, value in device.params.items())
            nodes = f"{device.drain} {device.gate} {device.source} {device.bulk}"
            lines.append(f"X{device.name} {nodes} {device.model} {values}".rstrip())
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def _device(text, path, number):
    words = re.sub(r"\s*=\s*", "=", text).split()
    name = words[0]
    if name[0].upper() != "M":
        raise _error(path, number, f"device {name}: letter {name[0]} is not handled, only MOS (M) devices are converted")
    positional = []
    for word in words:
        if "=" in word:
            break
        positional.append(word)
    if len(positional) < 6:
        raise _error(path, number, f"device {name} needs drain, gate, source, bulk and model, found {len(positional) - 1} fields")

    params = {}
    for word in words[6:]:
        key, mark, value = word.partition("=")
        if not mark or not key:
            raise _error(path, number, f"device {name}: {word!r} is not name=value")
        try:
            spice_number(value)
        except ValueError:
            raise _error(path, number, f"device {name}: {key}={value!r} is not a SPICE number") from None
        key = key.lower()
        if key in MOS_PARAMS:
            params[key] = value
        elif key not in GEOMETRY_PARAMS:
            raise _error(path, number, f"device {name}: parameter {key} is not passed to the model")
    return Device(name, *positional[1:6], params)


def cdl_cell(cell, path=None) -> CdlCell:
    path = Path(path) if path else _stdcell_dir() / "cdl" / "sg13g2_stdcell.cdl"
    lines = _logical_lines(_read(path).splitlines(), path)

    start = None
    for index, (number, text) in enumerate(lines):
        words = text.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            start = index
            break
    if start is None:
        raise _error(path, None, f"no .SUBCKT {cell}")
    head_line, head = lines[start]
    ports = head.split()[2:]
    for port in ports:
        if "=" in port:
            raise _error(path, head_line, f"subcircuit parameter {port} is not handled")

    directions = {}
    devices = []
    for number, text in lines[start + 1:]:
        upper = text.upper()
        if upper.startswith("*.PININFO"):
            for entry in text.split()[1:]:
                pin, mark, letter = entry.rpartition(":")
                if not mark or not pin or letter.upper() not in ("I", "O", "B"):
                    raise _error(path, number, f"pin info {entry!r} is not PIN:I, PIN:O or PIN:B")
                directions[pin] = letter.upper()
        elif text.startswith("*"):
            continue
        elif upper.split()[0] == ".ENDS":
            return CdlCell(cell, ports, directions, devices)
        elif text.startswith("."):
            raise _error(path, number, f"{text.split()[0]} inside cell {cell}")
        else:
            devices.append(_device(text, path, number))
    raise _error(path, head_line, f"cell {cell} has no .ENDS")


# layout area

def cell_area(cell, lef=None) -> float:
    path = Path(lef) if lef else _stdcell_dir() / "lef" / "sg13g2_stdcell.lef"
    start = None
    for number, text in enumerate(_read(path).splitlines(), 1):
        words = text.split("#")[0].split()
        if not words:
            continue
        if start is None:
            if words[0] == "MACRO" and len(words) > 1 and words[1] == cell:
                start = number
            continue
        if words[0] == "SIZE":
            if len(words) < 4 or words[2] != "BY":
                raise _error(path, number, "expected SIZE W BY H ;")
            try:
                width, height = float(words[1]), float(words[3])
            except ValueError:
                raise _error(path, number, f"SIZE {words[1]} BY {words[3]} is not a pair of numbers") from None
            return round(width * height, 6)
        if words[0] == "END" and words[1:2] == [cell]:
            break
    if start is None:
        raise _error(path, None, f"no MACRO {cell}")
    raise _error(path, start, f"MACRO {cell} has no SIZE")

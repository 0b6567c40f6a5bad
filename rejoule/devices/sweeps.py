import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..liberty import kit
from ..spice import run

# table grid, in V
VGS_STOP = 1.65
VGS_STEP = 0.01
VDS_STOP = 1.65
VDS_STEP = 0.025

# drain points added inside the first 25 mV interval, because the subthreshold drain factor
# 1 - exp(-Vds/(kT/q)) bends so sharply there that linear interpolation at 12.5 mV reads about
# a fifth low (reports/fits.md)
FINE_STOP = VDS_STEP
FINE_STEP = 0.0025

# model sections that no Liberty corner names are swept at this temperature
SECTION_TEMP = 25.0

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
REFERENCE_W = 1.0e-6
REFERENCE_L = 0.13e-6
REFERENCE_NG = 1
WIDTH_CELL = "sg13g2_inv_1"

HEAD = re.compile(r"\*\s*rejoule Id table\s+(.*)$")
FIELD = re.compile(r"(\w+)=(\S+)")


class DeviceError(Exception):
    pass


@dataclass(frozen=True)
class DeviceCorner:
    section: str
    temp: float         # C
    vdd: float          # V, the supply at which DIBL and the off-currents are taken

    @property
    def name(self):
        sign = "m" if self.temp < 0 else ""
        return f"{self.section}_{sign}{abs(self.temp):g}C"

    @property
    def models(self):
        return f".lib cornerMOSlv.lib {self.section}\n.temp {self.temp:g}\n"


@dataclass(frozen=True)
class Device:
    model: str
    w: float            # m, the whole device
    l: float            # m
    ng: int

    @property
    def polarity(self):
        return MODELS[self.model]

    @property
    def name(self):
        return f"{self.model}_w{micron(self.w)}_l{micron(self.l)}"

    @property
    def squares(self):
        return self.w / self.l

    @classmethod
    def from_cdl(cls, device, cell):
        """The size of a kit.Device of a CDL cell."""
        if device.model not in MODELS:
            raise DeviceError(f"{cell} device {device.name} is a {device.model}, which is not swept")
        try:
            return cls(device.model, kit.spice_number(device.params["w"]), kit.spice_number(device.params["l"]),
                       int(kit.spice_number(device.params.get("ng", "1"))))
        except KeyError as missing:
            raise DeviceError(f"{cell} device {device.name} has no {missing.args[0]}") from None


def micron(length):
    return f"{length * 1e6:.2f}".replace(".", "p")


def thermal_voltage(temp):
    return 8.617333262e-5 * (temp + 273.15)


# corners and devices

def nominal_vdd(folder=None):
    """The supply of the typical Liberty corner, at which every device corner is judged."""
    _, vdd, _ = kit.split_corner_name(kit.typical_corner(folder))
    return vdd


def device_corners(models=None, liberty_folder=None) -> list[DeviceCorner]:
    """Every model section at 25 C, then each section and temperature of a Liberty corner."""
    sections = kit.model_corners(models)
    vdd = nominal_vdd(liberty_folder)
    corners = [DeviceCorner(section, SECTION_TEMP, vdd) for section in sections]
    for name in kit.liberty_corners(liberty_folder):
        process, _, temp = kit.split_corner_name(name)
        if process not in kit.PROCESS:
            raise DeviceError(f"Liberty corner {name}: process word {process!r} is not one of {', '.join(kit.PROCESS)}")
        section = f"mos_{kit.PROCESS[process]}"
        if section not in sections:
            raise DeviceError(f"Liberty corner {name} needs model section {section}, which cornerMOSlv.lib does not define")
        found = DeviceCorner(section, temp, vdd)
        if found not in corners:
            corners.append(found)
    return corners


def device_corner(name, models=None, liberty_folder=None) -> DeviceCorner:
    corners = device_corners(models, liberty_folder)
    for found in corners:
        if found.name == name:
            return found
    known = ", ".join(found.name for found in corners)
    raise DeviceError(f"{name!r} is not a device corner (known: {known})")


def devices(cdl=None) -> list[Device]:
    """Both models at the reference size, then at the widths of the width cell's devices."""
    found = [Device(model, REFERENCE_W, REFERENCE_L, REFERENCE_NG) for model in MODELS]
    for device in kit.cdl_cell(WIDTH_CELL, cdl).devices:
        sized = Device.from_cdl(device, WIDTH_CELL)
        if sized not in found:
            found.append(sized)
    return found


# sweeps

def idvds_deck(device, corner_name, models):
    if device.polarity == "n":
        drain, gate = "vds d 0 0", "vgs g 0 0"
    else:
        drain, gate = "vds 0 d 0", "vgs 0 g 0"
    text = run.render("idvds.sp", device=device.name, corner=corner_name, models=models.rstrip("\n"),
                      drain_source=drain, gate_source=gate, model=device.model,
                      w=f"{device.w:.6g}", l=f"{device.l:.6g}", ng=device.ng,
                      vds_stop=f"{VDS_STOP:g}", vds_step=f"{VDS_STEP:g}",
                      vgs_stop=f"{VGS_STOP:g}", vgs_step=f"{VGS_STEP:g}",
                      fine_stop=f"{FINE_STOP:g}", fine_step=f"{FINE_STEP:g}")
    return run.Deck(f"devices/{corner_name}/{device.name}", text, [None, None])


def axis(stop, step):
    count = int(round(stop / step))
    return np.round(np.arange(count + 1) * step, 9)


@dataclass
class Table:
    """Drain current over gate and drain voltage (PMOS: Vsg and Vsd), in A."""
    device: Device
    corner: str
    temp: float
    vdd: float
    vgs: np.ndarray
    vds: np.ndarray
    current: np.ndarray     # [vgs, vds]

    def column(self, vds):
        index = np.flatnonzero(np.isclose(self.vds, vds, rtol=0, atol=1e-9))
        if not index.size:
            raise DeviceError(f"{self.device.name} at {self.corner}: Vds {vds:g} V is not on the table's axis")
        return self.current[:, index[0]]

    def at(self, vgs, vds):
        rows = np.flatnonzero(np.isclose(self.vgs, vgs, rtol=0, atol=1e-9))
        if not rows.size:
            raise DeviceError(f"{self.device.name} at {self.corner}: Vgs {vgs:g} V is not on the table's axis")
        return float(self.column(vds)[rows[0]])


def _grid(plot, vgs, vds, where):
    drain = np.abs(plot["v(d)"].real)
    gate = np.abs(plot["v(g)"].real)
    current = -plot["i(vds)"].real
    shape = (len(vgs), len(vds))
    if drain.size != shape[0] * shape[1]:
        raise DeviceError(f"{where}: {drain.size} sweep points, expected {shape[0]} x {shape[1]}")
    drain, gate, current = (values.reshape(shape) for values in (drain, gate, current))
    if not (np.allclose(drain, vds[None, :], rtol=0, atol=1e-6) and np.allclose(gate, vgs[:, None], rtol=0, atol=1e-6)):
        raise DeviceError(f"{where}: the sweep's voltages are not the table's grid")
    if not np.isfinite(current).all():
        raise DeviceError(f"{where}: the sweep holds a current that is not finite")
    return current


def table_from_result(result, device, corner):
    """The coarse and the fine sweep of one deck, joined on one drain axis."""
    vgs = axis(VGS_STOP, VGS_STEP)
    coarse_vds = axis(VDS_STOP, VDS_STEP)
    fine_vds = axis(FINE_STOP, FINE_STEP)
    coarse = _grid(result.plot(0), vgs, coarse_vds, f"{result.deck.name} coarse sweep")
    fine = _grid(result.plot(1), vgs, fine_vds, f"{result.deck.name} fine sweep")
    # the fine sweep ends on the coarse sweep's second column, where both must agree
    if not np.allclose(fine[:, -1], coarse[:, 1], rtol=1e-6, atol=1e-15):
        raise DeviceError(f"{result.deck.name}: the two sweeps disagree at Vds {FINE_STOP:g} V")
    vds = np.concatenate([fine_vds[:-1], coarse_vds[1:]])
    current = np.concatenate([fine[:, :-1], coarse[:, 1:]], axis=1)
    return Table(device, corner.name, corner.temp, corner.vdd, vgs, vds, current)


def sweep(corner, models, jobs, build, device_list=None):
    """Id tables of every device at one corner, keyed by device name."""
    device_list = device_list or devices()
    decks = [idvds_deck(device, corner.name, models) for device in device_list]
    results, tally = run.run_decks(decks, jobs, build, f"devices {corner.name}: ")
    tables = {}
    for device, result in zip(device_list, results):
        try:
            tables[device.name] = table_from_result(result, device, corner)
        except run.RunError as error:
            raise DeviceError(f"{device.name} at {corner.name}: {error}") from None
    return tables, tally


def op_check(corner, models, tables, jobs, build, device_list=None):
    device_list = device_list or devices()
    deck, saves = op_deck(device_list, corner.name, models, corner.vdd)
    (result,), tally = run.run_decks([deck], jobs, build, f"devices {corner.name} op: ")
    try:
        return op_errors(result, saves, tables, device_list), tally
    except run.RunError as error:
        raise DeviceError(f"op check at {corner.name}: {error}") from None


# one entry of each table by .op, with the pmos source at the supply rather than turned round

OP_VGS = 0.6
OP_LIMIT = 1e-4     # both are DC solutions at the same tolerances


def check_op(errors):
    for name, error in errors.items():
        if not error <= OP_LIMIT:
            raise DeviceError(f"{name}: the table differs from the .op by {100 * error:.3g}%, past {100 * OP_LIMIT:g}%")


def op_deck(device_list, corner_name, models, vdd):
    lines = []
    saves = []
    for index, device in enumerate(device_list):
        size = f"{device.model} w={device.w:.6g} l={device.l:.6g} ng={device.ng}"
        if device.polarity == "n":
            lines += [f"v_drain{index} drain{index} 0 {vdd:g}", f"v_gate{index} gate{index} 0 {OP_VGS:g}",
                      f"x{index} drain{index} gate{index} 0 0 {size}"]
            saves.append(f"i(v_drain{index})")
        else:
            lines += [f"v_source{index} source{index} 0 {vdd:g}", f"v_gate{index} gate{index} 0 {vdd - OP_VGS:g}",
                      f"x{index} 0 gate{index} source{index} source{index} {size}"]
            saves.append(f"i(v_source{index})")
    text = run.render("idop.sp", corner=corner_name, models=models.rstrip("\n"), instances="\n".join(lines),
                      saves=" ".join(saves))
    return run.Deck(f"devices/{corner_name}/op", text, [None]), saves


def op_errors(result, saves, tables, device_list):
    """Relative difference of each table's entry at Vgs 0.6 V and Vds VDD from the .op."""
    plot = result.plot(0)
    errors = {}
    for device, name in zip(device_list, saves):
        direct = -float(plot[name].real[0])
        table = tables[device.name]
        errors[device.name] = abs(table.at(OP_VGS, table.vdd) - direct) / abs(direct)
    return errors


# table2D text files

def write_table(path, table):
    device = table.device
    lines = [
        f"* rejoule Id table device={device.model} w={device.w:.6g} l={device.l:.6g} ng={device.ng} "
        f"corner={table.corner} temp={table.temp:g} vdd={table.vdd:g}",
        "* drain current in A; x is Vds and y is Vgs in V (Vsd and Vsg for pmos)",
        "* number of columns (x)",
        str(len(table.vds)),
        "* number of rows (y)",
        str(len(table.vgs)),
        "* x horizontal (column) address values",
        " ".join(f"{value:.6g}" for value in table.vds),
        "* y vertical (row) address values",
        " ".join(f"{value:.6g}" for value in table.vgs),
        "* table with output data (horizontally addressed by x, vertically by y)",
    ]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in table.current]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def read_table(path) -> Table:
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DeviceError(f"{path}: no Id table") from None
    head = HEAD.match(lines[0]) if lines else None
    if not head:
        raise DeviceError(f"{path}:1: not a rejoule Id table (no '* rejoule Id table' line)")
    fields = dict(FIELD.findall(head.group(1)))
    missing = [key for key in ("device", "w", "l", "ng", "corner", "temp", "vdd") if key not in fields]
    if missing:
        raise DeviceError(f"{path}:1: the head line lacks {', '.join(missing)}")
    if fields["device"] not in MODELS:
        raise DeviceError(f"{path}:1: device {fields['device']} is not one of {', '.join(MODELS)}")

    words = []
    for number, text in enumerate(lines, 1):
        if text.lstrip().startswith("*"):
            continue
        words += [(number, word) for word in text.split()]

    position = 0

    def take(count, what):
        nonlocal position
        if position + count > len(words):
            raise DeviceError(f"{path}: the file ends inside the {what}")
        chunk = words[position:position + count]
        position += count
        values = []
        for number, word in chunk:
            try:
                value = float(word)
            except ValueError:
                raise DeviceError(f"{path}:{number}: {word!r} in the {what} is not a number") from None
            if not math.isfinite(value):
                raise DeviceError(f"{path}:{number}: {word} in the {what} is not finite")
            values.append(value)
        return np.array(values)

    columns, rows = take(1, "column count")[0], take(1, "row count")[0]
    if columns != int(columns) or rows != int(rows) or columns < 2 or rows < 2:
        raise DeviceError(f"{path}: counts {columns:g} and {rows:g} are not two whole numbers of at least 2")
    columns, rows = int(columns), int(rows)
    vds = take(columns, "x addresses")
    vgs = take(rows, "y addresses")
    current = take(rows * columns, "table").reshape(rows, columns)
    if position != len(words):
        number, word = words[position]
        raise DeviceError(f"{path}:{number}: {len(words) - position} values past the table, from {word!r}")
    for name, values in (("x", vds), ("y", vgs)):
        if not (np.diff(values) > 0).all():
            raise DeviceError(f"{path}: the {name} addresses do not rise")
        if values[0] != 0:
            raise DeviceError(f"{path}: the {name} addresses do not start at 0, which ngspice needs for its .op")
    try:
        device = Device(fields["device"], float(fields["w"]), float(fields["l"]), int(fields["ng"]))
        temp, vdd = float(fields["temp"]), float(fields["vdd"])
    except ValueError as error:
        raise DeviceError(f"{path}:1: {error}") from None
    return Table(device, fields["corner"], temp, vdd, vgs, vds, current)


def table_path(build, corner_name, device_name):
    return Path(build) / "devices" / corner_name / f"{device_name}.table"

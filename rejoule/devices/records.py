import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import fits, subthreshold
from .fits import FitError
from .floor import Floor
from .sweeps import MODELS, Device, DeviceError, Table

# the records with drain terms are scored at a drain voltage that no fit sees, below VT - 0.1 V
# for the subthreshold record and above VT + 0.1 V for the record with drain, VT being each
# record's own; the diagonal record is scored on the diagonal at the Liberty supplies it skipped
HELD_OUT = fits.HELD_OUT
HELD_OUT_MARGIN = 0.1
HELD_OUT_LIMIT = 0.10


@dataclass
class Score:
    region: str         # "below" or "above" at HELD_OUT, or "diagonal"
    points: int
    median: float       # relative
    worst: float
    worst_vgs: float    # on the diagonal, the supply

    def describe(self):
        if self.region == "diagonal":
            return f"on the diagonal at the Liberty supplies: worst {100 * self.worst:.1f}% at {self.worst_vgs:.2f} V"
        return (f"at Vds {HELD_OUT:g} V {self.region} VT {'-' if self.region == 'below' else '+'} {HELD_OUT_MARGIN:g} V: "
                f"worst {100 * self.worst:.1f}% at Vgs {self.worst_vgs:.2f} V")

    @property
    def missed(self):
        return not self.worst <= HELD_OUT_LIMIT


@dataclass
class Record:
    table: Table
    floor: Floor
    fits: dict
    slope: fits.Fit
    slope_error: float = math.nan
    slope_expected: float = math.nan
    held_out: dict = field(default_factory=dict)    # record name -> Score

    @property
    def misses(self):
        """Fits that did not converge or ended on a bound, and a slope that could not be taken."""
        found = [f"{name}: {fit.miss}" for name, fit in self.fits.items() if fit.miss]
        if self.slope.miss and not self.slope.listed:
            found.append(f"slope: {self.slope.miss}")
        if not found and not self.slope.listed and not math.isfinite(self.slope_error):
            found.append("slope invariant: not computed")
        return found

    @property
    def listed(self):
        """Misses that stand in the pending list with their figures."""
        found = [f"slope: {self.slope.miss}"] if self.slope.listed else []
        found += [f"{name} {score.describe()}, past {100 * HELD_OUT_LIMIT:g}%"
                  for name, score in self.held_out.items() if score.missed]
        return found

    def channel(self):
        return subthreshold.channel_of(self.fits["subthreshold"], self.table)


def fit_table(table: Table, floor: Floor, corner_volts) -> Record:
    record = Record(table, floor, {"alpha_power": fits.alpha_power(table, corner_volts),
                                   "alpha_drain": fits.alpha_drain(table, corner_volts),
                                   "subthreshold": subthreshold.subthreshold(table, floor)},
                    subthreshold.slope(table, floor))
    try:
        record.slope_error, record.slope_expected = subthreshold.slope_error(record.slope, record.fits["subthreshold"],
                                                                             table.temp)
    except FitError:
        pass
    record.held_out = held_out(record, corner_volts)
    return record


def score(predicted, measured, gate, region):
    if not gate.size:
        where = "on the diagonal at a Liberty supply" if region == "diagonal" else f"{region} the record's VT at Vds {HELD_OUT:g} V"
        raise FitError(f"no table points {where}")
    error = np.abs(np.asarray(predicted) / measured - 1)
    worst = int(np.argmax(error))
    return Score(region, int(gate.size), float(np.median(error)), float(error[worst]), float(gate[worst]))


def held_out(record: Record, corner_volts):
    """Each record's Id where no fit looked, against the table; a record that missed is left out.

    The records with drain terms are read at HELD_OUT. The diagonal record has no drain term and
    claims nothing off the diagonal, so it is read on the diagonal at the supplies its fit left
    out for lying near a Liberty corner voltage.
    """
    table = record.table
    column = table.column(HELD_OUT)
    found = {}
    sub = record.fits["subthreshold"]
    if not sub.miss:
        channel = record.channel()
        chosen = table.vgs <= channel.threshold(HELD_OUT) - HELD_OUT_MARGIN
        predicted = channel.current(table.vgs[chosen], HELD_OUT) + record.floor.total(HELD_OUT)
        found["subthreshold"] = score(predicted, column[chosen], table.vgs[chosen], "below")
    diagonal = record.fits["alpha_power"]
    if not diagonal.miss:
        supplies = np.array(fits.corner_supplies(table, corner_volts, fits.vtcc(table, table.vdd)))
        measured = np.array([table.at(volts, volts) for volts in supplies])
        found["alpha_power"] = score(fits.alpha_current(diagonal.values, supplies), measured, supplies, "diagonal")
    drain = record.fits["alpha_drain"]
    if not drain.miss:
        chosen = table.vgs >= drain.values["vt"] + HELD_OUT_MARGIN
        found["alpha_drain"] = score(fits.drain_current(drain.values, table.vgs[chosen], HELD_OUT), column[chosen],
                                     table.vgs[chosen], "above")
    return found


# record files

def _toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if not math.isfinite(value):
        raise FitError(f"{value} cannot be written to a record")
    return f"{value:.9g}"


def _fit_lines(name, fit):
    lines = ["", f"[{name}]"]
    if fit.miss:
        lines.append(f"miss = {_toml_value(fit.miss)}")
    for key, value in fit.values.items():
        lines.append(f"{key} = {_toml_value(value)}")
    lines.append(f"points = {fit.points}")
    if math.isfinite(fit.rms):
        lines.append(f"rms_residual_pct = {_toml_value(fit.rms)}")
        lines.append(f"worst_residual_pct = {_toml_value(fit.worst)}")
    for key, value in fit.extra.items():
        lines.append(f"{key} = {_toml_value(value)}")
    return lines


def record_text(record: Record, command):
    table = record.table
    device = table.device
    floor = record.floor
    lines = [
        f"# generated by {command}; do not edit",
        f"device = {_toml_value(device.model)}",
        f"w_um = {_toml_value(device.w * 1e6)}",
        f"l_um = {_toml_value(device.l * 1e6)}",
        f"ng = {device.ng}",
        f"corner = {_toml_value(table.corner)}",
        f"temp_c = {_toml_value(table.temp)}",
        f"vdd = {_toml_value(table.vdd)}",
        "",
        "[floor]",
        f"drains_v = {_toml_value(floor.drains)}",
        f"gate_a = {_toml_value(floor.gate)}",
        f"junction_a = {_toml_value(floor.junction)}",
        f"gate_on_a = {_toml_value(floor.gate_on)}",
        f"gate_on_a_per_um2 = {_toml_value(floor.gate_on_per_area * 1e-12)}",
        f"gate_channel_v = {_toml_value(floor.channel_volts)}",
        f"gate_channel_a = {_toml_value(floor.gate_channel)}",
    ]
    for name, fit in record.fits.items():
        lines += _fit_lines(name, fit)
    lines += _fit_lines("slope", record.slope)
    lines += ["", "[slope_invariant]"]
    if math.isfinite(record.slope_error):
        lines.append(f"s_from_n = {_toml_value(record.slope_expected)}")
        lines.append(f"error_pct = {_toml_value(100 * record.slope_error)}")
    else:
        lines.append('miss = "no slope or no n to compare"')
    for name, found in record.held_out.items():
        where = [] if found.region == "diagonal" else [f"vds = {_toml_value(HELD_OUT)}"]
        lines += ["", f"[held_out.{name}]"] + where + [f"region = {_toml_value(found.region)}",
                  f"points = {found.points}", f"median_error_pct = {_toml_value(100 * found.median)}",
                  f"worst_error_pct = {_toml_value(100 * found.worst)}", f"worst_vgs = {_toml_value(found.worst_vgs)}"]
    return "\n".join(lines) + "\n"


@dataclass
class Leakage:
    """What a record file gives the cells' leakage: the channel and the floor of one device."""
    device: Device
    corner: str
    channel: subthreshold.Channel
    floor: Floor


def read_record(path) -> Leakage:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise FitError(f"{path}: no record") from None
    except tomllib.TOMLDecodeError as error:
        raise FitError(f"{path}: not a record ({error})") from None
    try:
        if data["device"] not in MODELS:
            raise FitError(f"{path}: device {data['device']!r} is not one of {', '.join(MODELS)}")
        device = Device(data["device"], data["w_um"] * 1e-6, data["l_um"] * 1e-6, data["ng"])
        floor = data["floor"]
        found = Floor(device, tuple(floor["drains_v"]), tuple(floor["gate_a"]), tuple(floor["junction_a"]),
                      floor["gate_on_a"], tuple(floor["gate_channel_v"]), tuple(floor["gate_channel_a"]))
        sub = data["subthreshold"]
        if "miss" in sub:
            raise FitError(f"{path}: the subthreshold record missed ({sub['miss']})")
        values = {key: sub[key] for key in ("vt0", "n", "eta", "vk", "n1") if key in sub}
        for key in ("vt0", "n", "eta"):
            if not isinstance(values.get(key), (int, float)):
                raise FitError(f"{path}: [subthreshold] {key} is missing or not a number")
        channel = subthreshold.Channel.from_values(values, fits.VTCC_CURRENT * device.squares, data["vdd"],
                                                   data["temp_c"])
        return Leakage(device, data["corner"], channel, found)
    except KeyError as missing:
        raise FitError(f"{path}: the record has no {missing.args[0]}") from None
    except (TypeError, DeviceError) as error:
        raise FitError(f"{path}: {error}") from None

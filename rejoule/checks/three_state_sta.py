import argparse
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from ..cells import characterise, states, timing, tristate
from ..cells.cell import CharacteriseError, load_cell
from ..cells.session import Session
from ..liberty import kit, writer
from ..liberty.tables import ENERGY_FLOOR, ENERGY_SHARE, TIMING_FLOOR, TIMING_SHARE
from ..liberty.tables import TableError
from ..spice import run
from ..spice.measure import MeasureError
from . import bench
from .bench import GateError

CELL = "sg13g2_ebufn_2"
OUTPUT = "Z"
SCRIPT = Path(__file__).resolve().parents[2] / "sta" / "ebufn_2_dcalc.tcl"
STA_TIMEOUT = 300           # s

# one point on the grid, and one between points in different intervals of the two axes, the slew
# in its last interval
ON_GRID = (0.174, 0.0468)   # ns, external pF
BETWEEN = (2.2, 0.15)
UNLOADED_SLEW = 0.174       # ns, of the set_load 0 run

# bounds: the larger of a share of the direct value and a floor
LOAD_FLOOR = 1e-18          # F, the last digit OpenSTA prints of a load in pF at -digits 6

# OpenSTA's output transition of each arc: the table edge, and the A level of the three-state
# run behind it (Z1 and 1Z come from A high, Z0 and 0Z from A low)
TRANSITIONS = {"^": ("rise", None), "v": ("fall", None), "Z1": ("rise", True), "Z0": ("fall", False),
               "0Z": ("rise", False), "1Z": ("fall", True)}
ARCS = ("A ^ -> Z ^", "A v -> Z v", "TE_B v -> Z Z1", "TE_B v -> Z Z0", "TE_B ^ -> Z 0Z", "TE_B ^ -> Z 1Z")
RISE_TABLES = ("cell_rise", "rise_transition", "rise_power")
FALL_TABLES = ("cell_fall", "fall_transition", "fall_power")

NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
LINES = [
    ("point", rf"rejoule point ({NUMBER}) ({NUMBER})"),
    ("done", r"rejoule done"),
    ("library", r"Library: (\S+)"),
    ("cell", r"Cell: (\S+)"),
    ("sense", r"Arc sense: \w+"),
    ("type", r"Arc type: [\w ]+"),
    ("arc", r"\w+ (?:\^|v) -> \w+ (?:\^|v|0Z|1Z|Z0|Z1)"),
    ("pvt", rf"P = {NUMBER} V = {NUMBER} T = {NUMBER}"),
    ("slew_axis", rf"-+ input_net_transition = ({NUMBER})"),
    ("load_axis", rf"\|\s+total_output_net_capacitance = ({NUMBER})"),
    ("index", rf"\|(?:\s+{NUMBER})+"),
    ("rule", r"v\s+-+"),
    ("row", rf"{NUMBER} \|(?:\s+{NUMBER})+"),
    ("table", rf"Table value = {NUMBER}"),
    ("scale", r"PVT scale factor = 1(?:\.0*)?"),
    ("delay", rf"Delay = ({NUMBER})"),
    ("slew", rf"Slew = ({NUMBER})"),
    ("driver", rf"Driver waveform slew = {NUMBER}"),
    ("dots", r"\.+"),
    ("blank", r""),
]
PATTERNS = [(kind, re.compile(pattern)) for kind, pattern in LINES]


class CheckError(Exception):
    pass


@dataclass
class Reading:
    """One arc as OpenSTA reads it at one point (pF, ns)."""
    load: float
    delay: float
    slew: float


@dataclass
class Row:
    ratio: float
    point: tuple        # (slew ns, external load pF)
    arc: str            # OpenSTA's arc, or the internal_power group
    quantity: str
    reading: float      # OpenSTA's value, or the written table's at the total capacitance (SI)
    direct: float       # ngspice's, or the load OpenSTA must see


# OpenSTA

def _classify(line):
    for kind, pattern in PATTERNS:
        match = pattern.fullmatch(line)
        if match:
            return kind, match
    return None, None


def parse_dcalc(text, library_name):
    """{(slew ns, load pF): {arc: Reading}} from the output of sta/ebufn_2_dcalc.tcl; any line it
    does not know fails, as does a warning, a missing arc or a missing end marker."""
    points, point, arc, done = {}, None, None, False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        where = f"OpenSTA's output line {number}"
        if re.match(r"\s*(Warning|Error)\b", line):
            raise CheckError(f"{where}: {line}")
        kind, match = _classify(line)
        if kind is None:
            raise CheckError(f"{where} is not understood: {line!r}")
        if done and kind != "blank":
            raise CheckError(f"{where} follows the end marker: {line!r}")
        if kind == "point":
            point = (float(match.group(1)), float(match.group(2)))
            if point in points:
                raise CheckError(f"{where}: point {point} is reported twice")
            points[point], arc = {}, None
        elif kind == "done":
            done = True
        elif kind == "library" and match.group(1) != library_name:
            raise CheckError(f"{where}: library {match.group(1)}, not {library_name}")
        elif kind == "cell" and match.group(1) != CELL:
            raise CheckError(f"{where}: cell {match.group(1)}, not {CELL}")
        elif kind == "arc":
            if point is None:
                raise CheckError(f"{where}: arc {line} before any point")
            if line in points[point]:
                raise CheckError(f"{where}: arc {line} is reported twice at {point}")
            arc = points[point][line] = {"loads": []}
        elif kind in ("slew_axis", "load_axis", "delay", "slew"):
            if arc is None:
                raise CheckError(f"{where}: {line!r} outside an arc")
            value = float(match.group(1))
            if kind == "slew_axis" and not math.isclose(value, point[0], abs_tol=1e-6):
                raise CheckError(f"{where}: input transition {value:g} ns at the point of {point[0]:g} ns")
            if kind == "load_axis":
                arc["loads"].append(value)
            elif kind in ("delay", "slew"):
                if kind in arc:
                    raise CheckError(f"{where}: a second {kind} in one arc")
                arc[kind] = value
    if not done:
        raise CheckError("OpenSTA's output ends before its end marker")
    if not points:
        raise CheckError("OpenSTA's output holds no point")
    readings = {}
    for point, arcs in points.items():
        if sorted(arcs) != sorted(ARCS):
            raise CheckError(f"OpenSTA reported arcs {sorted(arcs)} at {point}, not {sorted(ARCS)}")
        readings[point] = {}
        for label, found in arcs.items():
            if "delay" not in found or "slew" not in found or len(found["loads"]) != 2 or \
                    found["loads"][0] != found["loads"][1]:
                raise CheckError(f"OpenSTA's {label} at {point} lacks a delay, a slew or one load for both")
            readings[point][label] = Reading(found["loads"][0], found["delay"], found["slew"])
    return readings


def opensta(library, points):
    """OpenSTA's reading of Z's arcs at each (slew ns, external load pF)."""
    if shutil.which("sta") is None:
        raise CheckError("sta is not on PATH")
    if not Path(library).is_file():
        raise CheckError(f"{library} does not exist")
    environment = dict(os.environ, REJOULE_LIBRARY=str(Path(library).resolve()),
                       REJOULE_POINTS=" ".join(f"{slew:g} {load:g}" for slew, load in points))
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(SCRIPT)],
                                env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=STA_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CheckError(f"sta did not finish {SCRIPT.name} in {STA_TIMEOUT} s") from None
    if result.returncode != 0 or result.stderr.strip():
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise CheckError(f"sta {SCRIPT.name} exited {result.returncode}: {tail}")
    return result.stdout


def sta_version():
    result = subprocess.run(["sta", "-version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return result.stdout.strip() or "unknown"


# the written library

def written(path, cell):
    """Z's rise and fall capacitance (F) and its internal_power groups, each with the states of its
    direct runs; every table of Z must be indexed by the external loads plus Z's own capacitance."""
    group = bench.library_cell(bench.read_library(path), CELL, path)
    pins = [pin for pin in group.get_groups("pin") if bench.text(pin.args[0] if pin.args else "") == OUTPUT]
    if len(pins) != 1:
        raise CheckError(f"{path}: {CELL} has {len(pins)} pins {OUTPUT}")
    pin = pins[0]
    caps = {}
    for name in ("rise_capacitance", "fall_capacitance"):
        try:
            caps[name] = float(pin.get(name)) * 1e-12
        except (TypeError, ValueError):
            raise CheckError(f"{path}: {CELL} pin {OUTPUT} has no {name}") from None
    for kind in ("timing", "internal_power"):
        for entry in pin.get_groups(kind):
            where = f"{path}: {CELL} pin {OUTPUT} {kind} from {bench.text(entry.get('related_pin'))}"
            for name in RISE_TABLES + FALL_TABLES:
                if entry.get_groups(name):
                    cap = caps["rise_capacitance" if name in RISE_TABLES else "fall_capacitance"]
                    table = bench.table(entry, name, 1.0, where)
                    check_axis(table, cell.loads, cap)
    groups = []
    arc_states, three_states = cell.arc_states(), cell.three_state_states()
    for entry in pin.get_groups("internal_power"):
        related, when = bench.text(entry.get("related_pin")), bench.text(entry.get("when"))
        label = f"{related}->{OUTPUT}{' when ' + when if when else ''}"
        found = [state for state in arc_states + three_states if state.pin == related]
        if when:
            side = tuple(bench.levels_of(when, [name for name in cell.inputs if name != related], label).items())
            found = [state for state in found if state.side == side]
        if not found:
            raise CheckError(f"{path}: no state of {related} to {OUTPUT} fits internal_power {label}")
        tables = {name: bench.table(entry, name, 1e12, f"{path}: {label}") for name in ("rise_power", "fall_power")}
        groups.append((label, found, tables))
    if not groups:
        raise CheckError(f"{path}: {CELL} pin {OUTPUT} has no internal_power group")
    return caps, groups


def check_axis(table, loads, cap):
    """A table's load index must be the external loads plus the pin's capacitance (pF), to the six
    significant digits the writer prints."""
    wanted = [load + cap * 1e12 for load in loads]
    if len(table.index_2) != len(wanted) or not all(
            math.isclose(value, target, rel_tol=1e-5, abs_tol=0.0) for value, target in zip(table.index_2, wanted)):
        raise CheckError(f"{table.name} is indexed at {table.index_2} pF, not the external loads plus "
                         f"{cap * 1e15:.4g} fF")


def energy_at(table, slew, load, cap):
    """The written energy (J) at an external load, read at the total capacitance as OpenSTA does."""
    try:
        return table.at(slew, load + cap * 1e12)
    except GateError as error:
        raise CheckError(str(error)) from None


# direct runs

def direct(cell, grid, own, jobs, build):
    """Every state's six table values at each (slew ns, external load pF) of grid, from ngspice runs
    of the project's decks; own is Z's rise capacitance (F), which a rising edge's energy takes off."""
    key = (cell.name, cell.corner.name)
    session = Session(jobs, build, "sta check ")
    data = {key: characterise.new_data(cell)}
    ops_by_cell = states.leakage(session, [cell], data)
    expected = timing.pilots(session, [cell], data)
    enables = tristate.pilots(session, [cell], data)
    misses = [f"{miss['item']}: {miss['reason']}" for miss in data[key].misses]
    if misses or key not in ops_by_cell:
        raise CheckError(f"{cell.name}: {'; '.join(misses) or 'no leakage state'}")

    requests = [(cell, state, pilot, grid, own) for (_, _, state), pilot in {**expected, **enables}.items()]
    try:
        values = characterise.direct_values(session, requests, ops_by_cell, "direct edges", "sta")
    except MeasureError as error:
        raise CheckError(str(error)) from None
    found = {point: {} for point in grid}
    for (_, state, point), measured in values.items():
        found[point][state] = measured
    return found, session.tallies


def timing_state(cell, label):
    """The arc or three-state state behind one of OpenSTA's arcs, and its table edge."""
    pin, _, _, _, transition = label.split()
    edge, level = TRANSITIONS[transition]
    if level is None:
        found = [state for state in cell.arc_states() if state.pin == pin]
    else:
        found = [state for state in cell.three_state_states() if state.pin == pin and state.driven == level]
    if len(found) != 1:
        raise CheckError(f"{label}: {len(found)} states of {cell.name} fit it, not one")
    return found[0], edge


# comparison

def timing_ratio(reading, direct):
    return bench.excess(reading, direct, TIMING_SHARE, TIMING_FLOOR)


def energy_ratio(reading, direct):
    return bench.excess(reading, direct, ENERGY_SHARE, ENERGY_FLOOR)


def load_ratio(reading, expected):
    return bench.excess(reading, expected, 0.0, LOAD_FLOOR)


def compare(cell, readings, measured, caps, groups):
    """One row a quantity, arc and point: OpenSTA's load, delay and slew, and each written energy."""
    rows = []
    for point, values in measured.items():
        slew, load = point
        if point not in readings:
            raise CheckError(f"OpenSTA reported no point at {slew:g} ns and {load:g} pF")
        for label in ARCS:
            reading = readings[point][label]
            state, edge = timing_state(cell, label)
            own = caps[f"{edge}_capacitance"]
            total = load * 1e-12 + own
            rows.append(Row(load_ratio(reading.load * 1e-12, total), point, label, "load",
                            reading.load * 1e-12, total))
            for quantity, table in (("delay", f"cell_{edge}"), ("slew", f"{edge}_transition")):
                ours = values[state][table]
                theirs = getattr(reading, quantity) * 1e-9
                rows.append(Row(timing_ratio(theirs, ours), point, label, quantity, theirs, ours))
        for label, found, tables in groups:
            for name, table in tables.items():
                cap = caps["rise_capacitance" if name == "rise_power" else "fall_capacitance"]
                reading = energy_at(table, slew, load, cap)
                ours = sum(values[state][name] for state in found) / len(found)
                rows.append(Row(energy_ratio(reading, ours), point, label, name, reading, ours))
    return rows


def unloaded(readings, caps):
    """OpenSTA's load of Z with set_load 0, against Z's written capacitance, one row an arc."""
    point = (UNLOADED_SLEW, 0.0)
    if point not in readings:
        raise CheckError(f"OpenSTA reported no point at {UNLOADED_SLEW:g} ns with set_load 0")
    rows = []
    for label in ARCS:
        edge = TRANSITIONS[label.split()[-1]][0]
        load = readings[point][label].load * 1e-12
        own = caps[f"{edge}_capacitance"]
        rows.append(Row(load_ratio(load, own), point, label, "load", load, own))
    return rows


def worst(rows):
    """The row with the largest ratio; the first of equals, and an empty list is an error."""
    if not rows:
        raise CheckError("nothing was compared")
    return max(rows, key=lambda row: row.ratio)


def worst_by(rows):
    """The worst row of each arc and quantity, in the order first met."""
    found = {}
    for row in rows:
        key = (row.arc, row.quantity)
        if key not in found or row.ratio > found[key].ratio:
            found[key] = row
    return list(found.values())


def check_points(slews, loads, on_grid=ON_GRID, between=BETWEEN):
    """The on-grid point must lie on both axes, and the between point off both, in different
    intervals, one of them the last."""
    if on_grid[0] not in slews or on_grid[1] not in loads:
        raise CheckError(f"{on_grid} is not a point of the grid")

    def interval(axis, value):
        inside = [k for k in range(len(axis) - 1) if axis[k] < value < axis[k + 1]]
        if not inside:
            raise CheckError(f"{value:g} is on or outside the axis {axis}")
        return inside[0]

    slew, load = interval(slews, between[0]), interval(loads, between[1])
    if slew == load or (slew != len(slews) - 2 and load != len(loads) - 2):
        raise CheckError(f"{between} lies in intervals {slew + 1} and {load + 1}, which must differ, one the last")


def run_check(corner_name, library, jobs, build):
    corner = kit.corner(corner_name)
    cell = load_cell(CELL, corner)
    check_points(cell.slews, cell.loads)
    caps, groups = written(library, cell)
    grid = list(dict.fromkeys([ON_GRID, BETWEEN] + [(slew, cell.loads[0]) for slew in cell.slews]))
    readings = parse_dcalc(opensta(library, [(UNLOADED_SLEW, 0.0)] + grid), writer.library_name(corner_name))
    measured, tallies = direct(cell, grid, caps["rise_capacitance"], jobs, build)
    return cell, unloaded(readings, caps), compare(cell, readings, measured, caps, groups), tallies


# the report

def _ps(value):
    return f"{value * 1e12:.2f}"


def _timing_table(rows):
    by_arc = {}
    for row in rows:
        by_arc.setdefault(row.arc, {})[row.quantity] = row
    lines = ["| arc | OpenSTA's load (pF) | delay, OpenSTA (ps) | delay, ngspice (ps) | error over bound "
             "| slew, OpenSTA (ps) | slew, ngspice (ps) | error over bound |", "|---|---|---|---|---|---|---|---|"]
    for arc, found in by_arc.items():
        if arc not in ARCS:
            continue
        load, delay, slew = found["load"], found["delay"], found["slew"]
        lines.append(f"| {arc} | {load.reading * 1e12:.6f} | {_ps(delay.reading)} | {_ps(delay.direct)} | "
                     f"{delay.ratio:.3f} | {_ps(slew.reading)} | {_ps(slew.direct)} | {slew.ratio:.3f} |")
    return lines


def _energy_table(rows):
    lines = ["| internal_power group | table | written at the total capacitance (fJ) | ngspice (fJ) "
             "| error over bound |", "|---|---|---|---|---|"]
    for row in rows:
        if row.quantity.endswith("_power"):
            lines.append(f"| {row.arc} | {row.quantity} | {row.reading * 1e15:.4f} | {row.direct * 1e15:.4f} | "
                         f"{row.ratio:.3f} |")
    return lines


def _figure(row, value):
    if row.quantity == "load":
        return f"{value * 1e12:.6f} pF"
    if row.quantity.endswith("_power"):
        return f"{value * 1e15:.4f} fJ"
    return f"{value * 1e12:.2f} ps"


def describe(row):
    return (f"{row.arc} {row.quantity} at {row.point[0]:g} ns and {row.point[1]:g} pF: {_figure(row, row.reading)} "
            f"against {_figure(row, row.direct)}, {row.ratio:.3f} of the bound")


def report(corner_name, library, cell, loads, rows, tallies, command):
    commit, changed = run.source("rejoule", "sta")
    first = cell.loads[0]
    rise = next(row.direct for row in loads if TRANSITIONS[row.arc.split()[-1]][0] == "rise")
    fall = next(row.direct for row in loads if TRANSITIONS[row.arc.split()[-1]][0] == "fall")
    lines = [
        f"# OpenSTA's reading of {CELL} at {corner_name}",
        "",
        f"Run: `{command}` on commit {commit or 'unknown'}"
        f"{' with local changes to ' + ', '.join(changed) if changed else ''},"
        f" {datetime.date.today().isoformat()}. Library: `{library}`. OpenSTA {sta_version()}, "
        f"{run.ngspice_version()}.",
        f"Points {sum(t.points for t in tallies)}, of which {sum(t.simulated_points for t in tallies)} "
        f"were simulated in this run ({sum(t.ngspice_cpu for t in tallies) / 60:.1f} ngspice CPU minutes) and the "
        "rest read from the simulation cache of earlier runs of the same decks.",
        "",
        "OpenSTA reads the library with the one-instance netlist `sta/ebufn_2.v`, and `sta/ebufn_2_dcalc.tcl`",
        "sets the input transition of A and TE_B and the external load of Z and prints `report_dcalc` from A",
        "and from TE_B to Z. The same edges are simulated in ngspice with the project's decks, loaded with",
        "the same external load. OpenSTA's delay and slew are held to 5% of the direct value or 2 ps,",
        "whichever is larger. A disable arc's direct slew is the transition that the disable gives Z",
        "itself, in the run that leaves Z floating on its load: none, and so 0, while Z stays short of its",
        "first slew threshold, and a run in which Z reaches it fails. The written rise_power and fall_power of each internal_power group of Z are",
        "interpolated bilinearly at the external load plus Z's written rise or fall capacitance, as OpenSTA",
        "reads them, and held to 5% of the direct energy or 0.2 fJ. A group without `when` is held to the",
        "mean of its states. OpenSTA's load must be the external load plus Z's written capacitance to the",
        "last digit it prints (0.000001 pF). The error columns give each error over its bound, and a figure",
        "above 1 is a miss.",
        "",
        "## Z's load with set_load 0",
        "",
        f"Z's written capacitance is {rise * 1e15:.4f} fF rising and {fall * 1e15:.4f} fF falling. With",
        f"`set_load 0` at {UNLOADED_SLEW:g} ns OpenSTA reads Z's net at:",
        "",
        "| arc | OpenSTA's load (pF) | Z's written capacitance (pF) | error over bound |",
        "|---|---|---|---|",
    ]
    lines += [f"| {row.arc} | {row.reading * 1e12:.6f} | {row.direct * 1e12:.6f} | {row.ratio:.3f} |" for row in loads]
    for title, point in ((f"On the grid, {ON_GRID[0]:g} ns and {ON_GRID[1]:g} pF", ON_GRID),
                         (f"Between points, {BETWEEN[0]:g} ns and {BETWEEN[1]:g} pF", BETWEEN)):
        here = [row for row in rows if row.point == point]
        lines += ["", f"## {title}", ""] + _timing_table(here) + [""] + _energy_table(here)
    r1 = [row for row in rows if row.point[1] == first]
    lines += ["", f"## R1, the first load column ({first:g} pF)", "",
              f"Every slew of the axis ({', '.join(f'{slew:g}' for slew in cell.slews)} ns) at {first:g} pF.",
              "The table gives the worst slew of each arc or group and quantity.", "",
              "| arc or group | quantity | slew (ns) | OpenSTA or written | ngspice | error over bound |",
              "|---|---|---|---|---|---|"]
    for row in worst_by(r1):
        lines.append(f"| {row.arc} | {row.quantity} | {row.point[0]:g} | {_figure(row, row.reading)} | "
                     f"{_figure(row, row.direct)} | {row.ratio:.3f} |")
    top = worst(loads + rows)
    misses = [row for row in loads + rows if row.ratio > 1]
    lines += ["", "## Result", "", f"The worst error over its bound is {describe(top)}."]
    if misses:
        lines += ["", f"{len(misses)} of {len(loads + rows)} figures miss:", ""]
        lines += [f"- {describe(row)}" for row in misses]
    else:
        lines.append(f"None of the {len(loads + rows)} figures misses.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m rejoule.checks.three_state_sta")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--library", required=True)
    parser.add_argument("--jobs", type=int, required=True, help="ngspice workers")
    parser.add_argument("--build", default="build")
    parser.add_argument("--report", required=True)
    args = parser.parse_args(argv)
    command = f"python -m rejoule.checks.three_state_sta {' '.join(argv)}"
    try:
        cell, loads, rows, tallies = run_check(args.corner, args.library, args.jobs, Path(args.build))
    except (CheckError, GateError, TableError, CharacteriseError, kit.KitError, run.RunError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = report(args.corner, args.library, cell, loads, rows, tallies, command)
    Path(args.report).write_text(text)
    print(text[text.index("## Result"):].strip())
    return 1 if any(row.ratio > 1 for row in loads + rows) else 0


if __name__ == "__main__":
    sys.exit(main())

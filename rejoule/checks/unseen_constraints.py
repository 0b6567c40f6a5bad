from dataclasses import dataclass

from ..cells import characterise, clocked, constraints
from ..cells.constraints import ConstraintError, Entry
from ..cells.session import Session
from ..liberty.tables import TIMING_FLOOR, TIMING_SHARE
from . import bench
from .bench import GateError, probe_points

TIME = 1e9          # library time unit (ns) per s
TABLES = ("rise_constraint", "fall_constraint")
CHECKS = ("setup_", "hold_", "recovery_", "removal_", "skew_", "nochange_", "non_seq_", "min_pulse_width",
          "minimum_period")


def midpoints(axis):
    """The midpoint of every interval of an axis."""
    if len(axis) < 2:
        raise GateError(f"an axis of {len(axis)} index values has no interval")
    return [float(f"{(low + high) / 2:.6g}") for low, high in zip(axis, axis[1:])]


def two_axis_points(index_1, index_2):
    """The centre of each of the four corner cells, the first and last interval of each axis at
    the other's centre, and the centre."""
    first_1, centre_1, last_1 = probe_points(index_1)
    first_2, centre_2, last_2 = probe_points(index_2)
    return [(first_1, first_2), (first_1, last_2), (last_1, first_2), (last_1, last_2),
            (first_1, centre_2), (last_1, centre_2), (centre_1, first_2), (centre_1, last_2),
            (centre_1, centre_2)]


def table_points(index_1, index_2):
    if index_2:
        return two_axis_points(index_1, index_2)
    return [(point, None) for point in midpoints(index_1)]


def points(written, shipped):
    """The points of a table, (ns, ns or None): those of its written axes, then those of the
    kit's own axes, which stay where they are whatever points the written axes gain."""
    found = table_points(written.index_1, written.index_2)
    found += [point for point in table_points(shipped.index_1, shipped.index_2) if point not in found]
    return found


@dataclass
class Probed:
    """One written constraint table, the constraint whose searches judge it, and its points."""
    cell: object
    constraint: constraints.Constraint
    table: bench.Table
    points: list

    @property
    def label(self):
        return f"{self.cell.name} {self.constraint.name} against {self.constraint.related}"

    def entries(self, point):
        """The entries of a point, one for each start, known by the point's place in the list."""
        slew, related = point
        number = self.points.index(point)
        return [Entry(self.constraint, start, number, None, slew * 1e-9,
                      (related if related is not None else slew) * 1e-9) for start in self.constraint.starts]

    def written(self, point):
        return self.table.at(*[axis for axis in point if axis is not None])


def written_tables(cell, group, path):
    """Every constraint table of one written cell, each with the constraint of the cell that it
    must be; a table with no such constraint, and a flop with none written, fail."""
    try:
        kinds = {(c.pin, c.related, c.type, c.table): c for c in constraints.constraints(cell)}
    except ConstraintError as error:
        raise GateError(str(error)) from None
    found = []
    for pin_group in group.get_groups("pin"):
        pin = bench.text(pin_group.args[0]) if pin_group.args else ""
        for timing in pin_group.get_groups("timing"):
            kind = bench.text(timing.get("timing_type"))
            related = bench.text(timing.get("related_pin"))
            names = [name for name in TABLES if timing.get_groups(name)]
            if not kind.startswith(CHECKS) and not names:
                continue
            where = f"{path}: {cell.name} pin {pin} {kind} against {related}"
            strays = [g.group_name for g in timing.groups if g.group_name not in TABLES]
            if strays:
                raise GateError(f"{where} holds {', '.join(strays)}, which is no constraint table")
            if not names:
                raise GateError(f"{where} has no constraint table")
            for name in names:
                c = kinds.get((pin, related, kind, name))
                if c is None:
                    raise GateError(f"{where} {name} is no constraint of the cell")
                table = bench.table(timing, name, TIME, where)
                try:
                    shipped = constraints.kit_table(cell, c)
                except ConstraintError as error:
                    raise GateError(str(error)) from None
                if bool(table.index_2) != bool(shipped.index_2):
                    raise GateError(f"{where} {name} has {2 if table.index_2 else 1} axes, the kit's "
                                    f"{2 if shipped.index_2 else 1}")
                found.append(Probed(cell, c, table, points(table, shipped)))
    if not found:
        raise GateError(f"{path}: {cell.name} has no constraint table")
    return found


def unwritten(cell, probed):
    """The cell's constraints whose tables the library leaves out, each a listed miss."""
    written = {item.constraint for item in probed if item.cell is cell}
    return [c for c in constraints.constraints(cell) if c not in written]


def compare(probed, values):
    """One row (ratio, label, table, point, written s, direct s) a table and point; the direct
    value is the largest over the constraint's starts, as the table is written."""
    rows = []
    for item in probed:
        for point in item.points:
            direct = max(values[item.cell.name, item.cell.corner.name, entry] for entry in item.entries(point))
            written = item.written(point)
            ratio = bench.excess(written, direct, TIMING_SHARE, TIMING_FLOOR)
            rows.append((ratio, item.label, item.constraint.table, point, written, direct))
    return rows


def describe(row):
    ratio, label, _, (slew, related), written, direct = row
    at = f"{slew:g} ns" + (f" and {related:g} ns" if related is not None else "")
    return f"{label} at {at}: written {written * 1e12:.2f} ps, direct {direct * 1e12:.2f} ps, ratio {ratio:.3f}"


def run_searches(session, probed, label="unseen"):
    """The value (s) of every entry at every point of the probed tables, each search started from
    the written table's reading; a search that fails or does not converge fails the gate."""
    cells = {id(item.cell): item.cell for item in probed}.values()
    data = {(cell.name, cell.corner.name): characterise.new_data(cell) for cell in cells}
    # only the pilots of the output that the searches watch
    watched = {cell.name: constraints.watched(cell)[0] for cell in cells}
    events = clocked.pilots(session, list(cells), data, watched)
    misses = [f"{key[0]}: {miss['item']}: {miss['reason']}" for key, entry in data.items() for miss in entry.misses]
    if misses:
        raise GateError("; ".join(misses))
    work, guesses = [], {}
    for item in probed:
        for point in item.points:
            for entry in item.entries(point):
                key = (item.cell.name, item.cell.corner.name, entry)
                if key not in guesses:
                    work.append((item.cell, entry))
                    guesses[key] = item.written(point)
    found, totals = {}, {}
    constraints.search(session, work, events, found, totals, "searches", guesses=guesses, tag=label)
    failed = [(key, value) for key, value in found.items() if not isinstance(value, float)]
    if failed:
        (name, _, entry), why = failed[0]
        raise GateError(f"{len(failed)} of {len(found)} searches missed; first {name} "
                        f"{constraints.entry_label(entry)}: {why}")
    return found, totals


def measure(cells, library, path, jobs, build):
    """The probed tables of cells in the library read from path, and their comparison rows."""
    probed = []
    for cell in cells:
        if not cell.storage:
            continue
        probed += written_tables(cell, bench.library_cell(library, cell.name, path), path)
    if not probed:
        raise GateError(f"{path}: none of {', '.join(cell.name for cell in cells)} has state")
    session = Session(jobs, build, "unseen constraints ")
    values, totals = run_searches(session, probed)
    return probed, compare(probed, values), totals


def gate(signoff, cell_names, jobs, build, path):
    """Worst ratio of error to bound over the off-grid points of every written constraint table."""
    library = bench.read_library(path)
    cells = [bench.bench_cell(name, signoff) for name in cell_names]
    probed, rows, totals = measure(cells, library, path, jobs, build)
    lines = [f"{cell.name} {c.name} against {c.related}: not written, so not judged"
             for cell in cells if cell.storage for c in unwritten(cell, probed)]
    for item in probed:
        mine = [row for row in rows if row[1] == item.label and row[2] == item.constraint.table]
        lines.append(describe(bench.worst(mine)))
    for (name, _), counts in totals.items():
        every = counts["all"]
        lines.append(f"{name}: {every['searches']} searches, {every['probes']} probes, "
                     f"ngspice cpu {every['cpu']:.1f} s")
    top = bench.worst(rows)
    lines.append(f"worst: {describe(top)}")
    return top[0], lines

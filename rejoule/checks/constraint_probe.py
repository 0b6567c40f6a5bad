"""Direct constraint searches along the edges of a flop's written constraint tables, from which the
points added to the constraint axes are chosen."""
import datetime
from dataclasses import dataclass

import numpy as np

from ..cells import constraints
from ..cells.cell import load_cell
from ..cells.session import Session
from ..liberty import kit
from ..liberty.tables import TIMING_FLOOR, TIMING_SHARE
from ..spice import run
from . import bench, unseen_constraints
from .unseen_constraints import Probed, midpoints


@dataclass
class Line:
    """One edge of a table: the axis that varies (1, 2 or the pulse width's own), the other's
    value (ns, or None), and the positions searched along it (ns)."""
    item: Probed
    axis: int
    other: float
    positions: list
    shipped: list
    written: list

    @property
    def label(self):
        if self.other is None:
            return "along its transition"
        return f"along index_{self.axis} at index_{3 - self.axis} {self.other:g} ns"

    def point(self, position):
        if self.other is None:
            return position, None
        return (position, self.other) if self.axis == 1 else (self.other, position)


def lines_of(item):
    """The edges of a written table, each with the positions of both its shipped and its written
    index values and the midpoints of both."""
    shipped = constraints.kit_table(item.cell, item.constraint)
    table = item.table
    found = []
    axes = [(1, table.index_1, shipped.index_1, table.index_2), (2, table.index_2, shipped.index_2, table.index_1)]
    for axis, written, kit_axis, other_axis in axes[:2 if table.index_2 else 1]:
        positions = sorted(set(written) | set(kit_axis) | set(midpoints(written)) | set(midpoints(list(kit_axis))))
        for other in ([other_axis[0], other_axis[-1]] if table.index_2 else [None]):
            found.append(Line(item, axis, other, positions, list(kit_axis), list(written)))
    return found


def worst(values, axis_points, positions):
    """(ratio, position) of the largest error over the bound, at the positions off the axis, of a
    line through the direct values at the axis's points."""
    ys = [values[x] for x in axis_points]
    rows = []
    for x in positions:
        if x in axis_points:
            continue
        direct = values[x]
        reading = float(np.interp(x, axis_points, ys))
        rows.append((bench.excess(reading, direct, TIMING_SHARE, TIMING_FLOOR), x))
    return bench.worst(rows)


def probe(corner, cell_names, library_path, jobs, build):
    """One row (line, shipped worst, written worst) for every edge of every constraint table of
    the cells in the library at library_path, with the searches' totals and the run tallies."""
    library = bench.read_library(library_path)
    cells = [load_cell(name, kit.corner(corner)) for name in cell_names]
    lines = []
    for cell in cells:
        if cell.storage:
            for item in unseen_constraints.written_tables(cell, bench.library_cell(library, cell.name, library_path),
                                                          library_path):
                lines += lines_of(item)
    items = {}
    for line in lines:
        key = (line.item.cell.name, line.item.constraint)
        points = items.setdefault(key, (line.item, []))[1]
        points += [line.point(x) for x in line.positions if line.point(x) not in points]
    probed = [Probed(item.cell, item.constraint, item.table, points) for item, points in items.values()]
    session = Session(jobs, build, "constraint probe ")
    found, totals = unseen_constraints.run_searches(session, probed, "constraint_probe")
    rows = []
    for line in lines:
        item = next(p for p in probed if p.cell is line.item.cell and p.constraint == line.item.constraint)
        values = {x: max(found[item.cell.name, item.cell.corner.name, entry] for entry in item.entries(line.point(x)))
                  for x in line.positions}
        rows.append((line, worst(values, line.shipped, line.positions), worst(values, line.written, line.positions)))
    return rows, totals, session.tallies


def report(corner, rows, totals, tallies, command):
    commit, changed = run.source("rejoule")
    lines = [
        f"# Constraint probe at {corner}",
        "",
        f"Run: `{command}` on commit {commit or 'unknown'}"
        f"{' with local changes to ' + ', '.join(changed) if changed else ''}, {datetime.date.today().isoformat()}.",
    ]
    for (name, _), counts in totals.items():
        every = counts["all"]
        lines.append(f"{name}: {every['searches']} searches in {every['probes']} probes and {every['cpu']:.1f} "
                     f"ngspice CPU s, of which {sum(t.ngspice_cpu for t in tallies):.1f} s were simulated in this run.")
    lines += [
        "",
        "Each line is one edge of a written constraint table: the constrained pin's transition",
        "(index_1) or the related pin's (index_2) varies while the other stays at its first or last",
        "index value, and a pulse width's table varies along its one axis. Every position along it is",
        "searched directly by the project's definitions (the largest over the starts, as the tables",
        "take it): the shipped index values, the written ones and the midpoints of both. A line drawn",
        "through the direct values at the points of an axis is then read at every other position, and",
        "its worst error over the bound (5% or 2 ps, whichever is larger) is given for the kit's shipped",
        "axis and for the written one, the shipped points with those of `rejoule/cells/grid.toml`.",
        "Along an edge the bilinear reading of a table is this line.",
        "",
        "| table | line | shipped axis: worst | at (ns) | written axis: worst | at (ns) |",
        "|---|---|---|---|---|---|",
    ]
    for line, (shipped, shipped_at), (written, written_at) in rows:
        lines.append(f"| {line.item.constraint.name} | {line.label} | {shipped:.3f} | {shipped_at:g} | "
                     f"{written:.3f} | {written_at:g} |")
    top_shipped = max(row[1][0] for row in rows)
    top_written = max(row[2][0] for row in rows)
    lines += ["", f"Worst on the shipped axes: {top_shipped:.3f}. Worst on the written axes: {top_written:.3f}.", ""]
    return "\n".join(lines)

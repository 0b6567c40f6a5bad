"""The written constraint tables against the kit's own, type by type."""
import math
from dataclasses import dataclass

import numpy as np

from ..liberty import kit


class ComparisonError(Exception):
    pass


@dataclass
class Row:
    type: str
    entries: int
    median_ps: float        # median of |written - kit|
    median_pct: float       # median of |written - kit| / |kit|
    worst_ps: float         # the signed difference of largest size
    worst_at: str


def positions(written, shipped, where):
    """The place on a written axis of each of the kit's index values, which the axis must hold;
    the points it adds are passed over."""
    found = []
    for value in shipped:
        matches = [k for k, ours in enumerate(written) if math.isclose(ours, value, rel_tol=1e-9, abs_tol=1e-12)]
        if len(matches) != 1:
            raise ComparisonError(f"{where} is not on the kit's index values: {len(matches)} of its points "
                                  f"are the kit's {value:g} ns")
        found.append(matches[0])
    return found


def compare(library, corner, cells):
    """One Row a constraint type over the cells' tables in library, against the kit's tables of
    corner at the kit's own index values; every written table must have a shipped one of the same
    pin, type and edge, and hold each of its index values."""
    differences = {}
    for cell in cells:
        shipped = {(t.pin, t.related, t.type, t.table): t for t in kit.cell_logic(corner, cell).constraints}
        written = kit.cell_logic(str(library), cell).constraints
        if not written:
            raise ComparisonError(f"{library}: {cell} has no constraint table")
        for table in written:
            key = (table.pin, table.related, table.type, table.table)
            if key not in shipped:
                raise ComparisonError(f"{corner.lib_path}: {cell} ships no {table.table} of {table.pin} "
                                      f"{table.type} against {table.related}")
            theirs = shipped[key]
            where = f"{library}: {cell} {table.pin} {table.type} {table.table}"
            if bool(theirs.index_2) != bool(table.index_2):
                raise ComparisonError(f"{where} is not on the kit's index values: it has "
                                      f"{2 if table.index_2 else 1} axes, the kit's {2 if theirs.index_2 else 1}")
            ours, kits = np.array(table.values, dtype=float), np.array(theirs.values, dtype=float)
            columns = positions(table.index_2 or table.index_1, theirs.index_2 or theirs.index_1, where)
            rows = positions(table.index_1, theirs.index_1, where) if table.index_2 else [0]
            for row, column in np.ndindex(kits.shape):
                mine = ours[rows[row], columns[column]]
                if table.index_2:
                    point = f"{theirs.index_1[row]:g} and {theirs.index_2[column]:g} ns"
                else:
                    point = f"{theirs.index_1[column]:g} ns"
                differences.setdefault(table.type, []).append(
                    (mine - kits[row, column], kits[row, column], f"{cell} {table.pin} {table.table} at {point}"))
    rows = []
    for kind, found in differences.items():
        sizes = np.array([abs(d) for d, _, _ in found]) * 1e3
        shares = np.array([abs(d) / abs(k) for d, k, _ in found if k != 0]) * 100
        worst = max(found, key=lambda item: abs(item[0]))
        rows.append(Row(kind, len(found), float(np.median(sizes)), float(np.median(shares)) if shares.size else
                        float("nan"), worst[0] * 1e3, worst[2]))
    return rows


def table(rows):
    lines = ["| type | entries | median difference (ps) | median error (%) | worst difference (ps) | at |",
             "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.type} | {row.entries} | {row.median_ps:.1f} | {row.median_pct:.1f} | "
                     f"{row.worst_ps:+.1f} | {row.worst_at} |")
    return "\n".join(lines)

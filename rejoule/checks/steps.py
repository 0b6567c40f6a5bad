import math
from dataclasses import dataclass
from pathlib import Path

from ..cells.characterise import CellData

# a tenth of the bounds: delay and transition 5% or 2 ps, energy 5% or 0.2 fJ
TIME_SHARE, TIME_FLOOR = 0.005, 0.2e-12
ENERGY_SHARE, ENERGY_FLOOR = 0.005, 0.02e-15

QUANTITIES = {
    "delay": ("cell_rise", "cell_fall"),
    "transition": ("rise_transition", "fall_transition"),
    "energy": ("rise_power", "fall_power"),
}


class StepError(Exception):
    pass


@dataclass
class Change:
    ratio: float         # change over a tenth of the bound
    cell: str
    item: str            # arc or hidden state
    table: str
    slew: float          # ns
    load: float          # pF, None for hidden power
    reference: float     # SI
    value: float


def bound(table, reference):
    if "power" in table:
        return max(ENERGY_SHARE * abs(reference), ENERGY_FLOOR)
    return max(TIME_SHARE * abs(reference), TIME_FLOOR)


def _check(reference, value, where):
    for number in (reference, value):
        if not isinstance(number, (int, float)) or not math.isfinite(number):
            raise StepError(f"{where} holds {number!r}, not a number")


def changes(reference, data):
    """Every table value of data against the same value of the reference run."""
    if (reference.cell, reference.corner) != (data.cell, data.corner):
        raise StepError(f"{data.cell} at {data.corner} is compared with {reference.cell} at {reference.corner}")
    if (reference.slews, reference.loads) != (data.slews, data.loads):
        raise StepError(f"{data.cell} at {data.corner}: the two runs have different index values")
    found = []
    arcs = {(a["pin"], a["output"], a["when"]): a for a in reference.arcs}
    for arc in data.arcs:
        key = (arc["pin"], arc["output"], arc["when"])
        item = f"{arc['pin']}->{arc['output']} when {arc['when'] or 'always'}"
        if key not in arcs:
            raise StepError(f"{data.cell}: {item} is missing from the reference run")
        for table, values in arc["tables"].items():
            for i, row in enumerate(values):
                for j, value in enumerate(row):
                    old = arcs[key]["tables"][table][i][j]
                    _check(old, value, f"{data.cell} {item} {table}")
                    found.append(Change(abs(value - old) / bound(table, old), data.cell, item, table,
                                        data.slews[i], data.loads[j], old, value))
    hidden = {(h["pin"], h["when"]): h for h in reference.hidden}
    for entry in data.hidden:
        key = (entry["pin"], entry["when"])
        item = f"{entry['pin']} hidden when {entry['when']}"
        if key not in hidden:
            raise StepError(f"{data.cell}: {item} is missing from the reference run")
        for table in ("rise_power", "fall_power"):
            for i, value in enumerate(entry[table]):
                old = hidden[key][table][i]
                _check(old, value, f"{data.cell} {item} {table}")
                found.append(Change(abs(value - old) / bound(table, old), data.cell, item, table,
                                    data.slews[i], None, old, value))
    missing = {(a["pin"], a["output"], a["when"]) for a in reference.arcs} - {
        (a["pin"], a["output"], a["when"]) for a in data.arcs}
    missing |= set(hidden) - {(h["pin"], h["when"]) for h in data.hidden}
    if missing:
        raise StepError(f"{data.cell}: {sorted(map(str, missing))} are missing from the run under test")
    return found


def worst_by_quantity(found):
    """The largest change of each quantity, delay, transition and energy."""
    worst = {}
    for quantity, tables in QUANTITIES.items():
        mine = [change for change in found if change.table in tables]
        if not mine:
            raise StepError(f"no {quantity} was compared")
        worst[quantity] = max(mine, key=lambda change: change.ratio)
    return worst


def describe(quantity, change):
    unit, scale = ("fJ", 1e15) if quantity == "energy" else ("ps", 1e12)
    at = f"{change.slew:g} ns" + (f", {change.load:g} pF" if change.load is not None else "")
    return (f"{quantity}: worst change {change.ratio:.2f} of a tenth of the bound, {change.cell} {change.item} "
            f"{change.table} at {at}: {change.reference * scale:.4f} {unit} with the fine step, "
            f"{change.value * scale:.4f} {unit} with the rule")


def compare(reference_folder, folder, corner, cells):
    found = []
    for cell in cells:
        paths = [Path(f) / "cells" / corner / f"{cell}.json" for f in (reference_folder, folder)]
        for path in paths:
            if not path.is_file():
                raise StepError(f"{path} does not exist")
        try:
            runs = [CellData.load(path) for path in paths]
        except (ValueError, TypeError) as error:
            raise StepError(f"{cell} at {corner}: a cell record is unreadable ({error})") from None
        found += changes(*runs)
    return worst_by_quantity(found)

from ..liberty.tables import TIMING_FLOOR, TIMING_SHARE
from . import bench
from .bench import GateError, Group, five_points

TIME = 1e9          # library time unit (ns) per s
TABLES = ("rise_transition", "fall_transition")

# points judged beside the five of every table: (cell, related pin, output, table, slew ns, load pF);
# xor2_1's group without when on B read 52.98 ps here where the larger state's direct run gives
# 50.18 ps, the two states crossing inside the interval
FIXED = (("sg13g2_xor2_1", "B", "X", "rise_transition", 0.1353, 0.0024),)


def table_states(cell, kind, states, name):
    """The states whose direct runs give a table of a group: every state, but for a three-state
    group only those whose enable or disable edge moves the output that way."""
    if kind not in ("three_state_enable", "three_state_disable"):
        return states
    rising = name.startswith("rise")
    if kind == "three_state_enable":
        return [state for state in states if state.driven == rising]
    return [state for state in states if state.driven != rising]


def groups_of(cell, group, path):
    """Every group without when of a written cell's outputs that has transition tables, with the
    states behind each table and the points to judge it at."""
    found = []
    for pin_group in group.get_groups("pin"):
        pin = bench.text(pin_group.args[0]) if pin_group.args else ""
        if bench.text(pin_group.get("direction")) != "output":
            continue
        own = {}
        if cell.three_state_text.get(pin):
            for name, attribute in (("rise_transition", "rise_capacitance"), ("fall_transition", "fall_capacitance")):
                try:
                    own[name] = float(bench.text(pin_group.get(attribute)))
                except ValueError:
                    raise GateError(f"{path}: {cell.name} three-state pin {pin} has no {attribute}") from None
        for timing in pin_group.get_groups("timing"):
            if timing.get("when") is not None:
                continue
            related = bench.text(timing.get("related_pin"))
            kind = bench.text(timing.get("timing_type")) or "combinational"
            names = [name for name in TABLES if timing.get_groups(name)]
            if not names:
                continue
            where = f"{cell.name} pin {pin} {kind} from {related}"
            if kind.startswith("three_state"):
                states = [s for s in cell.three_state_states() if s.output == pin and s.pin == related]
            else:
                states = [s for s in cell.arc_states() + cell.event_states() if s.output == pin and s.pin == related]
            if not states:
                raise GateError(f"{path}: {where}: no state of {related} to {pin} fits it")
            tables = {name: bench.table(timing, name, TIME, where) for name in names}
            points = {}
            for name, table in tables.items():
                points[name] = five_points(table.index_1, table.index_2)
                points[name] += [(slew, load) for fixed_cell, fixed_pin, fixed_output, fixed_table, slew, load in FIXED
                                 if (fixed_cell, fixed_pin, fixed_output, fixed_table) == (cell.name, related, pin, name)
                                 and (slew, load) not in points[name]]
            label = f"{related}->{pin} {kind}"
            found.append((Group(cell.name, label, states, tables, points, own or None),
                          {name: table_states(cell, kind, states, name) for name in names}))
    return found


def missing_fixed(groups, cell_names):
    """The fixed cases of the judged cells that no written group takes, each of which fails."""
    missing = []
    for cell, pin, output, name, slew, load in FIXED:
        if cell in cell_names and not any(
                group.cell == cell and group.label.startswith(f"{pin}->{output} ") and name in group.tables
                and (slew, load) in group.points[name] for group, _ in groups):
            missing.append(f"{cell} {pin}->{output} {name} at {slew:g} ns and {load:g} pF")
    return missing


def compare(groups, direct):
    """One row (ratio, cell, group, table, slew ns, load pF, written s, direct s, run's load pF) a
    table and point; the direct value is the largest of the table's states, as it is written."""
    rows = []
    for group, by_table in groups:
        for name, table in group.tables.items():
            for point in group.points[name]:
                at = group.run_at(name, point)
                measured = [direct[group.cell, state, at][name] for state in by_table[name]
                            if name in direct[group.cell, state, at]]
                if not measured:
                    raise GateError(f"{group.cell} {group.label} {name} at {point[0]:g} ns and {point[1]:g} pF: "
                                    "no state's direct run gives it")
                value = max(measured)
                written = table.at(*point)
                ratio = bench.excess(written, value, TIMING_SHARE, TIMING_FLOOR)
                rows.append((ratio, group.cell, group.label, name, point[0], point[1], written, value, at[1]))
    return rows


def describe(row):
    ratio, cell, label, name, slew, load, written, value, external = row
    at = f"{slew:g} ns and {load:g} pF" + (f" ({external:g} pF external)" if external != load else "")
    return (f"{cell} {label} {name} at {at}: written {written * 1e12:.2f} ps, largest state {value * 1e12:.2f} ps, "
            f"ratio {ratio:.3f}")


def summary(groups, rows):
    """(worst ratio, lines): the worst of each table, then the worst of all."""
    lines = []
    for group, _ in groups:
        for name in group.tables:
            mine = [row for row in rows if row[1] == group.cell and row[2] == group.label and row[3] == name]
            lines.append(describe(bench.worst(mine)))
    top = bench.worst(rows)
    lines.append(f"worst transition: {describe(top)}")
    return top[0], lines

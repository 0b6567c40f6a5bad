from dataclasses import dataclass, field

import numpy as np

from ..cells import arcs, characterise, clocked, edges, hidden, logic, schedule, states, timing, tristate
from ..cells import flop as flops
from ..cells.session import Session, renderer, run_edges
from ..liberty.tables import ENERGY_FLOOR, ENERGY_SHARE
from ..spice import run
from ..spice.measure import MeasureError
from . import bench, unseen_transition
from .bench import GateError, Group, five_points, probe_points

ENERGY = 1e12           # library energy unit (pJ) per J
TABLES = ("rise_power", "fall_power")


def side_of(when, pin, inputs, where):
    """The side state that a written when names: every input but pin, each high or low."""
    levels = bench.levels_of(when, [name for name in inputs if name != pin], where)
    return tuple(levels.items())


def own_capacitance(cell, pin, pin_group, where):
    """pF that each power table's load index of an output holds beyond the external load: none
    for an ordinary output, and the written rise or fall capacitance for a three-state one."""
    written = bench.text(pin_group.get("three_state"))
    ours = cell.three_state_text.get(pin, "")
    if written != ours:
        raise GateError(f"{where}: three_state is {written or 'not written'}, but the cell's is {ours or 'none'}")
    if not ours:
        return {name: 0.0 for name in TABLES}
    own = {}
    for name, attribute in (("rise_power", "rise_capacitance"), ("fall_power", "fall_capacitance")):
        value = bench.text(pin_group.get(attribute))
        try:
            number = float(value)
        except ValueError:
            raise GateError(f"{where}: three-state pin {pin} has {attribute} {value or 'missing'}, "
                            f"not a number") from None
        if not 0 < number < float("inf"):
            raise GateError(f"{where}: three-state pin {pin} has {attribute} {value}")
        own[name] = number
    return own


def stored_state(cell, pin, when, where):
    """The StoredHidden of a flop that an input's written when names: the other inputs, then the
    level of every output."""
    names = [name for name in cell.inputs if name != pin] + list(cell.functions)
    text = logic.when(bench.levels_of(when, names, where).items())
    found = [state for state in hidden.states(cell) if state.pin == pin and state.when == text]
    if not found:
        raise GateError(f"{where}: no stored state in which {pin} toggles with every output still fits it")
    return found[0]


def edge_name(rising):
    return "rising" if rising else "falling"


def hidden_unprobed(state):
    """The tables of a hidden state whose edge switches an output, which a flop writes as zeros."""
    return {name: f"the {edge_name(name == 'rise_power')} edge of {state.pin} switches an output there, "
                  f"so its energy is in the arc tables"
            for name in TABLES if (name == "rise_power") not in state.edges}


def event_unprobed(cell, states, related, output, where):
    """The tables of a flop's output group for an edge that its related pin never gives it."""
    given = {frozenset("rise_power" if clocked.rises(cell, state, start) else "fall_power"
                       for start in state.starts) for state in states}
    if len(given) != 1:
        raise GateError(f"{where}: its states move {output} on different edges")
    (tables,) = given
    return {name: f"{related} never gives {output} a {edge_name(name == 'rise_power')} edge"
            for name in TABLES if name not in tables}


def check_zeros(tables, unprobed, where):
    for name, why in unprobed.items():
        if np.any(tables[name].values):
            raise GateError(f"{where} {name} is not all zero, but {why}")


def groups_of(cell, group, path):
    """Every energy table of one written cell, with the points to probe it at."""
    found = []
    for pin_group in group.get_groups("pin"):
        pin = bench.text(pin_group.args[0]) if pin_group.args else ""
        direction = bench.text(pin_group.get("direction"))
        if direction == "output":
            own = own_capacitance(cell, pin, pin_group, f"{path}: {cell.name} pin {pin}")
        for power in pin_group.get_groups("internal_power"):
            when = bench.text(power.get("when"))
            if direction == "input":
                where = f"{cell.name} pin {pin} internal_power when {when}"
                if cell.storage:
                    state = stored_state(cell, pin, when, where)
                else:
                    state = arcs.HiddenState(pin, side_of(when, pin, cell.inputs, where))
                tables = {name: bench.table(power, name, ENERGY, where) for name in TABLES}
                unprobed = hidden_unprobed(state)
                check_zeros(tables, unprobed, where)
                slews = {name: probe_points(tables[name].index_1) for name in TABLES if name not in unprobed}
                points = {name: [(slew, None) for slew in slews.get(name, ())] for name in TABLES}
                found.append(Group(cell.name, f"{pin} hidden when {when}", [state], tables, points,
                                   unprobed=unprobed))
                continue
            if direction != "output":
                raise GateError(f"{path}: {cell.name} pin {pin} has direction \"{direction}\"")
            related = bench.text(power.get("related_pin"))
            where = f"{cell.name} pin {pin} internal_power from {related}{' when ' + when if when else ''}"
            switching = [state for state in cell.arc_states() + cell.event_states()
                         if state.output == pin and state.pin == related]
            enabling = [state for state in cell.three_state_states() if state.output == pin and state.pin == related]
            if switching and enabling:
                raise GateError(f"{where}: {related} both switches and enables {pin}")
            states = switching or enabling
            if when:
                side = side_of(when, related, cell.inputs, where)
                states = [state for state in states if state.side == side]
            if not states:
                raise GateError(f"{where}: no arc state of {related} to {pin} fits it")
            tables = {name: bench.table(power, name, ENERGY, where) for name in TABLES}
            unprobed = {}
            if isinstance(states[0], flops.EventState):
                unprobed = event_unprobed(cell, states, related, pin, where)
                check_zeros(tables, unprobed, where)
            points = {name: [] if name in unprobed else five_points(tables[name].index_1, tables[name].index_2)
                      for name in TABLES}
            label = f"{related}->{pin}{' when ' + when if when else ''}"
            found.append(Group(cell.name, label, states, tables, points, own, unprobed))
            for name in TABLES:
                if name in unprobed:
                    continue
                smallest = min(load for _, load in group_runs(found[-1], name))
                if not smallest > 0:
                    raise GateError(f"{where} {name}: a probe point's load less {pin}'s own capacitance "
                                    f"is {smallest:g} pF")
    if not found:
        raise GateError(f"{path}: {cell.name} has no internal_power table")
    return found


def group_runs(group, name):
    return [group.run_at(name, point) for point in group.points[name]]


def wanted_runs(groups, kind):
    """The direct runs that each state of the groups of one kind needs, in the order first
    named, and the output's own rise capacitance (F) that its rise energy takes off."""
    wanted, own = {}, {}
    for group in groups:
        if isinstance(group.states[0], kind):
            for state in group.states:
                runs = wanted.setdefault((group.cell, state), [])
                for name in group.points:
                    runs += [point for point in group_runs(group, name) if point not in runs]
                own[group.cell, state] = group.rise_own * 1e-12
    return wanted, own


def _direct_states(session, cells, ops, pilots, groups):
    """rise_power and fall_power of every arc, three-state and flop event state at every point its
    groups probe, in J; a three-state state's enable edge gives the output's own edge and its
    disable edge the other, and a flop's event gives each output its share."""
    requests = []
    for kind, item in ((arcs.ArcState, timing.arc_item), (arcs.ThreeStateState, tristate.item),
                       (flops.EventState, clocked.item)):
        wanted, own = wanted_runs(groups, kind)
        for (name, state), grid in wanted.items():
            cell = cells[name]
            key = (name, cell.corner.name, state)
            if key not in pilots:
                raise GateError(f"{name} {item(state)}: its pilot run failed")
            requests.append((cell, state, pilots[key], grid, own[name, state]))
    try:
        found = characterise.direct_values(session, requests, {(name, cell.corner.name): ops[name]
                                                               for name, cell in cells.items()},
                                           "unseen arcs", "unseen")
    except MeasureError as error:
        raise GateError(str(error)) from None
    return found


def _direct_hidden(session, cells, ops, groups):
    """Hidden energies at the probed slews; a flop's stored state runs only its hidden edges, each
    from the stored bit of its state, as the characterisation runs them."""
    jobs = []
    for group in groups:
        if isinstance(group.states[0], (arcs.HiddenState, flops.StoredHidden)):
            cell = cells[group.cell]
            (state,) = group.states
            slews = list(dict.fromkeys(slew for name in TABLES for slew, _ in group.points[name]))
            points = schedule.quiet_points([slew * 1e-9 for slew in slews], cell.loads[0] * 1e-12)
            if isinstance(state, flops.StoredHidden):
                jobs.append((group, state, slews, hidden.stored_points(state, points),
                             renderer(clocked.event_deck, cell, state, "unseen")))
                continue
            jobs.append((group, state, slews, points, renderer(hidden.hidden_deck, cell, state, "unseen")))
    results = run_edges(session, [("hidden", cells[group.cell], state, render, points)
                                  for group, state, _, points, render in jobs],
                        {(name, cell.corner.name): ops[name] for name, cell in cells.items()},
                        "unseen hidden")
    direct = {}
    for (group, state, slews, points, _), result in zip(jobs, results):
        cell = cells[group.cell]
        if isinstance(state, flops.StoredHidden):
            direct.update(_stored_values(cell, group, state, result, points, ops[group.cell]))
            continue
        for index, point in enumerate((slew, None) for slew in slews):
            values = {}
            try:
                for plot, plan in edges.edge_pair(result, points, index):
                    edge = edges.measure_edge(cell, plot, state.pin, None, state.side, plan.rising,
                                              plan.window(), ops[group.cell])
                    values["rise_power" if plan.rising else "fall_power"] = edge.window.net
            except (MeasureError, run.RunError) as error:
                raise GateError(f"{group.cell} {group.label} at {point[0]:g} ns: {error}") from None
            direct[group.cell, state, point] = values
    return direct


def _stored_values(cell, group, state, result, points, ops):
    found = {}
    for position, (slew, _, plan) in enumerate(points):
        point = (float(f"{slew * 1e9:.6g}"), None)
        try:
            edge = edges.measure_edge(cell, result.plot(position), state.pin, None, state.side, plan.rising,
                                      plan.window(), ops)
        except (MeasureError, run.RunError) as error:
            raise GateError(f"{group.cell} {group.label} at {point[0]:g} ns {edge_name(plan.rising)}: "
                            f"{error}") from None
        name = "rise_power" if plan.rising else "fall_power"
        found.setdefault((group.cell, state, point), {})[name] = edge.window.net
    return found


def compare(groups, direct):
    """One row (ratio, cell, group, table, slew ns, load pF, written J, direct J, run's load pF) a
    table and point; the load is the table's index value, and the run's load the external one."""
    rows = []
    for group in groups:
        for name, table in group.tables.items():
            for point in group.points[name]:
                at = group.run_at(name, point)
                measured = [direct[group.cell, state, at][name] for state in group.states]
                value = sum(measured) / len(measured)
                written = table.at(*[axis for axis in point if axis is not None])
                ratio = bench.excess(written, value, ENERGY_SHARE, ENERGY_FLOOR)
                rows.append((ratio, group.cell, group.label, name, point[0], point[1], written, value, at[1]))
    return rows


def describe(row):
    ratio, cell, label, name, slew, load, written, value, external = row
    at = f"{slew:g} ns" + (f" and {load:g} pF" if load is not None else "")
    if external != load:
        at += f" ({external:g} pF external)"
    return (f"{cell} {label} {name} at {at}: written {written * 1e15:.4f} fJ, direct {value * 1e15:.4f} fJ, "
            f"ratio {ratio:.3f}")


def measure(signoff, cell_names, jobs, build, path):
    """Every written energy table's groups in the library at path, and the comparison rows of
    their direct runs, which are simulated under build."""
    groups, rows, _, _ = measure_all(signoff, cell_names, jobs, build, path)
    return groups, rows


def measure_all(signoff, cell_names, jobs, build, path):
    """The energy groups and their rows, and the transition groups without when and their rows
    (unseen_transition), from one set of direct runs."""
    library = bench.read_library(path)
    cells = {name: bench.bench_cell(name, signoff) for name in cell_names}
    groups, timing_groups = [], []
    for name, cell in cells.items():
        written = bench.library_cell(library, name, path)
        groups += groups_of(cell, written, path)
        timing_groups += unseen_transition.groups_of(cell, written, path)
    missing = unseen_transition.missing_fixed(timing_groups, cell_names)
    if missing:
        raise GateError(f"{path}: no written group takes the fixed case {missing[0]}")

    session = Session(jobs, build, "unseen energy ")
    data = {(cell.name, cell.corner.name): characterise.new_data(cell) for cell in cells.values()}
    ops_by_cell = states.leakage(session, list(cells.values()), data)
    expected = timing.pilots(session, list(cells.values()), data)
    enables = tristate.pilots(session, list(cells.values()), data)
    clocked_cells = {group.cell: cells[group.cell] for group in groups
                     if isinstance(group.states[0], flops.EventState)}
    events = clocked.pilots(session, list(clocked_cells.values()), data) if clocked_cells else {}
    misses = [f"{key[0]}: {miss['item']}: {miss['reason']}" for key, entry in data.items() for miss in entry.misses]
    if misses:
        raise GateError("; ".join(misses))
    ops = {name: ops_by_cell[name, cell.corner.name] for name, cell in cells.items()}

    direct = _direct_states(session, cells, ops, {**expected, **enables, **events},
                            groups + [group for group, _ in timing_groups])
    direct.update(_direct_hidden(session, cells, ops, groups))
    return groups, compare(groups, direct), timing_groups, unseen_transition.compare(timing_groups, direct)


def gate(signoff, cell_names, jobs, build, path):
    """Worst ratio of error to bound over five off-grid points of every written energy table; the
    lines end with the figure of the transition tables of the groups without when, at the same
    points and the fixed cases, from the same runs."""
    groups, rows, timing_groups, timing_rows = measure_all(signoff, cell_names, jobs, build, path)
    lines = []
    for group in groups:
        for name in TABLES:
            if name in group.unprobed:
                lines.append(f"{group.cell} {group.label} {name}: not probed, written as zeros because "
                             f"{group.unprobed[name]}")
                continue
            mine = [row for row in rows if row[1] == group.cell and row[2] == group.label and row[3] == name]
            lines.append(describe(bench.worst(mine)))
    top = bench.worst(rows)
    lines.append(f"worst: {describe(top)}")
    transition, more = unseen_transition.summary(timing_groups, timing_rows)
    lines += more + [f"transition_excess = {transition:.4g}"]
    return top[0], lines

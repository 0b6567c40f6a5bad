from ..spice import run
from ..spice.measure import MeasureError
from . import arcs, clocked, flop
from .cell import bench, quiet_loads
from .edges import edge_pair, measure_edge
from .schedule import point_lists, quiet_points
from .session import renderer


def hidden_deck(cell, state, points, tag="hidden"):
    """points: list of (slew s, load F, Schedule); the load is the same for all."""
    fields = bench(cell, state.pin, state.side)
    fields.update(point_lists(cell, points), loads=quiet_loads(cell, points[0][1]))
    name = f"{cell.corner.name}/{cell.name}/{tag}_{state.pin}_{fields['when']}"
    return run.Deck(name, run.render("hidden.sp", **fields), [p[2].stop for p in points],
                    f"{cell.name}/hidden")


def states(cell):
    """Side states under which a pin toggles and every output holds; a flop's are StoredHidden,
    whose side holds the stored bit too."""
    if cell.storage:
        return flop.hidden_states(cell)
    common = None
    for output, function in cell.functions.items():
        found = set(arcs.hidden_states(cell.inputs, function, cell.three_states.get(output)))
        common = found if common is None else common & found
    return sorted(common or [])


def jobs(cell):
    """One job of (kind, cell, what, render, points) for each hidden state, over every slew."""
    quiet = quiet_points([s * 1e-9 for s in cell.slews], cell.loads[0] * 1e-12)
    if cell.storage:
        return [("hidden", cell, state, renderer(clocked.event_deck, cell, state, "hidden"), stored_points(state, quiet))
                for state in states(cell)]
    return [("hidden", cell, state, renderer(hidden_deck, cell, state, "hidden"), quiet) for state in states(cell)]


def stored_points(state, quiet):
    """The points of a StoredHidden: those of quiet whose edge is hidden, each from its state."""
    found = []
    for slew, load, plan in quiet:
        if plan.rising in state.edges:
            start = dict(state.side)
            start[state.pin] = not plan.rising
            found += clocked.started([(slew, load, plan)], start.items())
    return found


def measure_stored(cell, state, result, points, ops, data):
    """A StoredHidden's energies at every slew; an edge that is not hidden holds zero, its energy
    being in an arc's tables."""
    energies = {True: [0.0] * len(data.slews), False: [0.0] * len(data.slews)}
    failures = []
    for position, (slew, _, plan) in enumerate(points):
        try:
            edge = measure_edge(cell, result.plot(position), state.pin, None, state.side, plan.rising,
                                plan.window(), ops)
            energies[plan.rising][data.slews.index(float(f"{slew * 1e9:.6g}"))] = edge.window.net
        except (MeasureError, run.RunError) as error:
            failures.append(f"slew {slew * 1e9:g} ns {'rising' if plan.rising else 'falling'}: {error}")
    item = f"{state.pin} hidden when {state.when}"
    if failures:
        data.misses.append({"item": item, "reason": f"{len(failures)} of {len(points)} edges failed; " + failures[0]})
        return None
    return {"pin": state.pin, "side": [list(s) for s in state.side], "when": state.when,
            "rise_power": energies[True], "fall_power": energies[False],
            "edges": ["rise" if rising else "fall" for rising in state.edges]}


def measure_hidden(cell, state, result, points, ops, data):
    if cell.storage:
        return measure_stored(cell, state, result, points, ops, data)
    rise, fall = [], []
    failures = []
    for index in range(len(points) // 2):
        try:
            (rise_plot, rise_plan), (fall_plot, fall_plan) = edge_pair(result, points, index)
            first = measure_edge(cell, rise_plot, state.pin, None, state.side, True, rise_plan.window(), ops)
            second = measure_edge(cell, fall_plot, state.pin, None, state.side, False, fall_plan.window(), ops)
            rise.append(first.window.net)
            fall.append(second.window.net)
        except (MeasureError, run.RunError) as error:
            failures.append(f"slew {points[2 * index][0] * 1e9:g} ns: {error}")
    item = f"{state.pin} hidden when {state.when}"
    if failures:
        data.misses.append({"item": item, "reason": f"{len(failures)} of {len(points) // 2} points failed; "
                            + failures[0]})
        return None
    return {"pin": state.pin, "side": [list(s) for s in state.side], "when": state.when,
            "rise_power": rise, "fall_power": fall}

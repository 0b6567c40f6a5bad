"""A flop's decks, arcs and measurement, each point starting from a stored state that a .nodeset
proposes and the point's check at time 0 confirms."""
import dataclasses

import numpy as np

from ..spice import measure, run
from ..spice.measure import MeasureError
from . import flop as flops
from .cell import bench
from .edges import measure_event
from .schedule import pilot_schedule, point_lists, schedule
from .session import renderer
from .timing import Expected

TABLES = {"rise": ("cell_rise", "rise_transition", "rise_power"),
          "fall": ("cell_fall", "fall_transition", "fall_power")}


def label(what):
    if isinstance(what, flops.EventState):
        return f"{what.output}_{what.kind}_{what.when or 'always'}"
    if isinstance(what, flops.StoredHidden):
        return what.when
    pin, side = what
    return "_".join(f"{name}{int(level)}" for name, level in side)


def event_deck(cell, what, points, tag):
    """One deck of a flop: what is an EventState, a StoredHidden or the (pin, side) of a pin
    capacitance run; points are (slew s, load F, Schedule) whose start gives every level before
    the edge. An EventState's output takes each point's load and every other output the first
    index value; the other decks load every output with the first point's load."""
    pin = what[0] if isinstance(what, tuple) else what.pin
    measured = what.output if isinstance(what, flops.EventState) else None
    kind = "arc" if measured else ("hidden" if isinstance(what, flops.StoredHidden) else "pincap")
    fields = bench(cell, pin, ())
    vdd = cell.corner.vdd
    starts = [dict(p[2].start) for p in points]
    if not all(starts):
        raise run.RunError(f"{cell.name}: a point of {kind} {label(what)} has no stored state to start from")
    others = [p for p in cell.inputs if p != pin]
    levels = {f"lvl_{p.lower()}": [vdd if s[p] else 0.0 for s in starts] for p in others}
    nodes = [cell.storage.node_levels(s) for s in starts]
    levels.update({f"ns_{node}": [vdd if n[node] else 0.0 for n in nodes] for node in nodes[0]})
    fixed = cell.loads[0] * 1e-12 if measured else points[0][1]
    loads = [f"cload_{o.lower()} {o.lower()} 0 " + ("{load}" if o == measured else f"{fixed:g}")
             for o in cell.outputs]
    fields.update(point_lists(cell, points), kind=kind, what=label(what),
                  load_list=run.spice_numbers(p[1] for p in points), loads="\n".join(loads),
                  level_params=" ".join(f"{name}=0" for name in levels),
                  side_sources="\n".join(f"v{p.lower()} {p.lower()} 0 {{lvl_{p.lower()}}}" for p in others),
                  nodeset=" ".join(f"v(xdut.{node})={{ns_{node}}}" for node in nodes[0]),
                  level_vectors="\n".join(f"compose levels_{name} values {run.spice_numbers(values)} 0"
                                          for name, values in levels.items()),
                  level_alters="\n".join(f"  let level = levels_{name}[k]\n  alterparam {name} = $&level"
                                         for name in levels))
    name = f"{cell.corner.name}/{cell.name}/{tag}_{pin}_{label(what)}"
    return run.Deck(name, run.render("event.sp", **fields), [p[2].stop for p in points], f"{cell.name}/{kind}")


def started(points, start):
    """points with every Schedule starting from start."""
    return [(slew, load, dataclasses.replace(plan, start=tuple(start))) for slew, load, plan in points]


# the events of one state

def rises(cell, state, start):
    """Whether the state's output rises on the edge from start."""
    before = dict(start)
    after = cell.storage.after(before, state.pin, not before[state.pin])
    return cell.functions[state.output].evaluate(after)


def moved(cell, start, pin):
    """How many outputs the edge of pin from start moves."""
    before = dict(start)
    after = cell.storage.after(before, pin, not before[pin])
    return sum(f.evaluate(before) != f.evaluate(after) for f in cell.functions.values())


def state_points(cell, state, grid, plan_of):
    """(slew s, load F, Schedule) of each start of the state at each (slew s, load F) of grid,
    grid point by grid point; plan_of(slew, rising, out_rising, load) gives the Schedule."""
    points = []
    for slew, load in grid:
        for start in state.starts:
            rising = not dict(start)[state.pin]
            plan = plan_of(slew, rising, rises(cell, state, start), load)
            points.append((slew, load, dataclasses.replace(plan, start=tuple(start))))
    return points


def pilots(session, cells, data, outputs=None):
    """Expected output transition and delay of every EventState, at the ends of both axes, or of
    those that move the output that outputs names for the cell."""
    work = []
    for cell in cells:
        if not cell.storage:
            continue
        slews = sorted({cell.slews[0] * 1e-9, cell.slews[-1] * 1e-9})
        loads = [cell.loads[0] * 1e-12, cell.loads[-1] * 1e-12]
        grid = [(slew, load) for slew in slews for load in loads]
        for state in cell.event_states():
            if outputs is not None and state.output != outputs[cell.name]:
                continue
            points = state_points(cell, state, grid, lambda slew, rising, out, load: pilot_schedule(slew, rising))
            work.append((cell, state, points, slews, loads))
    results = session.points([(renderer(event_deck, cell, state, "pilot"), points)
                              for cell, state, points, _, _ in work], "flop pilots")
    expected = {}
    for (cell, state, points, slews, loads), result in zip(work, results):
        try:
            expected[cell.name, cell.corner.name, state] = expected_of(cell, state, result, points, slews, loads)
        except (MeasureError, run.RunError) as error:
            data[cell.name, cell.corner.name].misses.append({"item": item(state), "reason": f"pilot: {error}"})
    return expected


def expected_of(cell, state, result, points, slews, loads):
    shape = (len(slews), len(loads))
    transitions, delays = {}, {}
    for position, (slew, load, plan) in enumerate(points):
        plot = result.plot(position)
        start, stop, _ = plan.window()
        t = plot["time"].real
        vin, vout = plot[f"v({state.pin.lower()})"].real, plot[f"v({state.output.lower()})"].real
        out_rising = rises(cell, state, plan.start)
        index = (slews.index(slew), loads.index(load))
        transitions.setdefault(out_rising, np.zeros(shape))[index] = measure.transition(
            t, vout, cell.corner.vdd, out_rising, start, stop)
        delays.setdefault(out_rising, np.zeros(shape))[index] = measure.delay(
            t, vin, vout, cell.corner.vdd, plan.rising, out_rising, start, stop)
    return Expected(list(slews), list(loads), transitions, delays)


def item(state):
    return f"{state.pin}->{state.output} {state.kind}{' when ' + state.when if state.when else ''}"


def arc_points(cell, state, expected, grid):
    """The points of an EventState at each (slew ns, load pF) of grid."""
    def plan_of(slew, rising, out_rising, load):
        return schedule(slew, rising, expected(load, out_rising), expected.delay(load, out_rising, slew),
                        expected(load, out_rising, slew))
    return state_points(cell, state, [(s * 1e-9, l * 1e-12) for s, l in grid], plan_of)


def jobs(cells, expected):
    found = []
    for (name, corner, state), function in expected.items():
        cell = next(c for c in cells if (c.name, c.corner.name) == (name, corner))
        grid = [(slew, load) for slew in cell.slews for load in cell.loads]
        found.append(("event", cell, state, renderer(event_deck, cell, state, "arc"),
                      arc_points(cell, state, function, grid)))
    return found


# measurement

def edge_values(cell, state, plot, plan, load, ops):
    """(edge name, delay, transition, event energy) of one point; the energy is the supply's less
    the window's leakage and less the C VDD^2 of each output that rises, loaded as the deck loads it."""
    before = dict(plan.start)
    after = cell.storage.after(before, state.pin, plan.rising)
    loads = {o: (load if o == state.output else cell.loads[0] * 1e-12) for o in cell.outputs}
    edge = measure_event(cell, plot, state.pin, state.output, before, after, plan.window(), ops, loads=loads)
    name = "rise" if cell.functions[state.output].evaluate(after) else "fall"
    return name, edge.delay, edge.transition, edge.window.net - edge.charged


def event_tables(cell, state, result, points, shape, ops):
    """Delay, transition and event energy tables of an EventState over the grid of shape, and the
    failures by point."""
    tables = {name: np.full(shape, np.nan) for names in TABLES.values() for name in names}
    shares = {}
    failures = []
    per_point = len(state.starts)
    for position, (slew, load, plan) in enumerate(points):
        i, j = divmod(position // per_point, shape[1])
        try:
            name, delay, transition, energy = edge_values(cell, state, result.plot(position), plan, load, ops)
        except (MeasureError, run.RunError) as error:
            failures.append(f"slew {slew * 1e9:g} ns load {load * 1e12:g} pF: {error}")
            continue
        for key, value in zip(TABLES[name], (delay, transition, energy)):
            tables[key][i, j] = value
        shares[name] = moved(cell, plan.start, state.pin)
    return tables, shares, failures


def split(energy, outputs):
    """Each output's share of an event that moves n outputs, over a table whose first load column
    is L0, at which every other output is loaded: E(L) - E(L0) (n - 1) / n.

    OpenSTA adds the internal power of every output pin, so the shares must add up to the event
    once. At L0 each output holds E(L0) / n, and at other loads the shares add up to the event
    wherever each output stage draws from its own load alone.
    """
    energy = np.asarray(energy, dtype=float)
    return share(energy, energy[:, :1], outputs)


def share(energy, first, outputs):
    """One output's share of an event energy, from the same slew's energy at the first load."""
    return energy - first * (outputs - 1) / outputs


def with_first_loads(cell, grid):
    """The (slew ns, load pF) points of grid and each slew's first load, from which the shares
    of an event's energy are taken, in order and once each."""
    return list(dict.fromkeys(list(grid) + [(slew, cell.loads[0]) for slew, _ in grid]))


def measure_state(cell, state, result, points, ops, data):
    """The Liberty entry of one EventState, or None with a miss."""
    shape = (len(data.slews), len(data.loads))
    if data.loads[0] != cell.loads[0]:
        raise run.RunError(f"{cell.name}: the energy split needs the first load {cell.loads[0]:g} pF on the grid")
    tables, shares, failures = event_tables(cell, state, result, points, shape, ops)
    if failures:
        data.misses.append({"item": item(state), "reason": f"{len(failures)} of {len(points)} edges failed; "
                            + failures[0]})
        return None
    written = {}
    for name, names in TABLES.items():
        if name not in shares:
            continue
        written[names[0]] = tables[names[0]].tolist()
        written[names[1]] = tables[names[1]].tolist()
        written[names[2]] = split(tables[names[2]], shares[name]).tolist()
    return {"pin": state.pin, "output": state.output, "side": [list(s) for s in state.side],
            "when": state.when, "sdf_cond": state.sdf_cond, "sense": state.sense, "type": state.kind,
            "shares": shares, "tables": written}


def values_at(cell, state, result, points, grid, ops):
    """{(slew ns, load pF): table values} of an EventState at the points of grid, which must hold
    each slew's first load; the energies are each output's share, as the tables hold them."""
    per_point = len(state.starts)
    raw, shares = {}, {}
    for position, (slew, load, plan) in enumerate(points):
        point = grid[position // per_point]
        try:
            name, delay, transition, energy = edge_values(cell, state, result.plot(position), plan, load, ops)
        except (MeasureError, run.RunError) as error:
            raise MeasureError(f"at {point[0]:g} ns and {point[1]:g} pF: {error}") from None
        raw.setdefault(point, {}).update(zip(TABLES[name], (delay, transition, energy)))
        shares[name] = moved(cell, plan.start, state.pin)
    found = {}
    for (slew, load), values in raw.items():
        first = raw[slew, cell.loads[0]]
        found[slew, load] = dict(values)
        for name, outputs in shares.items():
            power = TABLES[name][2]
            found[slew, load][power] = share(values[power], first[power], outputs)
    return found

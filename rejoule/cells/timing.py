from dataclasses import dataclass

import numpy as np

from ..liberty.tables import interpolate
from ..spice import measure, run
from ..spice.measure import MeasureError
from . import arcs
from .cell import bench
from .edges import edge_pair, measure_edge, thresholds
from .schedule import pilot_schedule, point_lists, schedule
from .session import renderer

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")


def arc_deck(cell, state, points, tag):
    """points: list of (slew s, load F, Schedule)."""
    fields = bench(cell, state.pin, state.side)
    fields.update(point_lists(cell, points), output=state.output.lower(),
                  loads=run.spice_numbers(p[1] for p in points))
    name = f"{cell.corner.name}/{cell.name}/{tag}_{state.pin}_{fields['when']}"
    return run.Deck(name, run.render("arc.sp", **fields), [p[2].stop for p in points],
                    f"{cell.name}/arc")


def arc_item(state):
    return f"{state.pin}->{state.output} when {state.when or 'always'}"


# pilots

@dataclass
class Expected:
    """Output transition and delay of each output edge, from the pilot's points over slew and load."""
    slews: list
    loads: list
    transitions: dict     # output rising -> s at each slew and load
    delays: dict

    def _at(self, table, load, slew):
        values = table
        if len(self.slews) == 1 or slew is None:
            return interpolate(values[0], self.loads, load)
        return interpolate(values, self.slews, slew, self.loads, load)

    def __call__(self, load, out_rising, slew=None):
        """At the fastest slew, or at slew where it is given."""
        return self._at(self.transitions[out_rising], load, slew)

    def delay(self, load, out_rising, slew=None):
        return self._at(self.delays[out_rising], load, slew)


def expected_transitions(cell, state, result, points, slews, loads):
    """The expected output transition and delay of an arc state, from its pilot run."""
    shape = (len(slews), len(loads))
    transitions = {True: np.zeros(shape), False: np.zeros(shape)}
    delays = {True: np.zeros(shape), False: np.zeros(shape)}
    th = thresholds(cell.corner)
    vdd = cell.corner.vdd
    for index in range(len(slews) * len(loads)):
        for plot, plan in edge_pair(result, points, index):
            start, stop, _ = plan.window()
            t = plot["time"].real
            vin, vout = plot[f"v({state.pin.lower()})"].real, plot[f"v({state.output.lower()})"].real
            out_rising = cell.functions[state.output].evaluate({**dict(state.side), state.pin: plan.rising})
            position = divmod(index, len(loads))
            transitions[out_rising][position] = measure.transition(t, vout, vdd, out_rising, start, stop)
            delays[out_rising][position] = measure.delay(
                t, vin, vout, vdd, plan.rising, out_rising, start, stop,
                th["in_rise"] if plan.rising else th["in_fall"], th["out_rise"] if out_rising else th["out_fall"])
    return Expected(list(slews), list(loads), transitions, delays)


def pilots(session, cells, data):
    """Expected output transition and delay of every arc state, at the ends of both axes."""
    pilots = []
    for cell in cells:
        slews = sorted({cell.slews[0] * 1e-9, cell.slews[-1] * 1e-9})
        loads = [cell.loads[0] * 1e-12, cell.loads[-1] * 1e-12]
        points = [(slew, load, pilot_schedule(slew, rising))
                  for slew in slews for load in loads for rising in (True, False)]
        for state in cell.arc_states():
            pilots.append((cell, state, points, slews, loads))
    results = session.points([(renderer(arc_deck, cell, state, "pilot"), points)
                              for cell, state, points, _, _ in pilots], "pilots")
    expected = {}
    for (cell, state, points, slews, loads), result in zip(pilots, results):
        try:
            expected[cell.name, cell.corner.name, state] = expected_transitions(
                cell, state, result, points, slews, loads)
        except (MeasureError, run.RunError) as error:
            data[cell.name, cell.corner.name].misses.append(
                {"item": arc_item(state), "reason": f"pilot: {error}"})
    return expected


# the grid

def arc_points(cell, state, expected, grid):
    """(slew s, load F, Schedule) of the rising and the falling input edge of each (slew ns, load pF)
    of grid, in order."""
    points = []
    for slew, load in grid:
        for rising in (True, False):
            out_rising = cell.functions[state.output].evaluate({**dict(state.side), state.pin: rising})
            plan = schedule(slew * 1e-9, rising, expected(load * 1e-12, out_rising),
                            expected.delay(load * 1e-12, out_rising, slew * 1e-9),
                            expected(load * 1e-12, out_rising, slew * 1e-9))
            points.append((slew * 1e-9, load * 1e-12, plan))
    return points


def jobs(cells, expected):
    """One job of (kind, cell, what, render, points) for each arc state with a pilot."""
    found = []
    for (name, corner, state), function in expected.items():
        cell = next(c for c in cells if (c.name, c.corner.name) == (name, corner))
        grid = [(slew, load) for slew in cell.slews for load in cell.loads]
        points = arc_points(cell, state, function, grid)
        found.append(("arc", cell, state, renderer(arc_deck, cell, state, "arc"), points))
    return found


# measurement

def measure_arc_point(cell, state, result, points, index, ops, own=0.0):
    """The six table values of one arc state at grid point index, in SI units; own is the
    output's own rise capacitance where it is a three-state output, whose load axis takes it in."""
    values = {}
    vdd = cell.corner.vdd
    load = points[2 * index][1]
    for plot, plan in edge_pair(result, points, index):
        edge = measure_edge(cell, plot, state.pin, state.output, state.side, plan.rising, plan.window(), ops)
        if cell.functions[state.output].evaluate({**dict(state.side), state.pin: plan.rising}):
            values.update(cell_rise=edge.delay, rise_transition=edge.transition,
                          rise_power=measure.rise_power(edge.window, load + own, vdd))
        else:
            values.update(cell_fall=edge.delay, fall_transition=edge.transition,
                          fall_power=measure.fall_power(edge.window))
    return values


def measure_arc(cell, state, result, points, ops, data):
    shape = (len(data.slews), len(data.loads))
    tables = {name: np.full(shape, np.nan) for name in TABLES}
    failures = []
    own = 0.0
    if state.output in data.three_states:
        own = data.outputs.get(state.output, {}).get("rise_capacitance")
        if own is None:
            data.misses.append({"item": arc_item(state), "reason": f"{state.output} has no capacitance"})
            return None
    for index in range(len(points) // 2):
        i, j = divmod(index, len(data.loads))
        slew, load, _ = points[2 * index]
        try:
            for name, value in measure_arc_point(cell, state, result, points, index, ops, own).items():
                tables[name][i, j] = value
        except (MeasureError, run.RunError) as error:
            failures.append(f"slew {slew * 1e9:g} ns load {load * 1e12:g} pF: {error}")
    if failures:
        data.misses.append({"item": arc_item(state), "reason": f"{len(failures)} of {len(points) // 2} points failed; "
                            + failures[0]})
        return None
    return {"pin": state.pin, "output": state.output, "side": [list(s) for s in state.side],
            "when": state.when, "sdf_cond": state.sdf_cond, "sense": state.sense,
            "tables": {name: table.tolist() for name, table in tables.items()}}

import dataclasses
import json
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import arcs, logic, measure, run
from .cell import GRID, CharacteriseError, bench, quiet_loads
from .edges import edge_pair, measure_edge, thresholds
from .measure import MeasureError
from .schedule import LEAD, pilot_schedule, point_lists, quiet_points, round_down, round_up, schedule
from .states import check_truth, leak_deck, read_leakage
from .tables import interpolate


TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")


def pincap_slew():
    return tomllib.loads(GRID.read_text())["pincap_slew_ns"]


# deck pieces

def arc_deck(cell, state, points, tag):
    """points: list of (slew s, load F, Schedule)."""
    fields = bench(cell, state.pin, state.side)
    fields.update(point_lists(cell, points), output=state.output.lower(),
                  loads=run.spice_numbers(p[1] for p in points))
    name = f"{cell.corner.name}/{cell.name}/{tag}_{state.pin}_{fields['when']}"
    return run.Deck(name, run.render("arc.sp", **fields), [p[2].stop for p in points])


def hidden_deck(cell, state, points, tag="hidden"):
    """points: list of (slew s, load F, Schedule); the load is the same for all."""
    fields = bench(cell, state.pin, state.side)
    fields.update(point_lists(cell, points), loads=quiet_loads(cell, points[0][1]))
    name = f"{cell.corner.name}/{cell.name}/{tag}_{state.pin}_{fields['when']}"
    return run.Deck(name, run.render("hidden.sp", **fields), [p[2].stop for p in points])


def pincap_deck(cell, what, points, tag="pincap"):
    """what: (pin, side); points: (slew s, load F, Schedule) of each edge."""
    pin, side = what
    fields = bench(cell, pin, side)
    fields.update(point_lists(cell, points), loads=quiet_loads(cell, points[0][1]))
    name = f"{cell.corner.name}/{cell.name}/{tag}_{pin}_{fields['when']}"
    return run.Deck(name, run.render("pincap.sp", **fields), [p[2].stop for p in points])


# measurement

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


# the whole cell

@dataclass
class CellData:
    cell: str
    corner: str
    vdd: float
    area: float
    slews: list
    loads: list
    functions: dict
    pins: list = field(default_factory=list)
    inputs: dict = field(default_factory=dict)
    arcs: list = field(default_factory=list)
    hidden: list = field(default_factory=list)
    leakage: list = field(default_factory=list)
    misses: list = field(default_factory=list)

    def save(self, path):
        path.write_text(json.dumps(self.__dict__, indent=1))

    @classmethod
    def load(cls, path):
        return cls(**json.loads(Path(path).read_text()))


class Session:
    """Runs the stages of a characterisation on one process pool and cache, keeping the tallies."""

    def __init__(self, jobs, build, label=""):
        self.jobs = jobs
        self.build = build
        self.label = label
        self.tallies = []

    def batch(self, decks, stage):
        results, tally = run.run_decks(decks, self.jobs, self.build, f"{self.label}{stage}: ")
        self.tallies.append(tally)
        return results

    def points(self, jobs, stage):
        """Run jobs of (render, points), where render(points, tag) gives a Deck, and return one
        Result each.

        ngspice 45 now and then lands a few rounding steps short of a breakpoint, cuts its step
        below the minimum and aborts with "timestep too small". A point that aborts is run once
        more in a deck of its own with a 10% smaller step, and takes that run's plot; a point whose
        repeat fails too keeps both reasons and stays failed.
        """
        results = self.batch([render(points, "") for render, points in jobs], stage)
        aborted = {}
        for index, ((_, points), result) in enumerate(zip(jobs, results)):
            for point, reason in sorted(result.failures.items()):
                if run.ABORT.search(reason):
                    aborted.setdefault(index, {})[point] = smaller_step(points[point])
        self.again(jobs, results, aborted, f"{stage} repeats", "repeat", "repeated with a smaller step")
        return results

    def again(self, jobs, results, changed, stage, tag, why):
        """Run the points of changed ({job index: {point: new point}}) again in decks of their own,
        and give each its new plot, or its new failure beside the first."""
        repeats = [(index, sorted(points), jobs[index][0]([points[p] for p in sorted(points)], tag))
                   for index, points in changed.items() if points]
        if not repeats:
            return
        for (index, positions, _), result in zip(repeats, self.batch([deck for _, _, deck in repeats], stage)):
            first = results[index]
            for position, point in enumerate(positions):
                if position in result.failures:
                    first.failures[point] = "; ".join(
                        filter(None, [first.failures.get(point), f"{why}: {result.failures[position]}"]))
                else:
                    first.failures.pop(point, None)
                    first.plots[point] = result.plots[position]

    def leakage(self, cells, data):
        """DC runs of every input state: leakage, truth table and the states' supply currents."""
        leak = [leak_deck(cell) for cell in cells]
        results = self.batch([deck for deck, _ in leak], "leakage")
        ops_by_cell = {}
        for cell, (_, states), result in zip(cells, leak, results):
            entry = data[cell.name, cell.corner.name]
            if result.failures:
                entry.misses.append({"item": "leakage", "reason": "; ".join(
                    f"state {p}: {r}" for p, r in result.failures.items())})
                continue
            ops = read_leakage(cell, result, states)
            check_truth(cell, ops)
            ops_by_cell[cell.name, cell.corner.name] = ops
            for op in ops.values():
                entry.leakage.append({"when": cell.when_state(op.levels), "value": op.power})
        return ops_by_cell

    def pilots(self, cells, data):
        """Expected output transition and delay of every arc state, at the ends of both axes."""
        pilots = []
        for cell in cells:
            slews = sorted({cell.slews[0] * 1e-9, cell.slews[-1] * 1e-9})
            loads = [cell.loads[0] * 1e-12, cell.loads[-1] * 1e-12]
            points = [(slew, load, pilot_schedule(slew, rising))
                      for slew in slews for load in loads for rising in (True, False)]
            for output, function in cell.functions.items():
                for state in arcs.arc_states(cell.inputs, output, function):
                    pilots.append((cell, state, points, slews, loads))
        results = self.points([(renderer(arc_deck, cell, state, "pilot"), points)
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


def smaller_step(point):
    slew, load, plan = point
    return slew, load, dataclasses.replace(plan, step=round_down(plan.step * 0.9), gap=round_down(plan.gap * 0.9),
                                           cap=round_down(plan.cap * 0.9))


def arc_item(state):
    return f"{state.pin}->{state.output} when {state.when or 'always'}"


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


def renderer(deck, cell, what, tag):
    """A render(points, tag) for Session.points; what is an arc or hidden state, or (pin, side)."""
    def render(points, repeat):
        return deck(cell, what, points, f"{tag}_{repeat}" if repeat else tag)
    return render


def new_data(cell):
    return CellData(cell.name, cell.corner.name, cell.corner.vdd, cell.area, cell.slews, cell.loads,
                    cell.function_text, list(cell.inputs))


def characterise(cells, jobs, build, label=""):
    """Characterise (cell, corner) pairs; returns a CellData each and the run tallies."""
    session = Session(jobs, build, label)
    data = {(cell.name, cell.corner.name): new_data(cell) for cell in cells}
    ops_by_cell = session.leakage(cells, data)
    live = [cell for cell in cells if (cell.name, cell.corner.name) in ops_by_cell]
    expected = session.pilots(live, data)

    # arcs, hidden power and pin capacitance
    jobs_list = []
    for (name, corner, state), function in expected.items():
        cell = next(c for c in live if (c.name, c.corner.name) == (name, corner))
        grid = [(slew, load) for slew in cell.slews for load in cell.loads]
        points = arc_points(cell, state, function, grid)
        jobs_list.append(("arc", cell, state, renderer(arc_deck, cell, state, "arc"), points))
    for cell in live:
        quiet = quiet_points([s * 1e-9 for s in cell.slews], cell.loads[0] * 1e-12)
        for state in _hidden(cell):
            jobs_list.append(("hidden", cell, state, renderer(hidden_deck, cell, state, "hidden"), quiet))
        for pin in cell.inputs:
            for side in _pincap_sides(cell, pin):
                points = quiet_points([pincap_slew() * 1e-9], cell.loads[0] * 1e-12)
                render = renderer(pincap_deck, cell, (pin, side), "pincap")
                jobs_list.append(("pincap", cell, (pin, side), render, points))
    results = run_edges(session, jobs_list, ops_by_cell, "arcs")

    charges = {}
    for (kind, cell, what, _, points), result in zip(jobs_list, results):
        key = (cell.name, cell.corner.name)
        ops = ops_by_cell[key]
        if kind == "arc":
            entry = _measure_arc(cell, what, result, points, ops, data[key])
            if entry:
                data[key].arcs.append(entry)
        elif kind == "hidden":
            entry = _measure_hidden(cell, what, result, points, ops, data[key])
            if entry:
                data[key].hidden.append(entry)
        else:
            # a pin averaged over several side states has no value once one of them fails
            pin, side = what
            pins = charges.setdefault(key, {})
            try:
                measured = measure_pincap(cell, result, points, pin, side, ops)
            except (MeasureError, run.RunError, CharacteriseError) as error:
                data[key].misses.append({"item": f"{pin} capacitance",
                                         "reason": f"when {logic.when(side) or 'always'}: {error}"})
                pins[pin] = None
                continue
            if pins.get(pin, []) is not None:
                pins.setdefault(pin, []).append(measured)

    for key, pins in charges.items():
        vdd = data[key].vdd
        for pin, measured in pins.items():
            if measured is None:
                continue
            rise = sum(q[0] for q in measured) / len(measured) / vdd
            fall = sum(q[1] for q in measured) / len(measured) / vdd
            data[key].inputs[pin] = {"rise_capacitance": rise, "fall_capacitance": fall}
    return [data[cell.name, cell.corner.name] for cell in cells], session.tallies


def run_edges(session, jobs, ops_by_cell, stage):
    """Run jobs of (kind, cell, what, render, points), with the repeats of aborted points and of
    edges that outlast their fine stretch, and return one Result each."""
    results = session.points([(job[3], job[4]) for job in jobs], stage)
    lengthen(session, jobs, results, ops_by_cell)
    return results


def lengthen(session, jobs, results, ops_by_cell):
    """Run again, with a longer fine stretch, every edge whose driven nodes settled after the
    stretch ended, since its estimate of the delay or the transition was short.

    jobs are (kind, cell, what, render, points) with kind arc, hidden or pincap. An edge that
    cannot be measured is left to the measurement that follows, which names its failure.
    """
    changed = {}
    for index, ((kind, cell, what, _, points), result) in enumerate(zip(jobs, results)):
        if cell.fine_steps:
            continue
        pin, output, side = (what.pin, what.output, what.side) if kind == "arc" else (
            (what.pin, None, what.side) if kind == "hidden" else (what[0], None, what[1]))
        for position, (slew, load, plan) in enumerate(points):
            try:
                edge = measure_edge(cell, result.plot(position), pin, output, side, plan.rising, plan.window(),
                                    ops_by_cell[cell.name, cell.corner.name])
            except (MeasureError, run.RunError):
                continue
            if edge.window.settle > plan.fine:
                fine = min(plan.stop, round_up(edge.window.settle + (plan.fine - LEAD)))
                changed.setdefault(index, {})[position] = (slew, load, dataclasses.replace(plan, fine=fine))
    session.again([(job[3], job[4]) for job in jobs], results, changed, "longer fine stretches", "longer",
                  "run again with a longer fine stretch")


def left_out(data):
    """Why a cell cannot be written, with the misses behind it; empty for a cell that can."""
    reasons = []
    for pin in data.pins:
        if pin not in data.inputs:
            why = [m["reason"] for m in data.misses if m["item"] == f"{pin} capacitance"]
            reasons.append(f"pin {pin} has no capacitance ({'; '.join(why) or 'not measured'})")
    if not data.leakage:
        why = [m["reason"] for m in data.misses if m["item"] == "leakage"]
        reasons.append(f"no leakage state was measured ({'; '.join(why) or 'not measured'})")
    return reasons


def measure_pincap(cell, result, points, pin, side, ops):
    """Charge the input source delivers on its rising edge and takes back on its falling edge."""
    charges = []
    for plot, plan in edge_pair(result, points, 0):
        edge = measure_edge(cell, plot, pin, None, side, plan.rising, plan.window(), ops)
        charge = measure.charge(plot["time"].real, plot[f"i(v{pin.lower()})"].real, edge.window.open,
                                edge.window.close)
        charges.append(charge if plan.rising else -charge)
    return tuple(charges)


def _hidden(cell):
    """Side states under which a pin toggles and every output holds."""
    states = None
    for output, function in cell.functions.items():
        found = set(arcs.hidden_states(cell.inputs, function))
        states = found if states is None else states & found
    return sorted(states or [])


def _pincap_sides(cell, pin):
    """A side state that sensitises nothing; where none exists, every sensitising one, averaged."""
    quiet = [s.side for s in _hidden(cell) if s.pin == pin]
    if quiet:
        return [quiet[0]]
    sides = []
    for output, function in cell.functions.items():
        sides += [s.side for s in arcs.arc_states(cell.inputs, output, function) if s.pin == pin]
    return sides


def measure_arc_point(cell, state, result, points, index, ops):
    """The six table values of one arc state at grid point index, in SI units."""
    values = {}
    vdd = cell.corner.vdd
    load = points[2 * index][1]
    for plot, plan in edge_pair(result, points, index):
        edge = measure_edge(cell, plot, state.pin, state.output, state.side, plan.rising, plan.window(), ops)
        if cell.functions[state.output].evaluate({**dict(state.side), state.pin: plan.rising}):
            values.update(cell_rise=edge.delay, rise_transition=edge.transition,
                          rise_power=measure.rise_power(edge.window, load, vdd))
        else:
            values.update(cell_fall=edge.delay, fall_transition=edge.transition,
                          fall_power=measure.fall_power(edge.window))
    return values


def _measure_arc(cell, state, result, points, ops, data):
    shape = (len(data.slews), len(data.loads))
    tables = {name: np.full(shape, np.nan) for name in TABLES}
    failures = []
    for index in range(len(points) // 2):
        i, j = divmod(index, len(data.loads))
        slew, load, _ = points[2 * index]
        try:
            for name, value in measure_arc_point(cell, state, result, points, index, ops).items():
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


def _measure_hidden(cell, state, result, points, ops, data):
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

import dataclasses
import json
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import arcs, kit, logic, measure, run
from .measure import MeasureError
from .tables import interpolate

GRID = Path(__file__).with_name("grid.toml")

# deck timing
LEAD = 0.1e-9           # first input edge starts here; each window opens half of it before its edge
MAX_STEP = 20e-12       # largest time step of any point
STEP_SHARE = 50         # step is the faster of ramp and expected transition over this
SETTLE_SPAN = 12        # expected output transitions allowed for settling after the ramp
SETTLE_MARGIN = 1.5e-9
HOLD_SPAN = 3           # expected output transitions the window stays open after settling
HOLD_MIN = 1e-9         # floating stack nodes creep for about this long after an edge
PILOT_SPAN = 10e-9      # per edge in the pilot runs, which find the expected transitions
PILOT_STEP = 1e-12
QUIET_SPAN = 2.5e-9     # per edge where the output holds (hidden power, pin capacitance)


TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")


class CharacteriseError(Exception):
    pass


@dataclass
class Cell:
    name: str
    corner: kit.Corner
    cdl: kit.CdlCell
    inputs: list
    outputs: list
    functions: dict           # output -> logic.Function
    function_text: dict       # output -> Liberty text
    area: float
    slews: list               # ns
    loads: list               # pF

    @property
    def internal(self):
        ports = {port.lower() for port in self.cdl.ports}
        nets = []
        for device in self.cdl.devices:
            for net in device[1:5]:
                if net.lower() not in ports and net.lower() not in nets:
                    nets.append(net.lower())
        return nets

    def when_state(self, levels):
        return logic.when([(pin, levels[pin]) for pin in self.inputs])


def _round_up(value, digits=4):
    """Round up to a number that ngspice's six-digit vector print gives back unchanged."""
    exponent = math.floor(math.log10(abs(value))) - digits + 1
    return math.ceil(value / 10 ** exponent) * 10 ** exponent


def _round_down(value, digits=3):
    exponent = math.floor(math.log10(abs(value))) - digits + 1
    return math.floor(value / 10 ** exponent) * 10 ** exponent


# axes

def insert(axis, inserts):
    """The axis with a point at fraction f of its k-th interval for each [k, f]."""
    points = set(axis)
    for interval, fraction in inserts:
        if not 1 <= interval < len(axis) or not 0 < fraction < 1:
            raise CharacteriseError(f"{GRID}: insert [{interval}, {fraction}] is outside an axis of {len(axis)} points")
        low, high = axis[interval - 1], axis[interval]
        points.add(float(f"{low + fraction * (high - low):.6g}"))
    return sorted(points)


def axes(shipped):
    """Shipped index values (ns, pF) with the project's added points."""
    grid = tomllib.loads(GRID.read_text())
    slews, loads = shipped
    return insert(slews, grid["slew_inserts"]), insert(loads, grid["load_inserts"])


def pincap_slew():
    return tomllib.loads(GRID.read_text())["pincap_slew_ns"]


# cell set-up

def load_cell(name, corner):
    typical = kit.corner(kit.typical_corner())
    cell_logic = kit.cell_logic(typical.lib_path, name)
    cdl = kit.cdl_cell(name)
    inputs = [p for p in cdl.ports if cdl.directions.get(p) == "I"]
    outputs = [p for p in cdl.ports if cdl.directions.get(p) == "O"]
    if not outputs:
        raise CharacteriseError(f"{name}: the CDL names no output pin")
    functions, texts = {}, {}
    for output in outputs:
        text = cell_logic.functions.get(output)
        if text is None:
            raise CharacteriseError(f"{name}: {typical.lib_path} gives pin {output} no function")
        functions[output] = logic.parse(text)
        texts[output] = text
        unknown = set(functions[output].inputs) - set(inputs)
        if unknown:
            raise CharacteriseError(f"{name}: function of {output} uses {sorted(unknown)}, not CDL inputs")
    shipped = kit.cell_logic(corner, name).axes
    if shipped is None:
        raise CharacteriseError(f"{name}: {corner.lib_path} has no delay table to take index values from")
    slews, loads = axes(shipped)
    return Cell(name, corner, cdl, inputs, outputs, functions, texts, kit.cell_area(name), slews, loads)


def driven_nodes(cell, levels):
    """Nets that the input levels connect to a rail through conducting transistors.

    A net that a transistor of the wrong type passes towards a rail (an NMOS pulling up) is not
    driven to that rail, and floating stack nodes are not driven at all, so neither is watched.
    """
    value = {"vdd": True, "vss": False}
    for pin, level in levels.items():
        value[pin.lower()] = level
    changed = True
    while changed:
        changed = False
        for device in cell.cdl.devices:
            _, drain, gate, source, _, model, _ = device
            drain, gate, source = drain.lower(), gate.lower(), source.lower()
            if gate not in value:
                continue
            nmos = "nmos" in model
            if value[gate] != nmos:
                continue
            passed = False if nmos else True
            for a, b in ((drain, source), (source, drain)):
                if value.get(a) is passed and b not in value:
                    value[b] = passed
                    changed = True
    return {name: value[name] for name in value if name not in ("vdd", "vss") and name not in
            {p.lower() for p in cell.inputs}}


def node_vector(name, ports):
    return f"v({name})" if name in ports else f"v(xdut.{name})"


# deck pieces

def _bench(cell, pin, side):
    ports = " ".join(p.lower() for p in cell.cdl.ports)
    sources = "\n".join(f"v{name.lower()} {name.lower()} 0 {'{vdd}' if level else '0'}"
                        for name, level in side)
    saves = " ".join(node_vector(n, {p.lower() for p in cell.cdl.ports})
                     for n in [o.lower() for o in cell.outputs] + cell.internal)
    return {
        "cell": cell.name, "corner": cell.corner.name, "section": cell.corner.section,
        "temp": f"{cell.corner.temp:g}", "vdd": f"{cell.corner.vdd:g}",
        "subckt": cell.cdl.subckt(), "pin": pin.lower(), "side_sources": sources,
        "ports": ports, "saves": saves, "when": logic.when(side) or "always",
        "t1": f"{LEAD:g}",
    }


@dataclass
class Schedule:
    slew: float      # s, the table's transition
    start: float     # s, second edge
    stop: float
    step: float
    holds: tuple = (HOLD_MIN, HOLD_MIN)

    def windows(self):
        """(open, stop, hold) of the rising and the falling input edge."""
        first = (LEAD / 2, self.start - LEAD / 2, self.holds[0])
        second = (self.start - LEAD / 2, self.stop, self.holds[1])
        return first, second


def schedule(slew, expected_first, expected_second):
    """Point timing from its own window: the step is a fiftieth of the faster of the ramp and the
    expected output transition, at most MAX_STEP."""
    ramp = slew / 0.6
    step = _round_down(min(MAX_STEP, min(ramp, expected_first, expected_second) / STEP_SHARE))
    start = _round_up(LEAD + ramp + SETTLE_SPAN * expected_first + SETTLE_MARGIN)
    stop = _round_up(start + ramp + SETTLE_SPAN * expected_second + SETTLE_MARGIN)
    holds = tuple(HOLD_MIN + HOLD_SPAN * expected for expected in (expected_first, expected_second))
    return Schedule(slew, start, stop, step, holds)


def quiet_schedule(slew):
    ramp = slew / 0.6
    step = _round_down(min(MAX_STEP, ramp / STEP_SHARE))
    start = _round_up(LEAD + ramp + QUIET_SPAN)
    stop = _round_up(start + ramp + QUIET_SPAN)
    return Schedule(slew, start, stop, step)


def pilot_schedule(slew):
    ramp = slew / 0.6
    start = _round_up(LEAD + ramp + PILOT_SPAN)
    stop = _round_up(start + ramp + PILOT_SPAN)
    return Schedule(slew, start, stop, PILOT_STEP)


def _point_lists(points):
    """The per-point lists of a looping deck, from (slew s, load F, Schedule) points."""
    return {"points": len(points), "slews": run.spice_numbers(p[0] for p in points),
            "starts": run.spice_numbers(p[2].start for p in points),
            "stops": run.spice_numbers(p[2].stop for p in points),
            "steps": run.spice_numbers(p[2].step for p in points)}


def arc_deck(cell, state, points, tag):
    """points: list of (slew s, load F, Schedule)."""
    fields = _bench(cell, state.pin, state.side)
    fields.update(_point_lists(points), output=state.output.lower(),
                  loads=run.spice_numbers(p[1] for p in points))
    name = f"{cell.corner.name}/{cell.name}/{tag}_{state.pin}_{fields['when']}"
    return run.Deck(name, run.render("arc.sp", **fields), [p[2].stop for p in points])


def quiet_loads(cell, load):
    return "\n".join(f"cload_{o.lower()} {o.lower()} 0 {load:g}" for o in cell.outputs)


def hidden_deck(cell, state, points, tag="hidden"):
    """points: list of (slew s, load F, Schedule); the load is the same for all."""
    fields = _bench(cell, state.pin, state.side)
    fields.update(_point_lists(points), loads=quiet_loads(cell, points[0][1]))
    name = f"{cell.corner.name}/{cell.name}/{tag}_{state.pin}_{fields['when']}"
    return run.Deck(name, run.render("hidden.sp", **fields), [p[2].stop for p in points])


def pincap_deck(cell, what, points, tag="pincap"):
    """what: (pin, side); points: one (slew s, load F, Schedule)."""
    pin, side = what
    (slew, load, plan), = points
    fields = _bench(cell, pin, side)
    fields.update(loads=quiet_loads(cell, load), slew=f"{slew:g}", start=f"{plan.start:g}",
                  stop=f"{plan.stop:g}", step=f"{plan.step:g}")
    name = f"{cell.corner.name}/{cell.name}/{tag}_{pin}_{fields['when']}"
    return run.Deck(name, run.render("pincap.sp", **fields), [plan.stop])


def quiet_points(slews, load):
    return [(slew, load, quiet_schedule(slew)) for slew in slews]


def leak_deck(cell):
    states = arcs.input_states(cell.inputs)
    vdd = cell.corner.vdd
    fields = _bench(cell, cell.inputs[0], ())
    params = " ".join(f"lvl_{p.lower()}=0" for p in cell.inputs)
    sources = "\n".join(f"v{p.lower()} {p.lower()} 0 {{lvl_{p.lower()}}}" for p in cell.inputs)
    vectors = "\n".join(
        f"compose levels_{p.lower()} values "
        + run.spice_numbers(vdd if dict(s)[p] else 0.0 for s in states) for p in cell.inputs)
    alters = "\n".join(f"  let level = levels_{p.lower()}[k]\n  alterparam lvl_{p.lower()} = $&level"
                       for p in cell.inputs)
    fields.update(level_params=params, input_sources=sources, level_vectors=vectors,
                  level_alters=alters, states=len(states))
    name = f"{cell.corner.name}/{cell.name}/leak"
    return run.Deck(name, run.render("leak.sp", **fields), [None] * len(states)), states


# measurement

@dataclass
class OpState:
    levels: dict
    current: float          # A delivered by VDD
    power: float            # W delivered by VDD and by the inputs held high
    voltages: dict


def read_leakage(cell, result, states):
    """The .op of every input state.

    Leakage power counts the inputs' sources too, because gate tunnelling current drawn from a high
    input is dissipated in this cell (most of a21oi_1's leakage with every input high).
    """
    ops = {}
    for point, side in enumerate(states):
        levels = dict(side)
        plot = result.plot(point)
        voltages = {name[2:-1]: float(plot[name].real[0]) for name in plot.names if name.startswith("v(")}
        current = float(measure.delivered(plot["i(vdd)"].real)[0])
        power = voltages["vdd"] * current
        for pin in cell.inputs:
            power += voltages[pin.lower()] * float(measure.delivered(plot[f"i(v{pin.lower()})"].real)[0])
        ops[op_key(levels)] = OpState(levels, current, power, voltages)
    return ops


def check_truth(cell, ops):
    """Each output of the DC run within 10% of the rail that the Liberty function gives."""
    vdd = cell.corner.vdd
    wrong = []
    for op in ops.values():
        for output, function in cell.functions.items():
            expected = vdd if function.evaluate(op.levels) else 0.0
            got = op.voltages.get(output.lower())
            if got is None:
                raise CharacteriseError(f"{cell.name}: the DC run saved no voltage for {output}")
            if abs(got - expected) > 0.1 * vdd:
                wrong.append(f"{cell.when_state(op.levels)}: {output} = {got:.3f} V, function gives {expected:g} V")
    if wrong:
        raise CharacteriseError(f"{cell.name} at {cell.corner.name}: the CDL netlist disagrees with "
                                f"the Liberty function in the DC truth table: " + "; ".join(wrong))


def op_key(levels):
    return tuple(sorted(levels.items()))


def thresholds(corner):
    h = corner.header
    number = lambda name: float(h[name]) / 100.0
    return {
        "in_rise": number("input_threshold_pct_rise"), "in_fall": number("input_threshold_pct_fall"),
        "out_rise": number("output_threshold_pct_rise"), "out_fall": number("output_threshold_pct_fall"),
        "lower_rise": number("slew_lower_threshold_pct_rise"), "upper_rise": number("slew_upper_threshold_pct_rise"),
        "lower_fall": number("slew_lower_threshold_pct_fall"), "upper_fall": number("slew_upper_threshold_pct_fall"),
        "derate": float(h["slew_derate_from_library"]),
    }


@dataclass
class Edge:
    delay: float = math.nan
    transition: float = math.nan
    window: measure.Window = None


def measure_edge(cell, plot, pin, output, side, rising, bounds, ops):
    """Delay, transition and energy window of one input edge of one point."""
    vdd = cell.corner.vdd
    th = thresholds(cell.corner)
    ports = {p.lower() for p in cell.cdl.ports}
    t = plot["time"].real
    vin = plot[f"v({pin.lower()})"].real
    start, stop, hold = bounds
    before = dict(side)
    before[pin] = not rising
    after = dict(side)
    after[pin] = rising

    middle = measure.crossing(t, vin, (th["in_rise"] if rising else th["in_fall"]) * vdd, rising, start, stop)
    targets, nodes = {}, {}
    for name, level in driven_nodes(cell, after).items():
        vector = node_vector(name, ports)
        if vector in plot.names:
            nodes[name] = plot[vector].real
            targets[name] = vdd if level else 0.0
    nodes[pin.lower()] = vin
    targets[pin.lower()] = vdd if rising else 0.0
    window = measure.edge_window(t, nodes, targets, plot["i(vdd)"].real, vdd, start, middle, stop, hold,
                                 ops[op_key(before)].current, ops[op_key(after)].current)
    edge = Edge(window=window)
    if output is not None:
        out_rising = cell.functions[output].evaluate(after)
        if out_rising == cell.functions[output].evaluate(before):
            raise MeasureError(f"{output} does not switch on this edge")
        vout = plot[f"v({output.lower()})"].real
        in_pct = th["in_rise"] if rising else th["in_fall"]
        out_pct = th["out_rise"] if out_rising else th["out_fall"]
        edge.delay = measure.delay(t, vin, vout, vdd, rising, out_rising, start, stop, in_pct, out_pct)
        if out_rising:
            edge.transition = measure.transition(t, vout, vdd, True, start, stop, th["lower_rise"],
                                                 th["upper_rise"], th["derate"])
        else:
            edge.transition = measure.transition(t, vout, vdd, False, start, stop, th["lower_fall"],
                                                 th["upper_fall"], th["derate"])
    return edge


def expected_transitions(cell, state, result, slew, loads):
    """Output transitions of the pilot's two points, as a function of load for each output edge."""
    measured = {True: [], False: []}   # keyed by output rising
    plan = pilot_schedule(slew)
    vdd = cell.corner.vdd
    for point in range(2):
        plot = result.plot(point)
        t = plot["time"].real
        vout = plot[f"v({state.output.lower()})"].real
        for rising, (start, stop, _) in zip((True, False), plan.windows()):
            out_rising = cell.functions[state.output].evaluate({**dict(state.side), state.pin: rising})
            measured[out_rising].append(measure.transition(t, vout, vdd, out_rising, start, stop))

    def expected(load, out_rising):
        return interpolate(measured[out_rising], loads, load)

    return expected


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
        repeats = []
        for index, ((render, points), result) in enumerate(zip(jobs, results)):
            aborted = [p for p, reason in sorted(result.failures.items()) if run.ABORT.search(reason)]
            if aborted:
                repeats.append((index, aborted, render([smaller_step(points[p]) for p in aborted], "repeat")))
        if repeats:
            again = self.batch([deck for _, _, deck in repeats], f"{stage} repeats")
            for (index, aborted, _), result in zip(repeats, again):
                first = results[index]
                for position, point in enumerate(aborted):
                    if position in result.failures:
                        first.failures[point] += f"; repeated with a smaller step: {result.failures[position]}"
                    else:
                        del first.failures[point]
                        first.plots[point] = result.plots[position]
        return results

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
        """Expected output transition against load of every arc state, at the fastest slew."""
        pilots = []
        for cell in cells:
            slew = cell.slews[0] * 1e-9
            plan = pilot_schedule(slew)
            points = [(slew, cell.loads[0] * 1e-12, plan), (slew, cell.loads[-1] * 1e-12, plan)]
            for output, function in cell.functions.items():
                for state in arcs.arc_states(cell.inputs, output, function):
                    pilots.append((cell, state, points))
        results = self.points([(renderer(arc_deck, cell, state, "pilot"), points)
                               for cell, state, points in pilots], "pilots")
        expected = {}
        for (cell, state, _), result in zip(pilots, results):
            try:
                expected[cell.name, cell.corner.name, state] = expected_transitions(
                    cell, state, result, cell.slews[0] * 1e-9, [cell.loads[0] * 1e-12, cell.loads[-1] * 1e-12])
            except (MeasureError, run.RunError) as error:
                data[cell.name, cell.corner.name].misses.append(
                    {"item": arc_item(state), "reason": f"pilot: {error}"})
        return expected


def smaller_step(point):
    slew, load, plan = point
    return slew, load, dataclasses.replace(plan, step=_round_down(plan.step * 0.9))


def arc_item(state):
    return f"{state.pin}->{state.output} when {state.when or 'always'}"


def arc_points(cell, state, expected, grid):
    """(slew s, load F, Schedule) of each (slew ns, load pF) of grid, in order."""
    first_out = cell.functions[state.output].evaluate({**dict(state.side), state.pin: True})
    points = []
    for slew, load in grid:
        plan = schedule(slew * 1e-9, expected(load * 1e-12, first_out), expected(load * 1e-12, not first_out))
        points.append((slew * 1e-9, load * 1e-12, plan))
    return points


def renderer(deck, cell, what, tag):
    """A render(points, tag) for Session.points; what is an arc or hidden state, or (pin, side)."""
    def render(points, repeat):
        return deck(cell, what, points, f"{tag}_{repeat}" if repeat else tag)
    return render


def new_data(cell):
    return CellData(cell.name, cell.corner.name, cell.corner.vdd, cell.area, cell.slews, cell.loads,
                    cell.function_text)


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
    results = session.points([(job[3], job[4]) for job in jobs_list], "arcs")

    capacitances = {}
    for (kind, cell, what, _, plan), result in zip(jobs_list, results):
        key = (cell.name, cell.corner.name)
        ops = ops_by_cell[key]
        if kind == "arc":
            entry = _measure_arc(cell, what, result, plan, ops, data[key])
            if entry:
                data[key].arcs.append(entry)
        elif kind == "hidden":
            entry = _measure_hidden(cell, what, result, plan, ops, data[key])
            if entry:
                data[key].hidden.append(entry)
        else:
            pin, side = what
            try:
                capacitances.setdefault(key, {}).setdefault(pin, []).append(
                    measure_pincap(cell, result.plot(0), pin, side, plan[0][2], ops))
            except (MeasureError, run.RunError) as error:
                data[key].misses.append({"item": f"{pin} capacitance", "reason": str(error)})

    for key, pins in capacitances.items():
        vdd = data[key].vdd
        for pin, charges in pins.items():
            rise = float(np.mean([q[0] for q in charges])) / vdd
            fall = float(np.mean([q[1] for q in charges])) / vdd
            data[key].inputs[pin] = {"rise_capacitance": rise, "fall_capacitance": fall}
    return [data[cell.name, cell.corner.name] for cell in cells], session.tallies


def measure_pincap(cell, plot, pin, side, plan, ops):
    """Charge the input source delivers on its rising edge and takes back on its falling edge."""
    rise = measure_edge(cell, plot, pin, None, side, True, plan.windows()[0], ops)
    fall = measure_edge(cell, plot, pin, None, side, False, plan.windows()[1], ops)
    t = plot["time"].real
    current = plot[f"i(v{pin.lower()})"].real
    return (measure.charge(t, current, rise.window.open, rise.window.close),
            -measure.charge(t, current, fall.window.open, fall.window.close))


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


def measure_arc_point(cell, state, plot, plan, load, ops):
    """The six table values of one arc state at one point, in SI units."""
    values = {}
    vdd = cell.corner.vdd
    for rising, bounds in zip((True, False), plan.windows()):
        edge = measure_edge(cell, plot, state.pin, state.output, state.side, rising, bounds, ops)
        if cell.functions[state.output].evaluate({**dict(state.side), state.pin: rising}):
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
    for point, (slew, load, plan) in enumerate(points):
        i, j = divmod(point, len(data.loads))
        try:
            for name, value in measure_arc_point(cell, state, result.plot(point), plan, load, ops).items():
                tables[name][i, j] = value
        except (MeasureError, run.RunError) as error:
            failures.append(f"slew {slew * 1e9:g} ns load {load * 1e12:g} pF: {error}")
    if failures:
        data.misses.append({"item": arc_item(state), "reason": f"{len(failures)} of {len(points)} points failed; "
                            + failures[0]})
        return None
    return {"pin": state.pin, "output": state.output, "side": [list(s) for s in state.side],
            "when": state.when, "sdf_cond": state.sdf_cond, "sense": state.sense,
            "tables": {name: table.tolist() for name, table in tables.items()}}


def _measure_hidden(cell, state, result, points, ops, data):
    rise, fall = [], []
    failures = []
    for point, (_, _, plan) in enumerate(points):
        try:
            plot = result.plot(point)
            first = measure_edge(cell, plot, state.pin, None, state.side, True, plan.windows()[0], ops)
            second = measure_edge(cell, plot, state.pin, None, state.side, False, plan.windows()[1], ops)
            rise.append(first.window.net)
            fall.append(second.window.net)
        except (MeasureError, run.RunError) as error:
            failures.append(f"slew {plan.slew * 1e9:g} ns: {error}")
    item = f"{state.pin} hidden when {state.when}"
    if failures:
        data.misses.append({"item": item, "reason": f"{len(failures)} of {len(points)} points failed; "
                            + failures[0]})
        return None
    return {"pin": state.pin, "side": [list(s) for s in state.side], "when": state.when,
            "rise_power": rise, "fall_power": fall}

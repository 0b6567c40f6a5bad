import dataclasses
import math
from dataclasses import dataclass

from ..cells import arcs, characterise, edges, logic, schedule, states
from ..cells.cell import Cell, CharacteriseError, bench as deck_fields, quiet_loads
from ..cells.session import Session
from ..liberty import kit
from ..liberty.tables import LEAKAGE_FLOOR, LEAKAGE_SHARE
from ..spice import measure, run
from ..spice.measure import MeasureError
from ..studies import creep
from . import bench
from .bench import GateError

LATE = 0.1      # share of a run, at its end, over which the mean power is taken

# s, the runs of a history, tried in turn until it settles. A disabled three-state output floats
# and can take over a millisecond to come within 1 mV of its .op, so the last run is 10 ms.
HOLDS = (10e-6, 100e-6, 1e-3, 10e-3)


@dataclass
class Reach:
    """One history of a full input state: pin starts at the other level and switches into it.
    A flop's levels hold its stored bit too, and before is the state its edge starts from."""
    cell: Cell
    levels: dict
    pin: str
    written: float                  # W, the library's leakage_power of the state
    plan: schedule.Schedule = None
    load: float = math.nan          # F on every output
    direct: float = math.nan        # W over the run's last tenth
    settle: float = math.nan        # s from the input's midpoint
    hold: float = math.nan          # s, the run that settled
    failure: str = ""
    before: dict = None

    @property
    def when(self):
        return self.cell.when_state(self.levels)

    @property
    def history(self):
        if self.before is None:
            return logic.when([(self.pin, not self.levels[self.pin])])
        outputs = [(output, function.evaluate(self.before)) for output, function in self.cell.functions.items()]
        return logic.when([(self.pin, self.before[self.pin])] + outputs)

    @property
    def state(self):
        side = tuple((pin, self.levels[pin]) for pin in self.cell.inputs if pin != self.pin)
        return arcs.HiddenState(self.pin, side)

    @property
    def name(self):
        return f"{self.cell.name} {self.when} from {self.history}"


def ratio(written, direct, vdd):
    return bench.excess(written, direct, LEAKAGE_SHARE, LEAKAGE_FLOOR * vdd)


# written library

def power_unit(library, path):
    text = bench.text(library.get("leakage_power_unit"))
    try:
        label, scale = kit.unit(text, path, None)
    except kit.KitError as error:
        raise GateError(f"leakage_power_unit: {error}") from None
    if not label.endswith("W"):
        raise GateError(f"{path}: leakage_power_unit {text!r} is not a power")
    return scale


def stored_levels(cell, when, where):
    """A flop's levels from a when that names its inputs and then its outputs, with the stored
    bit read from the outputs."""
    flop = cell.storage
    written = bench.levels_of(when, cell.inputs + cell.outputs, where)
    fits = [bit for bit in (False, True)
            if all(function.evaluate({**written, flop.state: bit}) == written[output]
                   for output, function in cell.functions.items())]
    if len(fits) != 1:
        functions = ", ".join(f"{output} is {cell.function_text[output]}" for output in cell.outputs)
        raise GateError(f"{where}: {' and '.join(cell.outputs)} fit no one level of {flop.state} "
                        f"({functions}, and {flop.state_bar} is !{flop.state})")
    levels = {pin: written[pin] for pin in cell.inputs}
    levels[flop.state] = fits[0]
    if not flop.valid(levels):
        forced = flop.forced(levels)
        raise GateError(f"{where} is a state the flop cannot hold, because its "
                        f"{'preset' if forced else 'clear'} forces {flop.state} {'high' if forced else 'low'}")
    return levels


def written_leakage(library, cell, path):
    """(levels, W) of every leakage_power of the cell, which must cover every static state once:
    every full input state, and for a flop every one it can hold with either stored bit."""
    scale = power_unit(library, path)
    group = bench.library_cell(library, cell.name, path)
    found = {}
    for leakage in group.get_groups("leakage_power"):
        when = bench.text(leakage.get("when"))
        where = f"{path}: {cell.name} leakage_power when {when or '(none)'}"
        if cell.storage:
            levels = stored_levels(cell, when, where)
        else:
            levels = bench.levels_of(when, cell.inputs, where)
        value = bench.text(leakage.get("value"))
        try:
            number = float(value)
        except ValueError:
            raise GateError(f"{where}: value {value!r} is not a number") from None
        if not math.isfinite(number):
            raise GateError(f"{where}: value {value!r} is not finite")
        key = states.op_key(levels)
        if key in found:
            raise GateError(f"{where} is written twice")
        found[key] = (levels, number * scale)
    missing = [cell.when_state(dict(side)) for side in cell.static_states()
               if states.op_key(dict(side)) not in found]
    if missing:
        raise GateError(f"{path}: {cell.name} has no leakage_power when {', '.join(missing)}")
    return list(found.values())


def starts(cell, target, pin):
    """Every state the flop can hold from which an edge of pin lands exactly in target."""
    flop = cell.storage
    found = []
    for bit in (False, True):
        before = {**target, pin: not target[pin], flop.state: bit}
        if flop.valid(before) and flop.after(before, pin, target[pin]) == target:
            found.append(before)
    return found


def start(cell, target, candidates):
    """The start that a history of target takes, or None.

    Where the edge lands in target from either stored bit, the start whose bit it overwrites is
    taken, because that edge moves the outputs and the master and slave loops on its way in.
    """
    state = cell.storage.state
    return max(candidates, key=lambda before: before[state] != target[state], default=None)


def histories(cell, written):
    """Every history of every written state, each at the cell's smallest slew and load."""
    slew = cell.slews[0] * 1e-9
    load = cell.loads[0] * 1e-12
    if not cell.storage:
        return [Reach(cell, levels, pin, value, schedule.quiet_schedule(slew, levels[pin]), load)
                for levels, value in written for pin in cell.inputs]

    found = []
    for levels, value in written:
        reached = []
        for pin in cell.inputs:
            before = start(cell, levels, starts(cell, levels, pin))
            if before is None:
                continue
            plan = dataclasses.replace(schedule.quiet_schedule(slew, levels[pin]), start=tuple(before.items()))
            reached.append(Reach(cell, levels, pin, value, plan, load, before=before))
        if not reached:
            raise GateError(f"{cell.name} {cell.when_state(levels)}: no input edge reaches it from a state "
                            f"the flop can hold")
        found += reached
    return found


# runs

def flop_deck(reach, plan, load, hold, tag):
    """One history of a flop state, from the .op of the state in plan.start, which a .nodeset
    on the master and slave nodes proposes as the flop's own decks do."""
    cell = reach.cell
    vdd = cell.corner.vdd
    before = dict(plan.start)
    side = tuple((pin, before[pin]) for pin in cell.inputs if pin != reach.pin)
    nodes = cell.storage.node_levels(before)
    fields = deck_fields(cell, reach.pin, side)
    fields.update(slew=f"{plan.slew:.9g}", first="0" if plan.rising else f"{vdd:g}",
                  edge="rise" if plan.rising else "fall", start=cell.when_state(before),
                  corners=creep.corners(plan), loads=quiet_loads(cell, load),
                  nodeset=" ".join(f"v(xdut.{node})={vdd if level else 0.0:g}" for node, level in nodes.items()),
                  step=f"{plan.step:.9g}", stop=f"{hold:.9g}", largest=f"{hold / creep.SAMPLES:.9g}",
                  currents="".join(f" i(v{pin.lower()})" for pin in cell.inputs))
    label = "_".join(f"{name}{int(level)}" for name, level in plan.start)
    name = f"{cell.corner.name}/{cell.name}/{tag}_{reach.pin}_{label}_{fields['edge']}_{hold * 1e6:g}us"
    return run.Deck(name, run.render("unseen_flop.sp", **fields), [hold])


def _renderer(reach, hold):
    def render(points, tag):
        _, load, plan = points[0]
        if reach.cell.storage:
            return flop_deck(reach, plan, load, hold, f"unseen_{tag}" if tag else "unseen")
        return creep.creep_deck(reach.cell, reach.state, plan, load, hold,
                                f"unseen_{tag}" if tag else "unseen", reach.cell.inputs)
    return render


def run_holds(session, reaches, hold):
    return session.points([(_renderer(reach, hold), [(reach.plan.slew, reach.load, reach.plan)])
                           for reach in reaches], f"{creep.duration(hold)} hold")


@dataclass
class Hold:
    power: float        # W delivered over the run's last tenth
    start: float        # s, where that stretch starts
    middle: float       # s, the input's midpoint
    settle: float       # s, from which every node stays within NEAR of the .op; None if never
    late: dict          # each node still off its .op at the end, V


def read_hold(reach, after, plot):
    cell = reach.cell
    vdd = cell.corner.vdd
    rising = reach.levels[reach.pin]
    t = plot["time"].real
    if cell.storage:
        edges.check_start(cell, plot, reach.before, {})
    nodes, targets = creep.against_op(cell, reach.pin, after, plot)

    # power from VDD and from every input held high
    end = float(t[-1])
    start = end - LATE * end
    power = 0.0
    sources = [("vdd", "vdd")] + [(f"v{pin.lower()}", pin.lower()) for pin in cell.inputs if reach.levels[pin]]
    for source, node in sources:
        vector = f"i({source})"
        if vector not in plot.names:
            raise MeasureError(f"the run saved no {vector}")
        power += after.voltages[node] * measure.charge(t, plot[vector].real, start, end) / (end - start)

    threshold = edges.thresholds(cell.corner)["in_rise" if rising else "in_fall"]
    middle = measure.crossing(t, nodes[reach.pin.lower()], threshold * vdd, rising, 0.0, reach.plan.stop)
    after_edge = t >= middle
    settle = creep.settle_time(t[after_edge], {name: wave[after_edge] for name, wave in nodes.items()}, targets)
    late = {name: float(nodes[name][-1] - targets[name]) for name in targets
            if not abs(nodes[name][-1] - targets[name]) <= creep.NEAR}
    return Hold(power, start, middle, settle, late)


def run_histories(session, ops, reaches):
    """Run each history for the holds of HOLDS in turn, until every node has settled to the
    state's .op before the stretch that is averaged; any history that does not is a GateError."""
    holds = HOLDS
    pending = list(reaches)
    for number, hold in enumerate(holds):
        if not pending:
            break
        still = []
        for reach, result in zip(pending, run_holds(session, pending, hold)):
            after = ops[reach.cell.name, reach.cell.corner.name][states.op_key(reach.levels)]
            try:
                found = read_hold(reach, after, result.plot(0))
            except (MeasureError, run.RunError) as error:
                reach.failure = f"{creep.duration(hold)} run: {error}"
                continue
            if found.settle is not None and found.settle <= found.start:
                reach.direct, reach.settle, reach.hold = found.power, found.settle - found.middle, hold
            elif number < len(holds) - 1:
                still.append(reach)
            else:
                where = (", ".join(f"{name} {value * 1e3:+.2f} mV" for name, value in found.late.items())
                         or f"settled only {(found.settle - found.middle) * 1e6:.1f} us after the edge")
                reach.failure = (f"not within {creep.NEAR * 1e3:g} mV of the .op before the last tenth of the "
                                 f"last of {len(holds)} runs, {creep.duration(hold)} long ({where})")
        pending = still
    failed = [reach for reach in reaches if reach.failure]
    if failed:
        raise GateError("; ".join(f"{reach.name}: {reach.failure}" for reach in failed))


# figure

def line(figure, reach):
    return (f"{reach.name}: written {reach.written * 1e12:.3f} pW, direct {reach.direct * 1e12:.3f} pW, "
            f"settled {reach.settle * 1e6:.3g} us after the edge in a {creep.duration(reach.hold)} hold, "
            f"{figure:.3g} of the bound")


def counted(found):
    """How many histories a flop state got, and the pins that gave it none."""
    cell = found[0][1].cell
    pins = {reach.pin for _, reach in found}
    missing = [pin for pin in cell.inputs if pin not in pins]
    text = f", {len(found)} histor{'y' if len(found) == 1 else 'ies'}"
    return text + (f" (none by {' or '.join(missing)})" if missing else "")


def summary(reaches):
    """The worst ratio, and a line for each state's worst history followed by the worst state.
    A flop state's line also gives how many histories it got."""
    by_state = {}
    for reach in reaches:
        if not math.isfinite(reach.direct):
            raise GateError(f"{reach.name}: no direct power ({reach.failure or 'not run'})")
        figure = ratio(reach.written, reach.direct, reach.cell.corner.vdd)
        by_state.setdefault((reach.cell.name, reach.when), []).append((figure, reach))
    rows = [bench.worst(found) for found in by_state.values()]
    lines = [line(*row) + (counted(found) if row[1].cell.storage else "")
             for row, found in zip(rows, by_state.values())]
    figure, reach = bench.worst(rows)
    slowest = max(reaches, key=lambda reach: reach.settle)
    slowest_figure = ratio(slowest.written, slowest.direct, slowest.cell.corner.vdd)
    return figure, lines + [f"slowest to settle: {line(slowest_figure, slowest)}",
                            f"worst state: {line(figure, reach)}"]


def gate(signoff, cell_names, jobs, build, path):
    """Worst ratio over every written leakage state of the library at path, simulated under build."""
    library = bench.read_library(path)
    cells = [bench.bench_cell(name, signoff) for name in cell_names]
    reaches = []
    for cell in cells:
        reaches += histories(cell, written_leakage(library, cell, path))

    # the .op of every state, which is where each history must settle
    session = Session(jobs, build, "unseen leakage ")
    data = {(cell.name, cell.corner.name): characterise.new_data(cell) for cell in cells}
    try:
        ops = states.leakage(session, cells, data)
    except CharacteriseError as error:
        raise GateError(str(error)) from None
    for cell in cells:
        if (cell.name, cell.corner.name) not in ops:
            why = "; ".join(miss["reason"] for miss in data[cell.name, cell.corner.name].misses)
            raise GateError(f"{cell.name}: the .op run of its states failed: {why}")

    run_histories(session, ops, reaches)
    return summary(reaches)

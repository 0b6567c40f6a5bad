import datetime
import math
from dataclasses import dataclass, field

import numpy as np

from ..cells import characterise, edges, hidden, schedule, states
from ..cells.cell import CharacteriseError, bench, driven_nodes, load_cell, node_vector, quiet_loads
from ..cells.session import Session, run_edges
from ..liberty import kit
from ..liberty.tables import ENERGY_FLOOR, ENERGY_SHARE
from ..spice import measure, run
from ..spice.measure import MeasureError

HOLDS = (10e-6, 100e-6, 1e-3, 10e-3)   # s, the long runs of an edge, tried in turn until it settles
NEAR = 1e-3                            # V from the final state's .op within which a node has settled
SAMPLES = 1000                         # the largest step after the edge is the hold over this
PACE = 1.5                             # hidden-run steps between the pacing corners


@dataclass
class Creep:
    cell: str
    pin: str
    when: str
    rising: bool
    floating: list
    written: float = math.nan   # J, the library's hidden power of this edge
    close: float = math.nan     # s, where the hidden run's window closes
    energy: float = math.nan    # J from the close to the end, less the final state's leakage
    settle: float = math.nan    # s from the input's midpoint until every node is within NEAR
    hold: float = math.nan      # s, the run that settled
    failure: str = ""
    stored: bool = False        # a flop's edge, from a stored state
    result: run.Result = field(default=None, repr=False)

    @property
    def edge(self):
        return "rise" if self.rising else "fall"

    @property
    def bound(self):
        """J, the project's energy bound at the written hidden power."""
        if math.isnan(self.written):
            return math.nan
        return max(ENERGY_SHARE * abs(self.written), ENERGY_FLOOR)

    @property
    def ratio(self):
        """Size of the creep energy over the bound; NaN where either is missing."""
        return abs(self.energy) / self.bound

    @property
    def name(self):
        return f"{self.cell} {self.pin} {self.edge} when {self.when}"


@dataclass
class Pick:
    state: object            # one of hidden.states(cell)
    rising: bool
    row: Creep
    plan: schedule.Schedule = None
    load: float = None       # F on every output, as in the hidden run


# which edges

def floating_nets(cell, levels):
    """Outputs and internal nets that no conducting path ties to a rail, a disabled three-state
    output among them."""
    driven = driven_nodes(cell, levels)
    return ([output for output in cell.outputs if output.lower() not in driven]
            + [net for net in cell.internal if net not in driven])


def levels_after(cell, state, rising):
    """The levels after one edge of a hidden state, a flop's stored bit among them."""
    if cell.storage:
        return cell.storage.after({**dict(state.side), state.pin: not rising}, state.pin, rising)
    return {**dict(state.side), state.pin: rising}


def picks(cell):
    """Every edge of a hidden state after which a net floats. A flop's state names the edges
    that leave its outputs still, and only those are run."""
    found = []
    for state in hidden.states(cell):
        for rising in (True, False):
            if rising not in state.edges:
                continue
            nets = floating_nets(cell, levels_after(cell, state, rising))
            if nets:
                found.append(Pick(state, rising, Creep(cell.name, state.pin, state.when, rising, nets,
                                                       stored=bool(cell.storage))))
    return found


# deck

def corners(plan):
    """Pacing corners from the input's first corner to the end of the hidden run, with the
    input's own corners among them."""
    ramp = plan.slew / 0.6
    gap = ramp / math.ceil(ramp / (PACE * plan.step))
    times = [0.0]
    k = 0
    while schedule.LEAD + k * gap <= plan.stop:
        times.append(schedule.LEAD + k * gap)
        k += 1
    pairs = [f"{time:.9g} 0" for time in times]
    return "\n+ ".join(" ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8))


def stored_nodes(cell, plan):
    """The .nodeset line that proposes a flop's stored state before the edge, or nothing for a
    cell without state."""
    if not cell.storage:
        return ""
    levels = cell.storage.node_levels(dict(plan.start))
    vdd = cell.corner.vdd
    return "\n.nodeset " + " ".join(f"v(xdut.{node})={vdd if level else 0.0:g}" for node, level in levels.items())


def creep_deck(cell, state, plan, load, hold, tag="creep", currents=()):
    """currents: input pins whose source currents are saved as well. A flop's edge starts from
    plan.start, which the deck proposes by a .nodeset on the storage nodes."""
    stored = cell.storage.state if cell.storage else None
    fields = bench(cell, state.pin, [(name, level) for name, level in state.side if name != stored])
    if cell.storage:
        # the stored bit is in no source, so the outputs name the state in the deck's name
        fields["when"] = state.when
        if not plan.start:
            raise run.RunError(f"{cell.name}: creep {state.pin} when {state.when} has no stored state to start from")
    fields.update(slew=f"{plan.slew:.9g}", first="0" if plan.rising else f"{cell.corner.vdd:g}",
                  edge="rise" if plan.rising else "fall", corners=corners(plan),
                  loads=quiet_loads(cell, load),
                  step=f"{plan.step:.9g}", stop=f"{hold:.9g}", largest=f"{hold / SAMPLES:.9g}",
                  currents="".join(f" i(v{pin.lower()})" for pin in currents),
                  nodeset=stored_nodes(cell, plan))
    name = f"{cell.corner.name}/{cell.name}/{tag}_{state.pin}_{fields['when']}_{fields['edge']}_{hold * 1e6:g}us"
    return run.Deck(name, run.render("creep.sp", **fields), [hold])


# measurement

def settle_time(t, nodes, targets):
    """Earliest time from which every node stays within NEAR of its target to the end of the run;
    None when one is outside at the end."""
    t = np.asarray(t, dtype=float)
    if t.size < 2:
        raise MeasureError("the run has fewer than two time points")
    outside = np.zeros(t.size, dtype=bool)
    for name, target in targets.items():
        if name not in nodes:
            raise MeasureError(f"no waveform for {name}")
        wave = np.asarray(nodes[name], dtype=float)
        if wave.shape != t.shape:
            raise MeasureError(f"{name} has {wave.size} samples against {t.size} time points")

        # written so that a NaN sample counts as outside
        outside |= ~(np.abs(wave - target) <= NEAR)
    if outside[-1]:
        return None
    if not outside.any():
        return float(t[0])
    return float(t[np.nonzero(outside)[0][-1] + 1])


def fine_enough(t, start, stop, step):
    """The run steps no coarser than step between start and stop."""
    t = np.asarray(t, dtype=float)
    inside = t[(t >= start) & (t <= stop)]
    if inside.size < 2:
        raise MeasureError(f"no time points between {start:.4g} s and {stop:.4g} s")
    largest = float(np.diff(inside).max())
    if largest > step:
        raise MeasureError(f"steps of up to {largest:.4g} s between {start:.4g} s and {stop:.4g} s, "
                           f"coarser than the hidden run's {step:.4g} s")


def creep_energy(t, current, vdd, close, end, leak_after):
    return measure.energy(t, current, vdd, close, end) - vdd * leak_after * (end - close)


def against_op(cell, pin, after, plot):
    """The input, output and internal node waveforms of a run, and the .op voltage each must reach."""
    ports = {p.lower() for p in cell.cdl.ports}
    nodes, targets = {}, {}
    for vector in [f"v({pin.lower()})"] + [node_vector(net, ports) for net in
                                          [o.lower() for o in cell.outputs] + cell.internal]:
        name = vector[2:-1]
        if name not in after.voltages:
            raise MeasureError(f"the .op of {cell.when_state(after.levels)} has no voltage for {name}")
        if vector not in plot.names:
            raise MeasureError(f"the run saved no {vector}")
        nodes[name] = plot[vector].real
        targets[name] = after.voltages[name]
    return nodes, targets


def read_run(cell, pick, ops, plot):
    """((settling time, creep energy), {}) of a long run, or (None, each late node's offset at
    the end) while a node is still off its .op."""
    state, plan, row = pick.state, pick.plan, pick.row
    after = ops[states.op_key(levels_after(cell, state, pick.rising))]
    if cell.storage:
        edges.check_start(cell, plot, dict(plan.start), {})
    t = plot["time"].real
    nodes, targets = against_op(cell, state.pin, after, plot)

    fine_enough(t, schedule.LEAD, min(plan.stop, t[-1]), plan.step)
    threshold = edges.thresholds(cell.corner)["in_rise" if pick.rising else "in_fall"]
    middle = measure.crossing(t, nodes[state.pin.lower()], threshold * cell.corner.vdd, pick.rising, 0.0,
                              plan.stop)
    after_edge = t >= middle
    settle = settle_time(t[after_edge], {name: wave[after_edge] for name, wave in nodes.items()}, targets)
    if settle is None:
        return None, {name: float(nodes[name][-1] - targets[name]) for name in targets
                      if not abs(nodes[name][-1] - targets[name]) <= NEAR}
    energy = creep_energy(t, plot["i(vdd)"].real, cell.corner.vdd, row.close, float(t[-1]), after.current)
    return (settle - middle, energy), {}


def first_edge(points, rising):
    """Position of the smallest slew's point of one edge among the points of a hidden run."""
    found = [position for position, (_, _, plan) in enumerate(points) if plan.rising == rising]
    if not found:
        raise CharacteriseError(f"the hidden run has no {'rising' if rising else 'falling'} edge")
    return min(found, key=lambda position: points[position][0])


def _close_windows(session, cell, ops, chosen):
    """Window close and hidden power of each edge from the project's own hidden run, which is
    the library's deck, so its cache entry is shared with the build."""
    wanted = list(dict.fromkeys(pick.state for pick in chosen))
    jobs = [job for job in hidden.jobs(cell) if job[2] in wanted]
    results = run_edges(session, jobs, {(cell.name, cell.corner.name): ops}, "hidden")
    runs = {job[2]: (job[4], result) for job, result in zip(jobs, results)}
    for pick in chosen:
        points, result = runs[pick.state]
        try:
            position = first_edge(points, pick.rising)
            plot, plan = result.plot(position), points[position][2]
            edge = edges.measure_edge(cell, plot, pick.state.pin, None, pick.state.side, pick.rising,
                                      plan.window(), ops)
        except (MeasureError, run.RunError, CharacteriseError) as error:
            pick.row.failure = f"hidden run: {error}"
            continue
        pick.plan, pick.load = plan, points[position][1]
        pick.row.written = edge.window.net
        pick.row.close = edge.window.close


def measure_edges(session, cell, ops, chosen):
    """Fill each pick's row, from its hidden run and its long runs."""
    _close_windows(session, cell, ops, chosen)
    pending = [pick for pick in chosen if not pick.row.failure]
    for number, hold in enumerate(HOLDS):
        if not pending:
            break
        results = session.points([(_renderer(cell, pick, hold), [(pick.plan.slew, pick.load, pick.plan)])
                                  for pick in pending], f"{duration(hold)} hold")
        still = []
        for pick, result in zip(pending, results):
            try:
                outcome, late = read_run(cell, pick, ops, result.plot(0))
            except (MeasureError, run.RunError) as error:
                pick.row.failure = f"{duration(hold)} run: {error}"
                continue
            if outcome is None:
                if number == len(HOLDS) - 1:
                    off = ", ".join(f"{name} {value * 1e3:+.2f} mV" for name, value in late.items())
                    pick.row.failure = (f"not settled within {NEAR * 1e3:g} mV of the .op after {len(HOLDS)} runs, "
                                        f"the last {duration(hold)} long ({off})")
                else:
                    still.append(pick)
                continue
            pick.row.settle, pick.row.energy = outcome
            pick.row.hold = hold
            pick.row.result = result
        pending = still
    return [pick.row for pick in chosen]


def _renderer(cell, pick, hold):
    """A render(points, tag) for Session.points; a repeat of an aborted run brings a point with
    a smaller step."""
    def render(points, tag):
        _, load, plan = points[0]
        return creep_deck(cell, pick.state, plan, load, hold, f"creep_{tag}" if tag else "creep")
    return render


def creep(corner_name, cell_names, jobs, build):
    run.source("rejoule")
    corner = kit.corner(corner_name)
    cells = [load_cell(name, corner) for name in cell_names]
    session = Session(jobs, build, "creep ")
    data = {(cell.name, corner.name): characterise.new_data(cell) for cell in cells}
    ops_by_cell = states.leakage(session, cells, data)
    rows = {}
    for cell in cells:
        chosen = picks(cell)
        ops = ops_by_cell.get((cell.name, corner.name))
        if ops is None:
            why = "; ".join(miss["reason"] for miss in data[cell.name, corner.name].misses)
            for pick in chosen:
                pick.row.failure = f"leakage run: {why}"
            rows[cell.name] = [pick.row for pick in chosen]
            continue
        rows[cell.name] = measure_edges(session, cell, ops, chosen) if chosen else []
    return rows, session.tallies


# report

def _number(value, scale, digits):
    if math.isnan(value):
        return "failed"
    text = f"{value * scale:.{digits}f}"
    return text.lstrip("-") if float(text) == 0 else text


def duration(seconds):
    return f"{seconds * 1e3:g} ms" if seconds >= 1e-3 else f"{seconds * 1e6:g} us"


def judged(row):
    return not row.failure and math.isfinite(row.ratio)


def past_bound(rows):
    """The rows whose creep exceeds the energy bound, largest first; a failed row is never among them."""
    found = [row for found in rows.values() for row in found if judged(row) and row.ratio > 1]
    return sorted(found, key=lambda row: row.ratio, reverse=True)


def verdict(rows):
    judged_rows = [row for found in rows.values() for row in found if judged(row)]
    failed = sum(len(found) for found in rows.values()) - len(judged_rows)
    if not judged_rows and not failed:
        return "No hidden-power edge leaves a net floating, so no creep energy is judged."
    over = past_bound(rows)
    if over:
        listed = ", ".join(f"{row.name} ({row.ratio:.2f} times)" for row in over)
        text = (f"The creep energy exceeds the bound at {len(over)} of the {len(judged_rows)} edges that settled: "
                f"{listed}.")
    elif judged_rows:
        text = f"The creep energy is within the bound at each of the {len(judged_rows)} edges that settled."
    else:
        text = "No edge settled, so no creep energy is judged against the bound."
    if failed:
        text += f" The failed edges ({failed} in all, listed below) have no figure and are not judged."
    return text


def report(corner_name, rows, tallies, command):
    commit, changed = run.source("rejoule")
    holds = ", then ".join(duration(hold) for hold in HOLDS)
    lines = [
        f"# Creep energy at {corner_name}",
        "",
        f"Run: `{command}` on commit {commit or 'unknown'}"
        f"{' with local changes to ' + ', '.join(changed) if changed else ''},"
        f" {datetime.date.today().isoformat()}. Cells: {', '.join(rows)}.",
        f"Points {sum(t.points for t in tallies)}, of which {sum(t.simulated_points for t in tallies)} "
        f"were simulated in {sum(t.ngspice_cpu for t in tallies) / 60:.1f} ngspice CPU minutes.",
        "",
        "A net that floats after an input edge, whether an internal stack node or a disabled three-state",
        "output, keeps creeping through leakage long after the energy window has closed. The supply",
        "energy it draws after the close is left out of every table of the library, as it is in the",
        "sign-off tool's simulation. This report gives its size for every edge of a hidden state after",
        "which a net floats, at the table's smallest slew and load (for a three-state output the",
        "smallest external load, beside the output's own capacitance).",
        "",
        "Each edge is a transient of its own from the `.op` of its initial state, with gear integration.",
        "Up to the end of the hidden-power run its step is no coarser than that run's, and after it the",
        f"simulator's own. An edge runs for {holds}, each run afresh from the `.op`,",
        f"until every node is within {NEAR * 1e3:g} mV of the final state's `.op`. An edge that has not",
        "settled by the end of the last run fails.",
        "",
    ]
    flops = [cell for cell, found in rows.items() if any(row.stored for row in found)]
    if flops:
        lines += [
            f"The edges of {', '.join(flops)} start from a stored state, which a `.nodeset` on the master and",
            "slave nodes proposes and a check of the outputs and the master node at the start of the run",
            "confirms. Only the edges that leave both outputs still are run, as in the hidden-power tables.",
            "",
        ]
    lines += [
        "The window closes where it does in the library's own hidden-power run of the same edge. The creep",
        "energy is the supply energy from that close to the end of the run, less the final state's `.op`",
        "leakage over the same time. A negative figure means that the supply delivers less than that",
        "leakage while the net creeps. The settling time runs from the input's midpoint.",
        "",
        "The bound is the project's energy bound at the written hidden power of the edge,",
        f"{ENERGY_SHARE:.0%} of that value or {ENERGY_FLOOR * 1e15:g} fJ, whichever is larger. The last column is the",
        "size of the creep energy over that bound, and a figure above 1 means that the energy the edge",
        "draws in all differs from its table by more than the bound.",
        "",
        verdict(rows),
        "",
        "| cell | pin | when | edge | floating nets | creep energy (fJ) | settling time (us) "
        "| written hidden power (fJ) | bound (fJ) | creep over bound |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    failures, quiet = [], []
    for cell, found in rows.items():
        if not found:
            quiet.append(cell)
        for row in found:
            lines.append(f"| {row.cell} | {row.pin} | {row.when} | {row.edge} | {', '.join(row.floating)} | "
                         f"{_number(row.energy, 1e15, 3)} | {_number(row.settle, 1e6, 1)} | "
                         f"{_number(row.written, 1e15, 3)} | {_number(row.bound, 1e15, 3)} | "
                         f"{_number(row.ratio, 1, 2)} |")
            if not judged(row):
                failures.append(f"- {row.name}: {row.failure or 'no creep figure'}")
    if quiet:
        lines += ["", f"No hidden state of {', '.join(quiet)} leaves a net floating."]
    if failures:
        lines += ["", "Failed edges:", ""] + failures
    return "\n".join(lines) + "\n"

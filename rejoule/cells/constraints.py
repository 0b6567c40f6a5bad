"""A flop's constraint tables: setup and hold of its data pin, recovery and removal of its clear
pin, each against the clock's rising edge, and the minimum pulse widths of the clock and the clear.

Every table entry is one search, run inside one deck (constraint.sp) that keeps the plot of every
probe. The deck's own arithmetic only steers the search; the entry is derived here from the kept
plots, each probe's value measured from its 50% crossings and its outcome from the watched output.

Setup, hold, recovery and the clock's pulse widths are the value at which the clock to output delay
is pushed out by LIMIT over the delay at the bracket's passing end, found by a secant on the
push-out. Removal and the clear's pulse width have no clock to output delay to push out, so they
are the least value at which the outcome passes, found by bisection to X_TOL: removal is the
earliest release, measured from the clock's 50% point, at which the output stays cleared
throughout, and the clear's pulse width the shortest low pulse that leaves it cleared.
"""
import dataclasses
import json
import math
import re
from dataclasses import dataclass, field

import numpy as np

from ..spice import measure, run
from ..spice.measure import MeasureError
from .cell import CharacteriseError, bench, constraint_axes
from .edges import check_start
from .schedule import LEAD, MAX_STEP, PACE_SHARE, QUIET_FINE, SETTLE_MARGIN, round_down, round_up

LIMIT = 0.1             # push-out of the clock to output delay that sets setup, hold and recovery
BAND = 0.1              # share of VDD within which the watched output counts as at a level
X_TOL = 1e-12           # s, the bracket at which a search has converged
F_TOL = 0.002           # a bracket whose ends both lie within this of LIMIT has converged too
PRINT = 1e-14           # s, what ngspice's six-digit print of a time near 10 ns can move an edge
COUNT = 24              # probes a search may take; one that reaches it without converging is a miss
FAR = 0.5e-9            # s past both ramps at the bracket's passing end of a push-out search
NEAR = 0.1e-9           # s past both ramps at the bracket's failing end
PULSE_FLOOR = 1e-12     # s, the narrowest pulse, at the failing end of a pulse-width search
RESPONSE_SPAN = 4       # expected output transitions held at fine steps after each edge and delay
SETTLE_DELAYS = 4       # expected delays allowed after the last edge, beside SETTLE_MARGIN
NOWHERE = 1.0           # s, the 50% time of an edge that a probe does not make
HISTORY_HIGH = 0.3e-9   # s that the history's clock pulse stays at the rail, and each level after it
HISTORY_GAP = 1e-9      # s from the history's last edge to the first edge a probe can make
STRIDE = 10e-12         # s, the first step from the neighbouring entry's value, doubled until the outcome turns

PUSHOUT, STAYS, SWITCHES = "pushout", "stays", "switches"
CAPTURED, NOT_CAPTURED, FAILED = "captured", "not captured", "failed"
ENDED = {1: "converged", 2: "a probe failed", 3: "the passing end does not pass",
         4: "the failing end passes", 5: f"the search reached {COUNT} probes"}
ENDED_LINE = re.compile(r"^rejoule search ended (\d+) after (\d+) probes\s*$", re.M)


class ConstraintError(Exception):
    pass


@dataclass(frozen=True)
class Constraint:
    """One searched table entry's kind: what moves, what is watched and what passes.

    moves maps each moving pin to the factors b of its edges' 50% times T0 + b x, in order; value
    is (plus, minus), the two (pin, edge) whose 50% times give x as plus less minus; region_a and
    region_b are the (pin, edge) after which the step is held fine; reference is the (pin, edge)
    that the watched output's delay is taken from.
    """
    type: str           # timing_type
    table: str          # rise_constraint or fall_constraint
    pin: str            # constrained pin
    related: str
    test: str           # PUSHOUT, STAYS or SWITCHES
    moves: tuple        # ((pin, (b, ...)), ...)
    value: tuple        # ((pin, edge), (pin, edge))
    reference: tuple    # (pin, edge)
    region_a: tuple
    region_b: tuple
    starts: tuple       # the levels before the first edge, one search each; the entry is the largest

    def factors(self):
        return dict(self.moves)

    @property
    def name(self):
        return f"{self.pin} {self.type} {self.table}"


@dataclass
class Probe:
    x: float                # s, measured from the 50% crossings
    outcome: str            # CAPTURED, NOT_CAPTURED or FAILED
    delay: float = None     # s, from the reference edge's 50% point to the output's, where captured
    peak: float = None      # V, the output's largest move from its old level
    reason: str = ""


@dataclass(frozen=True)
class Entry:
    """One search: a Constraint from one start at index point (i, j) of its table, which the
    entry is known by."""
    constraint: Constraint
    start: tuple
    i: int
    j: int
    slew: float = field(compare=False)          # s, the constrained pin's transition
    related_slew: float = field(compare=False)  # s, the related pin's


# the constraints of a flop

def _single_input(function, what, cell):
    if len(function.inputs) != 1:
        raise ConstraintError(f"{cell.name}: {what} \"{function.text}\" does not name one pin; "
                              "only a flop with one data pin and one clear pin is built")
    return function.inputs[0]


def constraints(cell):
    """Every Constraint of a flop, for the kit's constraint tables that the cell ships."""
    flop = cell.storage
    if flop is None:
        return []
    if flop.preset is not None:
        raise ConstraintError(f"{cell.name}: the constraints of a preset pin are not built")
    clock = flop.clock
    data = _single_input(flop.next_state, "next_state", cell)
    if not flop.next_state.evaluate({data: True}) or flop.next_state.evaluate({data: False}):
        raise ConstraintError(f"{cell.name}: next_state \"{flop.next_state.text}\" is not its data pin")
    clear = _single_input(flop.clear, "clear", cell) if flop.clear is not None else None
    idle = {}
    if clear:
        if flop.clear.evaluate({clear: False}) == flop.clear.evaluate({clear: True}):
            raise ConstraintError(f"{cell.name}: clear \"{flop.clear.text}\" does not depend on {clear}")
        # the level at which the clear does not act
        idle[clear] = not flop.clear.evaluate({clear: True})

    def levels(**given):
        found = dict(idle)
        found.update(given)
        return tuple((name, found[name]) for name in cell.inputs + [flop.state])

    def edge_name(level):
        return "rise_constraint" if level else "fall_constraint"

    found = []
    for rising in (True, False):
        # setup: the data's edge before the clock's, which takes it
        found.append(Constraint("setup_rising", edge_name(rising), data, clock, PUSHOUT,
                                ((data, (-1,)), (clock, (0,))), ((clock, 0), (data, 0)), (clock, 0),
                                (data, 0), (clock, 0),
                                (levels(**{clock: False, data: not rising, flop.state: not rising}),)))
    for rising in (True, False):
        # hold: the data's edge after the clock's, which must take the level before it
        found.append(Constraint("hold_rising", edge_name(rising), data, clock, PUSHOUT,
                                ((data, (1,)), (clock, (0,))), ((data, 0), (clock, 0)), (clock, 0),
                                (data, 0), (clock, 0),
                                (levels(**{clock: False, data: not rising, flop.state: rising}),)))
    if clear:
        release = idle[clear]
        start = levels(**{clock: False, data: True, clear: not release, flop.state: False})
        found.append(Constraint("recovery_rising", edge_name(release), clear, clock, PUSHOUT,
                                ((clear, (-1,)), (clock, (0,))), ((clock, 0), (clear, 0)), (clock, 0),
                                (clear, 0), (clock, 0), (start,)))
        found.append(Constraint("removal_rising", edge_name(release), clear, clock, STAYS,
                                ((clear, (1,)), (clock, (0,))), ((clear, 0), (clock, 0)), (clock, 0),
                                (clear, 0), (clock, 0), (start,)))
    for high in (True, False):
        # the clock's high pulse is timed from its first edge, its low pulse from its second
        starts = tuple(levels(**{clock: not high, data: level, flop.state: not level}) for level in (True, False))
        found.append(Constraint("min_pulse_width", edge_name(high), clock, clock, PUSHOUT,
                                ((clock, (0, 1)),), ((clock, 1), (clock, 0)), (clock, 0 if high else 1),
                                (clock, 0), (clock, 1), starts))
    if clear:
        release = idle[clear]
        starts = tuple(levels(**{clock: level, data: True, flop.state: True}) for level in (False, True))
        found.append(Constraint("min_pulse_width", edge_name(not release), clear, clear, SWITCHES,
                                ((clear, (0, 1)),), ((clear, 1), (clear, 0)), (clear, 0),
                                (clear, 0), (clear, 1), starts))
    return found


def kit_table(cell, constraint):
    """The shipped ConstraintTable of a Constraint, whose index values the entries take."""
    for table in cell.constraint_tables:
        if (table.pin, table.related, table.type, table.table) == (constraint.pin, constraint.related,
                                                                   constraint.type, constraint.table):
            return table
    raise ConstraintError(f"{cell.name}: {cell.corner.lib_path} has no {constraint.table} of "
                          f"{constraint.pin} {constraint.type} against {constraint.related}")


def axes(cell, constraint):
    """(index_1, index_2) in ns of a Constraint's written table: the kit's index values with the
    points added at the cell's corner; index_2 is empty for a pulse width."""
    table = kit_table(cell, constraint)
    try:
        return constraint_axes(cell.corner.name, table.index_1, table.index_2)
    except CharacteriseError as error:
        raise ConstraintError(str(error)) from None


def entries(cell, constraint):
    """The Entries of a Constraint over its written index values, one for each start."""
    index_1, index_2 = axes(cell, constraint)
    return [Entry(constraint, start, i, j, slew * 1e-9, (other if other is not None else slew) * 1e-9)
            for i, slew in enumerate(index_1) for j, other in enumerate(index_2 or [None])
            for start in constraint.starts]


# one entry's deck

def ramps(entry):
    """Full 0 to 100% ramp (s) of each moving pin, from the table's transitions."""
    c = entry.constraint
    return {pin: (entry.slew if pin == c.pin else entry.related_slew) / 0.6 for pin, _ in c.moves}


def bracket(entry):
    """(failing end, passing end) of x, s."""
    c = entry.constraint
    rs = ramps(entry)
    if c.type == "min_pulse_width":
        return PULSE_FLOOR, rs[c.pin] + FAR
    half = (rs[c.pin] + rs[c.related]) / 2
    if c.test == STAYS:
        return -(half + FAR), half + NEAR
    return -(half + NEAR), half + FAR


@dataclass(frozen=True)
class Timeline:
    history: tuple  # ((pin, 50% time, ramp), ...) of the clocked history, in time order
    opens: float    # s, after the history, where the probe's own edges are looked for
    t0: float       # s, the 50% time of every edge with factor 0
    stop: float
    step: float     # the first step, the finer of the two regions'
    gap_a: float    # s between the breakpoints that hold the step fine after region a's edge
    gap_b: float
    count_a: int    # pulses of four breakpoints each
    count_b: int
    cap: float      # largest step elsewhere


def _region(ramp, response, delay, transition, scale):
    """(step, gap, count) of the breakpoints after an edge of the given ramp: a fiftieth of the
    ramp, at most MAX_STEP, held through the ramp and QUIET_FINE, or where the output responds to
    this edge, through the ramp, the expected delay and half again, and RESPONSE_SPAN expected
    transitions."""
    step = round_down(min(MAX_STEP, ramp / 50) * scale)
    gap = round_down(PACE_SHARE * step)
    span = ramp + (1.5 * delay + RESPONSE_SPAN * transition if response else QUIET_FINE)
    return step, gap, max(1, math.ceil(span / (4 * gap)))


def before(cell, entry):
    """The levels the deck starts from: the start's, but with the clock low, the clear idle and
    the data at the stored bit, which the history's clock pulse then takes."""
    flop = cell.storage
    levels = dict(entry.start)
    levels[flop.clock] = False
    if flop.clear is not None:
        for pin in flop.clear.inputs:
            levels[pin] = not flop.clear.evaluate({pin: True})
    for pin in flop.next_state.inputs:
        levels[pin] = levels[flop.state]
    return levels


def history(cell, entry):
    """The edges before the probe's, as ((pin, 50% time from LEAD, ramp), ...), and their length:
    a clock pulse that takes the stored bit again, then each input to its start level, every edge
    with the ramp of the table's first transition.

    Without a clock cycle before the probe, the floating nodes of the stacks between the latches
    start at their .op levels, where a flop in use holds the charge of its last cycle; the .op
    start gives a hold about 10 ps shorter (design review D2)."""
    flop = cell.storage
    ramp = cell.slews[0] * 1e-9 / 0.6
    pre = before(cell, entry)
    start = dict(entry.start)
    edges = [(flop.clock, ramp / 2), (flop.clock, 1.5 * ramp + HISTORY_HIGH)]
    at = 2 * ramp + HISTORY_HIGH
    if start[flop.clock]:
        edges.append((flop.clock, at + HISTORY_HIGH + ramp / 2))
        at += HISTORY_HIGH + ramp
    moving = [pin for pin in cell.inputs if pin != flop.clock and pre[pin] != start[pin]]
    if moving:
        edges += [(pin, at + HISTORY_HIGH + ramp / 2) for pin in moving]
        at += HISTORY_HIGH + ramp
    return tuple((pin, middle, ramp) for pin, middle in edges), at


def timeline(cell, entry, delay, transition, scale=1.0):
    """The deck's timing for an entry whose watched output has the expected delay and transition
    (s) at the related slew, after the clocked history; scale makes every step smaller for a repeat.

    The step is a fiftieth of each region's own input ramp, not of the output's transition as an
    arc's is, because the search compares delays within one deck and a step of a fiftieth of the
    output's transition through a slow ramp costs about ten times the CPU time.
    """
    c = entry.constraint
    rs = ramps(entry)
    ends = bracket(entry)
    edges, length = history(cell, entry)
    edges = tuple((pin, LEAD + middle, ramp) for pin, middle, ramp in edges)
    opens = LEAD + length + HISTORY_GAP / 2
    starts = [b * x - rs[pin] / 2 for pin, factors in c.moves for b in factors for x in ends]
    finishes = [b * x + rs[pin] / 2 for pin, factors in c.moves for b in factors for x in ends]
    t0 = round_up(LEAD + length + HISTORY_GAP - min(starts))
    stop = round_up(t0 + max(finishes) + SETTLE_DELAYS * delay + SETTLE_MARGIN)
    step_a, gap_a, count_a = _region(rs[c.region_a[0]], c.region_a == c.reference, delay, transition, scale)
    step_b, gap_b, count_b = _region(rs[c.region_b[0]], c.region_b == c.reference, delay, transition, scale)
    return Timeline(edges, opens, t0, stop, min(step_a, step_b), gap_a, gap_b, count_a, count_b,
                    round_down(MAX_STEP * scale))


def _form(t0, factor):
    return f"{t0:.6g}", f"{factor:g}"


def deck(cell, entry, plan, guess=None, tag="constraint"):
    """The search deck of one entry; plan is its Timeline, guess the neighbouring entry's value (s)."""
    c = entry.constraint
    vdd = cell.corner.vdd
    fields = bench(cell, c.pin, ())
    start = dict(entry.start)
    rs = ramps(entry)
    factors = c.factors()
    lines, params, alters = [], [], []
    pre = before(cell, entry)
    for pin in cell.inputs:
        name = pin.lower()
        lo = vdd if start[pin] else 0.0
        hi = vdd - lo
        r = rs.get(pin, 1e-9)
        params += [f"{name}_e1={NOWHERE:g}", f"{name}_e2={NOWHERE:g}"]
        w = f"min({r:.6g},{name}_e2-{name}_e1)"
        level = f"{lo:g}+({hi - lo:g})*min(1,0.5+({name}_e2-{name}_e1)/{2 * r:.6g})"
        corners = [f"0 {vdd if pre[pin] else 0.0:g}"]
        now = pre[pin]
        for edge_pin, middle, ramp in plan.history:
            if edge_pin == pin:
                corners += [f"{middle - ramp / 2:.6g} {vdd if now else 0.0:g}",
                            f"{middle + ramp / 2:.6g} {0.0 if now else vdd:g}"]
                now = not now
        if now != start[pin]:
            raise ConstraintError(f"{cell.name}: the history leaves {pin} {'high' if now else 'low'}, not at "
                                  f"its start in {entry_label(entry)}")
        corners += [f"{{{name}_e1-{r / 2:.6g}}} {lo:g}", f"{{{name}_e1+{w}/2}} {{{level}}}",
                    f"{{{name}_e2-{w}/2+1e-15}} {{{level}}}", f"{{{name}_e2+{r / 2:.6g}}} {lo:g}"]
        lines.append(f"v{name} {name} 0 pwl({' '.join(corners)})")
        for number, b in enumerate(factors.get(pin, ()), 1):
            a, bb = _form(plan.t0, b)
            alters.append(f"  let e_{name}_{number} = {a} + ({bb}) * x\n"
                          f"  alterparam {name}_e{number} = $&e_{name}_{number}")

    def edge_form(where, shift=0.0):
        pin, number = where
        return _form(plan.t0 + shift, factors[pin][number])

    watch = watched(cell)
    old = vdd if start[cell.storage.state] else 0.0
    sense = -1 if start[cell.storage.state] else 1
    if watch[1]:
        old, sense = vdd - old, -sense
    x_fail, x_pass = bracket(entry)
    judge = {PUSHOUT: [
        "  let fin = m_cap", "  let f = 1000", "  if m_cap", "    if phase = 0", "      let ref = m_delay",
        "    end", f"    let f = m_delay / ref - {1 + LIMIT:g}", "  end", "  let pass = m_cap * (f le 0)"],
        STAYS: ["  let fin = 0", "  let f = 0", f"  let pass = m_not * (m_peak le {BAND * vdd:g})"],
        SWITCHES: ["  let fin = 0", "  let f = 0", "  let pass = m_cap"]}[c.test]
    ref_a, ref_b = edge_form(c.reference)
    open_a, open_b = edge_form(c.reference, -rs[c.reference[0]] / 2)
    pa_a, pa_b = edge_form(c.region_a, -rs[c.region_a[0]] / 2)
    pb_a, pb_b = edge_form(c.region_b, -rs[c.region_b[0]] / 2)
    loads = "\n".join(f"cload_{o.lower()} {o.lower()} 0 {cell.loads[0] * 1e-12:g}" for o in cell.outputs)
    saves = " ".join([f"v({p.lower()})" for p in cell.inputs] + [fields["saves"]])
    fields.update(
        what=entry_label(entry), edge_params=" ".join(params), gap_a=f"{plan.gap_a:g}", gap_b=f"{plan.gap_b:g}", sources="\n".join(lines),
        nodeset=" ".join(f"v(xdut.{node})={vdd if level else 0:g}"
                         for node, level in cell.storage.node_levels(pre).items()),
        count_a=plan.count_a, count_b=plan.count_b, loads=loads, saves=saves,
        method="a secant on the push-out" if c.test == PUSHOUT else "bisection on the outcome",
        x_pass=f"{x_pass:.6g}", x_fail=f"{x_fail:.6g}", guessed=0 if guess is not None else 1,
        guess=f"{guess if guess is not None else 0:.6g}", stride=f"{STRIDE:g}", count=COUNT, edge_alters="\n".join(alters),
        ref_a=ref_a, ref_b=ref_b, pace_a_a=pa_a, pace_a_b=pa_b, pace_b_a=pb_a, pace_b_b=pb_b,
        step=f"{plan.step:g}", stop=f"{plan.stop:g}", cap=f"{plan.cap:g}",
        watch=watch[0].lower(), sense=f"{sense:g}", old=f"{old:g}", half=f"{vdd / 2:g}",
        open_a=open_a, open_b=open_b, stop_floor=f"{plan.stop * 0.9999:.6g}", band=f"{BAND * vdd:g}",
        vdd_value=f"{vdd:g}", judge="\n".join(judge), f_tol=f"{F_TOL:g}", x_tol=f"{X_TOL:g}",
        secant="1" if c.test == PUSHOUT else "0")
    name = f"{cell.corner.name}/{cell.name}/{tag}_{entry_label(entry)}"
    return run.Deck(name, run.render("constraint.sp", **fields), [plan.stop] * COUNT, f"{cell.name}/constraint")


def watched(cell):
    """(output, inverted) that every search of a flop watches: its true output."""
    flop = cell.storage
    for output, function in cell.functions.items():
        if set(function.inputs) == {flop.state}:
            return output, not function.evaluate({flop.state: True})
    raise ConstraintError(f"{cell.name}: no output is the stored bit itself")


def entry_label(entry):
    c = entry.constraint
    side = "".join(f"{name}{int(level)}" for name, level in entry.start)
    return f"{c.pin}_{c.type}_{c.table}_{entry.slew * 1e12:.6g}_{entry.related_slew * 1e12:.6g}_{side}"


# measurement

def edge_times(cell, entry, plot, opens):
    """{(pin, edge): 50% time} of every edge that the probe made after opens, each found after the
    one before."""
    start = dict(entry.start)
    t = plot["time"].real
    times = {}
    for pin, factors in entry.constraint.moves:
        v = plot[f"v({pin.lower()})"].real
        level, at = start[pin], opens
        for number in range(len(factors)):
            at = measure.crossing(t, v, cell.corner.vdd / 2, not level, at, float(t[-1]))
            times[pin, number] = at
            level = not level
    return times


def probe(cell, entry, plot, opens):
    """One probe's Probe from its plot, whose own edges come after opens (s)."""
    c = entry.constraint
    vdd = cell.corner.vdd
    start = dict(entry.start)
    try:
        check_start(cell, plot, before(cell, entry), {})
        times = edge_times(cell, entry, plot, opens)
    except MeasureError as error:
        return Probe(math.nan, FAILED, reason=str(error))
    x = times[c.value[0]] - times[c.value[1]]
    output, inverted = watched(cell)
    old = bool(start[cell.storage.state]) != inverted
    t = plot["time"].real
    moved = (plot[f"v({output.lower()})"].real - (vdd if old else 0.0)) * (-1 if old else 1)
    peak = float(np.max(moved))
    if moved[-1] >= (1 - BAND) * vdd:
        reference = times[c.reference]
        opened = reference - ramps(entry)[c.reference[0]] / 2
        try:
            crossed = measure.crossing(t, moved, vdd / 2, True, opened, float(t[-1]))
        except MeasureError as error:
            return Probe(x, FAILED, peak=peak, reason=f"{output} ends at its new level: {error}")
        return Probe(x, CAPTURED, crossed - reference, peak)
    if moved[-1] <= BAND * vdd:
        return Probe(x, NOT_CAPTURED, peak=peak)
    return Probe(x, FAILED, peak=peak, reason=f"{output} ends {moved[-1]:.3f} V from its old level, between "
                 f"its levels, at {t[-1]:.4g} s")


def passes(c, found, reference, vdd):
    """Whether a probe passes its constraint's test; reference is the passing end's delay."""
    if c.test == PUSHOUT:
        return found.outcome == CAPTURED and found.delay <= (1 + LIMIT) * reference
    if c.test == STAYS:
        return found.outcome == NOT_CAPTURED and found.peak <= BAND * vdd
    return found.outcome == CAPTURED


def ended(log_text):
    """(code, probes) of the search's last line, or a ConstraintError for a log without one."""
    lines = ENDED_LINE.findall(log_text)
    if len(lines) != 1:
        raise ConstraintError(f"the log holds {len(lines)} lines that end a search, not one")
    return int(lines[0][0]), int(lines[0][1])


def probes_of(cell, entry, result, plan):
    """The Probes of one search deck of Timeline plan, in order, and the deck's own end code."""
    log = result.folder / "ngspice.log"
    try:
        code, count = ended(log.read_text(errors="replace"))
    except (OSError, ConstraintError) as error:
        raise ConstraintError(f"{entry_label(entry)}: {error}") from None
    if code not in ENDED or not 1 <= count <= COUNT:
        raise ConstraintError(f"{entry_label(entry)}: the search ended with code {code} after {count} probes")
    found = []
    for point in range(count):
        if point in result.failures:
            found.append(Probe(math.nan, FAILED, reason=result.failures[point]))
        else:
            found.append(probe(cell, entry, result.plots[point], plan.opens))
    return found, code


def derive(c, found, vdd):
    """The constraint (s) that a search's Probes give, or a ConstraintError naming why none.

    The first probe is the bracket's passing end and the second its failing end, and both must
    hold. Every passing probe must lie above every failing one. A push-out search has converged
    where the push-outs of both the bracket's ends are within F_TOL of LIMIT or the bracket is within
    X_TOL, and gives the value at LIMIT by a line between the bracket's ends where both captured,
    else the passing end.
    An outcome search has converged where the bracket is within X_TOL, and gives its passing end.
    """
    failed = [(k, p) for k, p in enumerate(found) if p.outcome == FAILED]
    if failed:
        k, p = failed[0]
        raise ConstraintError(f"probe {k} failed: {p.reason}")
    if len(found) < 2:
        raise ConstraintError(f"the search holds {len(found)} probe, not both ends of its bracket")
    reference = found[0].delay if c.test == PUSHOUT else None
    if not passes(c, found[0], reference, vdd):
        raise ConstraintError(f"the bracket does not hold: its passing end {found[0].x * 1e9:.4g} ns "
                              f"gives {found[0].outcome}")
    if passes(c, found[1], reference, vdd):
        raise ConstraintError(f"the bracket does not hold: its failing end {found[1].x * 1e9:.4g} ns passes")
    judged = [(p, passes(c, p, reference, vdd)) for p in found]
    low = max((p for p, ok in judged if not ok), key=lambda p: p.x)
    high = min((p for p, ok in judged if ok), key=lambda p: p.x)
    if low.x >= high.x:
        raise ConstraintError(f"the outcomes are not monotone: {low.x * 1e9:.4g} ns fails and "
                              f"{high.x * 1e9:.4g} ns passes")
    close = high.x - low.x <= X_TOL + PRINT
    if c.test != PUSHOUT:
        if not close:
            raise ConstraintError(f"no convergence in {len(found)} probes: the bracket is "
                                  f"{low.x * 1e9:.4g} to {high.x * 1e9:.4g} ns")
        return high.x

    def excess(p):
        return p.delay / reference - (1 + LIMIT)

    # a probe near the limit on one side says little while the other side is still far away
    near = low.outcome == CAPTURED and abs(excess(low)) <= F_TOL and abs(excess(high)) <= F_TOL
    if not (close or near):
        raise ConstraintError(f"no convergence in {len(found)} probes: the bracket is {low.x * 1e9:.4g} "
                              f"to {high.x * 1e9:.4g} ns and its ends' push-outs are not both within "
                              f"{F_TOL:g} of {LIMIT:g}")
    if low.outcome != CAPTURED:
        return high.x
    f_low, f_high = excess(low), excess(high)
    return high.x - f_high * (high.x - low.x) / (f_high - f_low)


# the searches of a characterisation

def expected_response(cell, events, entry):
    """(delay, transition) in s expected of the watched output at the entry's related slew: the
    largest of the pilots of every event that moves it."""
    output, _ = watched(cell)
    delays, transitions = [], []
    for (name, corner, state), expected in events.items():
        if (name, corner) != (cell.name, cell.corner.name) or state.output != output:
            continue
        load = cell.loads[0] * 1e-12
        for rising in expected.delays:
            delays.append(expected.delay(load, rising, entry.related_slew))
            transitions.append(expected(load, rising, entry.related_slew))
    if not delays:
        raise ConstraintError(f"no pilot of {output} to time the search by")
    return max(delays), max(transitions)


def neighbour(entry):
    """The entry whose value starts this one's search: the one before it in its row, or None for
    an entry of the first column or of a pulse width's table."""
    if entry.j == 0:
        return None
    return dataclasses.replace(entry, j=entry.j - 1)


def _cpu(result):
    """The ngspice CPU time of a search's run, from its run record, cached or not."""
    try:
        return float(json.loads((result.folder / "meta.json").read_text())["cpu"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ConstraintError(f"run record of {result.deck.name} is unreadable ({error!r})") from None


def search(session, work, events, found, totals, stage, scale=1.0, guesses=None, tag="constraint"):
    """Run the searches of work, (cell, entry) pairs, and put each value (s) or ConstraintError in
    found, and add each cell's searches, probes and their CPU time to totals, in all and by
    constraint type; an entry whose probe aborted on its step is searched once more with steps 10%
    smaller. Each search starts from its guess in guesses where given, else from the value of the
    entry before it in its row."""
    decks, kept = [], []
    for cell, entry in work:
        key = (cell.name, cell.corner.name, entry)
        try:
            delay, transition = expected_response(cell, events, entry)
        except ConstraintError as error:
            found[key] = error
            continue
        if guesses is not None:
            guess = guesses.get(key)
        else:
            before = neighbour(entry)
            guess = found.get((cell.name, cell.corner.name, before)) if before else None
        guess = guess if isinstance(guess, float) else None
        plan = timeline(cell, entry, delay, transition, scale)
        decks.append(deck(cell, entry, plan, guess, tag if scale == 1.0 else f"{tag}_repeat"))
        kept.append((cell, entry, plan))
    if not decks:
        return
    results = session.batch(decks, stage)
    probes, simulated, again = 0, 0, []
    for (cell, entry, plan), result in zip(kept, results):
        key = (cell.name, cell.corner.name, entry)
        mine = totals.setdefault((cell.name, cell.corner.name), {})
        counts = [mine.setdefault(name, {"searches": 0, "probes": 0, "cpu": 0.0})
                  for name in ("all", entry.constraint.type)]
        try:
            cpu = _cpu(result)
            probes_found, _ = probes_of(cell, entry, result, plan)
            for count in counts:
                count["searches"] += 1
                count["probes"] += len(probes_found)
                count["cpu"] += cpu
            probes += len(probes_found)
            simulated += len(probes_found) if result.simulated else 0
            found[key] = derive(entry.constraint, probes_found, cell.corner.vdd)
        except ConstraintError as error:
            found[key] = error
            if scale == 1.0 and run.ABORT.search(str(error)):
                again.append((cell, entry))
    # the tally counts the probes run, not the count a deck allows
    session.tallies[-1].points = probes
    session.tallies[-1].simulated_points = simulated
    if again:
        search(session, again, events, found, totals, f"{stage} repeats", 0.9, guesses, tag)


def table_values(constraint, index_1, index_2, found, values):
    """The written table over index_1 and index_2 from its entries' values (s): at each index
    point the largest over the entries' starts, as a list of rows, or one row for a pulse width."""
    grid = np.full((len(index_1), max(1, len(index_2))), -np.inf)
    for entry, value in zip(found, values):
        grid[entry.i, entry.j] = max(grid[entry.i, entry.j], value)
    if not np.all(np.isfinite(grid)):
        raise ConstraintError(f"{constraint.name}: an index point has no entry")
    return grid.tolist() if index_2 else grid[:, 0].tolist()


def characterise(session, cells, events, data):
    """Every constraint table of the flops in cells, into data's constraints, with a miss for each
    table that an entry of it misses. The searches run a column of the related pin's transition at
    a time, each starting from the value before it in its row; the first column and the pulse
    widths start from their brackets alone."""
    work = []
    for cell in cells:
        if not cell.storage:
            continue
        record = data[cell.name, cell.corner.name]
        try:
            kinds = constraints(cell)
        except ConstraintError as error:
            record.misses.append({"item": "constraints", "reason": str(error)})
            continue
        for c in kinds:
            try:
                work += [(cell, e) for e in entries(cell, c)]
            except ConstraintError as error:
                record.misses.append({"item": c.name, "reason": str(error)})
    found, totals = {}, {}
    for column in range(max((e.j for _, e in work), default=-1) + 1):
        search(session, [w for w in work if w[1].j == column], events, found, totals,
               f"constraints, column {column + 1}")
    for cell in {id(cell): cell for cell, _ in work}.values():
        record = data[cell.name, cell.corner.name]
        mine = [e for c, e in work if c is cell]
        record.searches = totals.get((cell.name, cell.corner.name), {})
        for c in dict.fromkeys(e.constraint for e in mine):
            index_1, index_2 = axes(cell, c)
            these = [e for e in mine if e.constraint == c]
            values = [found[cell.name, cell.corner.name, e] for e in these]
            misses = [(e, v) for e, v in zip(these, values) if not isinstance(v, float)]
            if misses:
                e, why = misses[0]
                record.misses.append({"item": c.name, "reason": f"{len(misses)} of {len(these)} searches missed; "
                                      f"first at {e.slew * 1e9:g} ns and {e.related_slew * 1e9:g} ns from "
                                      f"{entry_label(e)}: {why}"})
                continue
            written = table_values(c, index_1, index_2, these, values)
            entry = next((x for x in record.constraints if (x["pin"], x["related"], x["type"]) ==
                          (c.pin, c.related, c.type)), None)
            if entry is None:
                entry = {"pin": c.pin, "related": c.related, "type": c.type, "index_1": index_1,
                         "index_2": index_2, "tables": {}}
                record.constraints.append(entry)
            entry["tables"][c.table] = written

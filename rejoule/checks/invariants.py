import dataclasses
import math
from dataclasses import dataclass

from ..cells import characterise, edges, states, timing
from ..cells.schedule import MAX_STEP, STEP_SHARE, round_down, round_up
from ..cells.session import Session, renderer, run_edges
from ..spice import measure, run
from ..spice.measure import MeasureError

# rc invariant
RESISTANCES = (10.0, 100.0, 1e3, 10e3, 100e3, 1e6)
RC_CAP = 20e-15
RC_VDD = 1.2
RC_LIMIT = 0.01
LEAD_SPAN = 4           # time constants before the first switch moves
PHASE_SPAN = 20         # time constants from one switch edge to the next
HOLD_SPAN = 5           # time constants a window stays open after out settles

# load invariant
LOAD_LIMIT = 0.05


class InvariantError(Exception):
    pass


def _finite(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise InvariantError(f"{what} is {value!r}, not a number") from None
    if not math.isfinite(number):
        raise InvariantError(f"{what} is {number}")
    return number


# rc invariant

@dataclass
class RcPoint:
    resistance: float
    edge: float         # s, ramp of each switch control
    lead: float
    start: float        # s, the charge switch starts to open
    stop: float
    step: float
    hold: float

    def windows(self):
        """(open, switch closing, stop) of the charge and of the discharge."""
        charge = (self.lead / 2, self.lead + 1.5 * self.edge, self.start)
        discharge = (self.start, self.start + 1.5 * self.edge, self.stop)
        return charge, discharge


def rc_points():
    points = []
    for resistance in RESISTANCES:
        tau = resistance * RC_CAP
        edge = tau
        step = round_down(min(MAX_STEP, min(tau, edge) / STEP_SHARE))
        phase = 2 * edge + PHASE_SPAN * tau + 2 * measure.STRETCH
        lead = round_up(LEAD_SPAN * tau)
        start = round_up(lead + phase)
        stop = round_up(start + phase)
        points.append(RcPoint(resistance, edge, lead, start, stop, step, HOLD_SPAN * tau))
    return points


def rc_deck(points):
    text = run.render("rc.sp", vdd=f"{RC_VDD:g}", cap=f"{RC_CAP:g}", points=len(points),
                      resistances=run.spice_numbers(p.resistance for p in points),
                      edges=run.spice_numbers(p.edge for p in points),
                      leads=run.spice_numbers(p.lead for p in points),
                      starts=run.spice_numbers(p.start for p in points),
                      stops=run.spice_numbers(p.stop for p in points),
                      steps=run.spice_numbers(p.step for p in points))
    return run.Deck("invariants/rc", text, [p.stop for p in points])


def rc_energies(build, jobs):
    """Supply energy of one full charge and discharge at each resistance, in J."""
    points = rc_points()
    (result,), _ = run.run_decks([rc_deck(points)], jobs, build, "rc invariant: ")
    energies = {}
    for index, point in enumerate(points):
        try:
            plot = result.plot(index)
            t = plot["time"].real
            nodes = {"out": plot["v(out)"].real}
            current = plot["i(vdd)"].real
            total = 0.0
            for rail, (open_at, middle, stop) in zip((RC_VDD, 0.0), point.windows()):
                window = measure.edge_window(t, nodes, {"out": rail}, current, RC_VDD, open_at, middle, stop,
                                             point.hold, 0.0, 0.0)
                total += window.net
        except (MeasureError, run.RunError) as error:
            raise InvariantError(f"RC energy at {point.resistance:g} ohm: {error}") from error
        energies[point.resistance] = total
    return energies


def rc_energy_check(energies_by_r, cap, vdd):
    """Worst relative error of the cycle energy against C VDD^2, and the resistance where it occurs.

    Raises InvariantError past RC_LIMIT, with the error at every resistance.
    """
    if not energies_by_r:
        raise InvariantError("RC energy check: no resistances to judge")
    expected = _finite(cap, "RC energy check: capacitance") * _finite(vdd, "RC energy check: VDD") ** 2
    if expected <= 0:
        raise InvariantError(f"RC energy check: C VDD^2 is {expected:g} J, not positive")
    errors = {}
    for resistance, energy in energies_by_r.items():
        errors[resistance] = _finite(energy, f"RC energy check: the energy at {resistance:g} ohm") / expected - 1
    worst = max(errors, key=lambda resistance: abs(errors[resistance]))
    if abs(errors[worst]) > RC_LIMIT:
        listing = ", ".join(f"{resistance:g} ohm {error:+.3%}" for resistance, error in errors.items())
        raise InvariantError(f"RC energy check: supply energy misses C VDD^2 = {expected * 1e15:.4g} fJ "
                             f"by {errors[worst]:+.3%} at {worst:g} ohm, past {RC_LIMIT:.0%} ({listing})")
    return errors[worst], worst


# load invariant

def arc_load_energies(cell, state, slew, loads, jobs, build):
    """rise_power and net supply energy of the rising output edge of one arc state at each load.

    slew is in s and loads in F. The cell is characterised on that slew and those loads alone, by
    the same stages as a full characterisation.
    """
    item = f"{cell.name} {state.pin} to {state.output}"
    cell = dataclasses.replace(cell, slews=[slew * 1e9], loads=[load * 1e12 for load in loads])
    session = Session(jobs, build, "load invariant ")
    data = characterise.new_data(cell)
    ops = states.leakage(session, [cell], {(cell.name, cell.corner.name): data}).get((cell.name, cell.corner.name))
    expected = timing.pilots(session, [cell], {(cell.name, cell.corner.name): data}).get(
        (cell.name, cell.corner.name, state))
    if ops is None or expected is None:
        raise InvariantError(f"{item}: {data.misses[-1]['reason']}")

    points = timing.arc_points(cell, state, expected, [(cell.slews[0], load) for load in cell.loads])
    render = renderer(timing.arc_deck, cell, state, "load")
    (result,) = run_edges(session, [("arc", cell, state, render, points)],
                          {(cell.name, cell.corner.name): ops}, "arcs")
    entry = timing.measure_arc(cell, state, result, points, ops, data)
    if entry is None:
        raise InvariantError(f"{item}: {data.misses[-1]['reason']}")
    rise_powers = dict(zip(loads, entry["tables"]["rise_power"][0]))

    rising_input = cell.functions[state.output].evaluate({**dict(state.side), state.pin: True})
    supplies = {}
    for index, load in enumerate(loads):
        try:
            plot, plan = edges.edge_pair(result, points, index)[0 if rising_input else 1]
            edge = edges.measure_edge(cell, plot, state.pin, state.output, state.side,
                                      rising_input, plan.window(), ops)
        except (MeasureError, run.RunError) as error:
            raise InvariantError(f"{item} at {load * 1e12:g} pF: {error}") from error
        supplies[load] = edge.window.net
    return rise_powers, supplies


def load_check(rise_power_by_load, supply_by_load, vdd):
    """Shift of rise_power and error of the supply energy shift between two loads, both as shares of
    dC VDD^2.

    Raises InvariantError when rise_power moves by LOAD_LIMIT or more, or when the supply energy
    misses dC VDD^2 by more than LOAD_LIMIT.
    """
    loads = sorted(_finite(load, "load check: a load") for load in rise_power_by_load)
    if len(loads) != 2:
        raise InvariantError(f"load check: needs exactly two loads, got {len(loads)}")
    if sorted(_finite(load, "load check: a load") for load in supply_by_load) != loads:
        raise InvariantError(f"load check: the supply energies are at {sorted(supply_by_load)} F, "
                             f"rise_power at {loads} F")
    low, high = loads
    swing = (high - low) * _finite(vdd, "load check: VDD") ** 2
    if swing <= 0:
        raise InvariantError(f"load check: loads {low:g} F and {high:g} F give no dC VDD^2")
    rise = {load: _finite(rise_power_by_load[load], f"load check: rise_power at {load:g} F") for load in loads}
    supply = {load: _finite(supply_by_load[load], f"load check: supply energy at {load:g} F") for load in loads}

    shift = (rise[high] - rise[low]) / swing
    error = (supply[high] - supply[low]) / swing - 1
    failures = []
    if abs(shift) >= LOAD_LIMIT:
        failures.append(f"rise_power moves by {shift:+.2%} of dC VDD^2")
    if abs(error) > LOAD_LIMIT:
        failures.append(f"the supply energy misses dC VDD^2 by {error:+.2%}")
    if failures:
        raise InvariantError(f"load check from {low * 1e12:g} to {high * 1e12:g} pF "
                             f"(dC VDD^2 = {swing * 1e15:.4g} fJ): " + " and ".join(failures)
                             + f", limit {LOAD_LIMIT:.0%}")
    return shift, error

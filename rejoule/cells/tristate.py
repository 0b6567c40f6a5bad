import dataclasses
from dataclasses import dataclass

import numpy as np

from ..liberty.tables import interpolate
from ..spice import measure, run
from ..spice.measure import MeasureError
from .cell import bench
from .edges import check_start, measure_edge, three_state_levels, thresholds
from .schedule import LEAD, pilot_schedule, point_lists, schedule
from .session import renderer

# a disable edge's timing run pulls the output through this resistor to the opposite rail and
# takes the time to a tenth of the swing; 20 kohm keeps both driven levels of ebufn_2 within 10% of
# their rails at typ_1p20V_25C (1.099 V and 0.058 V)
PULL = 20e3
SWING = 0.1
OFF = 1e15          # ohm, the resistor where a run has no pull
OPEN = LEAD / 4     # s, when the hold switch opens, before the window opens at LEAD / 2

ROLES = ("enable", "disable_time", "disable_energy")
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")


def item(state):
    return f"{state.pin}->{state.output} three-state when {state.when or 'always'}"


def tristate_deck(cell, state, points, tag):
    """points: list of (slew s, load F, Schedule), each Schedule with its role."""
    vdd = cell.corner.vdd
    fields = bench(cell, state.pin, state.side)
    fields.update(point_lists(cell, points), output=state.output.lower(),
                  loads=run.spice_numbers(p[1] for p in points), open=f"{OPEN:g}", opened=f"{OPEN + 1e-12:g}")
    holdings, helds, pulls, pulleds = [], [], [], []
    driven = vdd if state.driven else 0.0
    for _, _, plan in points:
        if plan.role not in ROLES:
            raise MeasureError(f"{item(state)}: a point has no three-state role ({plan.role!r})")
        holdings.append(1.0 if plan.role == "enable" else 0.0)
        helds.append(vdd - driven if plan.role == "enable" else 0.0)
        pulls.append(PULL if plan.role == "disable_time" else OFF)
        pulleds.append(vdd - driven if plan.role in ("enable", "disable_time") else driven)
    fields.update(holdings=run.spice_numbers(holdings), helds=run.spice_numbers(helds),
                  pulls=run.spice_numbers(pulls), pulleds=run.spice_numbers(pulleds))
    name = f"{cell.corner.name}/{cell.name}/{tag}_{state.pin}_{fields['when']}"
    return run.Deck(name, run.render("tristate.sp", **fields), [p[2].stop for p in points],
                    f"{cell.name}/tristate")


# pilots

@dataclass
class Expected:
    """Output transition and delay of the enable edge, from the pilot's points over slew and load."""
    slews: list
    loads: list
    transitions: np.ndarray
    delays: np.ndarray

    def _at(self, table, load, slew):
        if len(self.slews) == 1 or slew is None:
            return interpolate(table[0], self.loads, load)
        return interpolate(table, self.slews, slew, self.loads, load)

    def __call__(self, load, slew=None):
        return self._at(self.transitions, load, slew)

    def delay(self, load, slew=None):
        return self._at(self.delays, load, slew)


def enable_timing(cell, state, plot, plan):
    """Delay and transition of an enable edge, the output starting at the other rail."""
    vdd = cell.corner.vdd
    th = thresholds(cell.corner)
    start, stop, _ = plan.window()
    check_start(cell, plot, {**dict(state.side), state.pin: not state.enable}, {state.output: not state.driven})
    t = plot["time"].real
    vin, vout = plot[f"v({state.pin.lower()})"].real, plot[f"v({state.output.lower()})"].real
    if not abs(float(np.interp(LEAD, t, vout)) - (0.0 if state.driven else vdd)) <= 0.1 * vdd:
        raise MeasureError(f"{state.output} has left the other rail before {state.pin} moves")
    in_pct = th["in_rise"] if state.enable else th["in_fall"]
    out_pct = th["out_rise"] if state.driven else th["out_fall"]
    delay = measure.delay(t, vin, vout, vdd, state.enable, state.driven, start, stop, in_pct, out_pct)
    lower, upper = (th["lower_rise"], th["upper_rise"]) if state.driven else (th["lower_fall"], th["upper_fall"])
    transition = measure.transition(t, vout, vdd, state.driven, start, stop, lower, upper, th["derate"])
    return delay, transition


def disable_timing(cell, state, plot, plan):
    """Input threshold to the output's move by a tenth of its swing towards the opposite rail, in
    the run that pulls it there."""
    vdd = cell.corner.vdd
    th = thresholds(cell.corner)
    start, stop, _ = plan.window()
    check_start(cell, plot, {**dict(state.side), state.pin: state.enable}, {})
    t = plot["time"].real
    vin, vout = plot[f"v({state.pin.lower()})"].real, plot[f"v({state.output.lower()})"].real
    level = float(vout[0])
    target = level - SWING * (level - (0.0 if state.driven else vdd))
    in_rising = not state.enable
    t_in = measure.crossing(t, vin, (th["in_rise"] if in_rising else th["in_fall"]) * vdd, in_rising, start, stop)
    t_out = measure.crossing(t, vout, target, not state.driven, start, stop)
    return t_out - t_in


def released_transition(cell, state, plot, plan):
    """The transition that a disable gives its output, in the run that leaves the output floating
    on its load: none, written as 0, where the output stays short of the first slew threshold of
    its way to the opposite rail until the window closes. An output that reaches it fails."""
    vdd = cell.corner.vdd
    th = thresholds(cell.corner)
    start, stop, _ = plan.window()
    t = plot["time"].real
    vout = plot[f"v({state.output.lower()})"].real
    inside = (t >= start) & (t <= stop)
    if not inside.any():
        raise MeasureError(f"the window {start:.4g} s to {stop:.4g} s holds no time point")
    if state.driven:
        threshold, reached = th["upper_fall"] * vdd, float(vout[inside].min())
        moved = reached <= threshold
    else:
        threshold, reached = th["lower_rise"] * vdd, float(vout[inside].max())
        moved = reached >= threshold
    if moved:
        raise MeasureError(f"{state.output} left floating reaches {reached:.3f} V, past the slew threshold of "
                           f"{threshold:.3f} V, so the disable makes an edge of its own")
    return 0.0


def pilots(session, cells, data):
    """Expected transition and delay of every enable edge, at the ends of both axes."""
    found = []
    for cell in cells:
        slews = sorted({cell.slews[0] * 1e-9, cell.slews[-1] * 1e-9})
        loads = [cell.loads[0] * 1e-12, cell.loads[-1] * 1e-12]
        for state in cell.three_state_states():
            points = [(slew, load, dataclasses.replace(pilot_schedule(slew, state.enable), role="enable"))
                      for slew in slews for load in loads]
            found.append((cell, state, points, slews, loads))
    if not found:
        return {}
    results = session.points([(renderer(tristate_deck, cell, state, "pilot3"), points)
                              for cell, state, points, _, _ in found], "three-state pilots")
    expected = {}
    for (cell, state, points, slews, loads), result in zip(found, results):
        shape = (len(slews), len(loads))
        transitions, delays = np.zeros(shape), np.zeros(shape)
        try:
            for position, (_, _, plan) in enumerate(points):
                delay, transition = enable_timing(cell, state, result.plot(position), plan)
                delays[divmod(position, len(loads))] = delay
                transitions[divmod(position, len(loads))] = transition
        except (MeasureError, run.RunError) as error:
            data[cell.name, cell.corner.name].misses.append({"item": item(state), "reason": f"pilot: {error}"})
            continue
        expected[cell.name, cell.corner.name, state] = Expected(slews, loads, transitions, delays)
    return expected


# the grid

def points(cell, state, expected, grid):
    """The enable edge, the disable's timing run and its energy run at each (slew ns, load pF)."""
    found = []
    for slew, load in grid:
        slew, load = slew * 1e-9, load * 1e-12
        here = expected(load, slew)
        enable = schedule(slew, state.enable, expected(load), expected.delay(load, slew), here)
        found.append((slew, load, dataclasses.replace(enable, role="enable")))

        # the pull's RC sets how long the timing run takes to move a tenth of the swing
        settle = max(expected(load), PULL * load / 4)
        timed = schedule(slew, not state.enable, settle, expected.delay(load, slew), max(here, PULL * load / 4))
        found.append((slew, load, dataclasses.replace(timed, role="disable_time")))
        energy = schedule(slew, not state.enable, expected(load), 0.0, here)
        found.append((slew, load, dataclasses.replace(energy, role="disable_energy")))
    return found


def jobs(cells, expected):
    found = []
    for (name, corner, state), function in expected.items():
        cell = next(c for c in cells if (c.name, c.corner.name) == (name, corner))
        grid = [(slew, load) for slew in cell.slews for load in cell.loads]
        found.append(("tristate", cell, state, renderer(tristate_deck, cell, state, "tristate"),
                      points(cell, state, function, grid)))
    return found


# measurement

def measure_point(cell, state, result, points, index, ops, own):
    """The enable and disable table values of one grid point, in SI units; own is the output's
    own rise capacitance, which the rise energy's load takes in."""
    vdd = cell.corner.vdd
    position = 3 * index
    roles = [points[position + k][2].role for k in range(3)]
    if roles != list(ROLES):
        raise MeasureError(f"{result.deck.name}: points {position} to {position + 2} are {roles}, not {list(ROLES)}")
    slew, load, plan = points[position]
    plot = result.plot(position)
    delay, transition = enable_timing(cell, state, plot, plan)
    held, left = three_state_levels(state, "enable")
    edge = measure_edge(cell, plot, state.pin, None, state.side, state.enable, plan.window(), ops, held, left)
    edge_name = "rise" if state.driven else "fall"
    enable = {f"cell_{edge_name}": delay, f"{edge_name}_transition": transition,
              f"{edge_name}_power": (measure.rise_power(edge.window, load + own, vdd) if state.driven
                                     else measure.fall_power(edge.window))}

    _, _, plan = points[position + 1]
    disable_name = "fall" if state.driven else "rise"
    disable = {f"cell_{disable_name}": disable_timing(cell, state, result.plot(position + 1), plan)}
    _, _, plan = points[position + 2]
    held, left = three_state_levels(state, "disable_energy")
    plot = result.plot(position + 2)
    edge = measure_edge(cell, plot, state.pin, None, state.side, not state.enable, plan.window(), ops, held, left)
    disable[f"{disable_name}_power"] = measure.fall_power(edge.window)
    disable[f"{disable_name}_transition"] = released_transition(cell, state, plot, plan)
    return enable, disable


def measure_state(cell, state, result, points, ops, data):
    """One state's enable and disable tables, or None with a miss."""
    shape = (len(data.slews), len(data.loads))
    enable = {name: np.full(shape, np.nan) for name in TABLES}
    disable = {name: np.full(shape, np.nan) for name in TABLES}
    own = data.outputs.get(state.output, {}).get("rise_capacitance")
    failures = []
    if own is None:
        failures.append(f"{state.output} has no capacitance")
    for index in range(len(points) // 3 if own is not None else 0):
        i, j = divmod(index, len(data.loads))
        slew, load, _ = points[3 * index]
        try:
            found_enable, found_disable = measure_point(cell, state, result, points, index, ops, own)
        except (MeasureError, run.RunError) as error:
            failures.append(f"slew {slew * 1e9:g} ns load {load * 1e12:g} pF: {error}")
            continue
        for name, value in found_enable.items():
            enable[name][i, j] = value
        for name, value in found_disable.items():
            disable[name][i, j] = value
    if failures:
        data.misses.append({"item": item(state), "reason": f"{len(failures)} of {len(points) // 3} points failed; "
                            + failures[0]})
        return None
    return {"pin": state.pin, "output": state.output, "side": [list(s) for s in state.side], "when": state.when,
            "enable": state.enable, "driven": state.driven,
            "enable_tables": {name: table.tolist() for name, table in enable.items() if not np.isnan(table).all()},
            "disable_tables": {name: table.tolist() for name, table in disable.items()
                               if not np.isnan(table).all()}}


# report

def held_report(data, run_line):
    """Leakage of each disabled state with the output floating, as written, and held at either rail."""
    written = {state["when"]: state["value"] for state in data.leakage}
    lines = [
        f"# Leakage of {data.cell} with its output disabled, at {data.corner}",
        "",
        f"Run: {run_line}. The figures are the characterisation's own .op runs, read from its cell record.",
        "",
        "The written leakage_power of a state that disables an output is the cell alone, with the",
        "output floating at its .op level. Beside it stand the same state with the output held at",
        "either rail by another driver of its net: the power the cell's supply and its high inputs",
        "deliver, and the current the holding source delivers into the output.",
        "",
        "| state | output | floating, written (pW) | held low (pW) | current into the output, low (pA) | held high (pW) | current into the output, high (pA) |",
        "|---|---|---|---|---|---|---|",
    ]
    rows = {}
    for held in data.held:
        rows.setdefault((held["when"], held["output"]), {})[held["level"]] = held
    if not rows:
        raise MeasureError(f"{data.cell} at {data.corner}: no state with an output held")
    for (when, output), levels in sorted(rows.items()):
        if set(levels) != {False, True} or when not in written:
            raise MeasureError(f"{data.cell} at {data.corner} when {when}: held or written leakage is missing")
        low, high = levels[False], levels[True]
        lines.append(f"| {when} | {output} | {written[when] * 1e12:.2f} | {low['value'] * 1e12:.2f} | "
                     f"{low['current'] * 1e12:.2f} | {high['value'] * 1e12:.2f} | {high['current'] * 1e12:.2f} |")
    return "\n".join(lines) + "\n"

import json
from dataclasses import dataclass, field
from pathlib import Path

from ..spice import run
from ..spice.measure import MeasureError
from . import arcs, capacitance, clocked, constraints, hidden, states, timing, tristate
from .session import Session, renderer, run_edges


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
    three_states: dict = field(default_factory=dict)    # output -> Liberty text of its three_state
    outputs: dict = field(default_factory=dict)         # three-state output -> its capacitances
    three_state_arcs: list = field(default_factory=list)
    held: list = field(default_factory=list)            # leakage with a disabled output held at a rail
    ff: dict = None                                     # a flop's ff group, as Liberty writes it
    constraints: list = field(default_factory=list)     # a flop's constraint groups, values in s
    searches: dict = field(default_factory=dict)        # its searches, their probes and CPU s

    def save(self, path):
        path.write_text(json.dumps(self.__dict__, indent=1))

    @classmethod
    def load(cls, path):
        return cls(**json.loads(Path(path).read_text()))


def new_data(cell):
    return CellData(cell.name, cell.corner.name, cell.corner.vdd, cell.area, cell.slews, cell.loads,
                    cell.function_text, list(cell.inputs), three_states=dict(cell.three_state_text),
                    ff=ff_group(cell.storage))


def ff_group(storage):
    """The ff group's state variables and attributes, or None for a cell without state."""
    if storage is None:
        return None
    group = {"state": [storage.state, storage.state_bar], "next_state": storage.next_state.text,
             "clocked_on": storage.clock}
    for name in ("clear", "preset"):
        if getattr(storage, name) is not None:
            group[name] = getattr(storage, name).text
    return group


def characterise(cells, jobs, build, label=""):
    """Characterise (cell, corner) pairs; returns a CellData each and the run tallies."""
    session = Session(jobs, build, label)
    data = {(cell.name, cell.corner.name): new_data(cell) for cell in cells}
    ops_by_cell = states.leakage(session, cells, data)
    live = [cell for cell in cells if (cell.name, cell.corner.name) in ops_by_cell]

    # a three-state output's own capacitance, which its tables' load axis and rise energy take in
    output_jobs = [job for cell in live for job in capacitance.output_jobs(cell)]
    if output_jobs:
        measure_jobs(output_jobs, run_edges(session, output_jobs, ops_by_cell, "output capacitance"),
                     ops_by_cell, data)

    expected = timing.pilots(session, live, data)
    enables = tristate.pilots(session, live, data)
    events = clocked.pilots(session, live, data)

    # arcs, a flop's arcs, three-state arcs, hidden power and pin capacitance
    edge_jobs = timing.jobs(live, expected) + clocked.jobs(live, events) + tristate.jobs(live, enables)
    for cell in live:
        edge_jobs += hidden.jobs(cell) + capacitance.jobs(cell)
    measure_jobs(edge_jobs, run_edges(session, edge_jobs, ops_by_cell, "arcs"), ops_by_cell, data)

    # a flop's setup, hold, recovery, removal and pulse widths, timed by its pilots
    constraints.characterise(session, live, events, data)
    return [data[cell.name, cell.corner.name] for cell in cells], session.tallies


def measure_jobs(jobs, results, ops_by_cell, data):
    charges = {}
    for (kind, cell, what, _, points), result in zip(jobs, results):
        key = (cell.name, cell.corner.name)
        ops = ops_by_cell[key]
        if kind == "arc":
            entry = timing.measure_arc(cell, what, result, points, ops, data[key])
            if entry:
                data[key].arcs.append(entry)
        elif kind == "event":
            entry = clocked.measure_state(cell, what, result, points, ops, data[key])
            if entry:
                data[key].arcs.append(entry)
        elif kind == "tristate":
            entry = tristate.measure_state(cell, what, result, points, ops, data[key])
            if entry:
                data[key].three_state_arcs.append(entry)
        elif kind == "hidden":
            entry = hidden.measure_hidden(cell, what, result, points, ops, data[key])
            if entry:
                data[key].hidden.append(entry)
        else:
            capacitance.gather(charges.setdefault(key, {}), cell, what, result, points, ops, data[key])
    for key, pins in charges.items():
        capacitance.average(pins, data[key])


def left_out(data):
    """Why a cell cannot be written, with the misses behind it; empty for a cell that can."""
    reasons = []
    for pin in data.pins + list(data.three_states):
        if pin not in data.inputs and pin not in data.outputs:
            why = [m["reason"] for m in data.misses if m["item"] == f"{pin} capacitance"]
            reasons.append(f"pin {pin} has no capacitance ({'; '.join(why) or 'not measured'})")
    if not data.leakage:
        why = [m["reason"] for m in data.misses if m["item"] == "leakage"]
        reasons.append(f"no leakage state was measured ({'; '.join(why) or 'not measured'})")
    return reasons


def direct_values(session, requests, ops_by_cell, stage, tag):
    """Table values of arc and three-state states at points of the caller's choosing, for checks
    that run the characterisation's own edges again off its grid.

    requests are (cell, state, pilot, grid, own): pilot is the state's Expected, grid its
    (slew ns, load pF) points and own the output's rise capacitance (F) that a rising edge's energy
    takes off. Returns {(cell name, state, point): values}, and names the cell, state and point of a
    run that fails.
    """
    jobs = []
    grids = []
    for cell, state, pilot, grid, _ in requests:
        if isinstance(state, clocked.flops.EventState):
            grid = clocked.with_first_loads(cell, grid)
            jobs.append(("event", cell, state, renderer(clocked.event_deck, cell, state, tag),
                         clocked.arc_points(cell, state, pilot, grid)))
        elif isinstance(state, arcs.ThreeStateState):
            jobs.append(("tristate", cell, state, renderer(tristate.tristate_deck, cell, state, tag),
                         tristate.points(cell, state, pilot, grid)))
        else:
            jobs.append(("arc", cell, state, renderer(timing.arc_deck, cell, state, tag),
                         timing.arc_points(cell, state, pilot, grid)))
        grids.append(grid)
    results = run_edges(session, jobs, ops_by_cell, stage)
    found = {}
    for (kind, cell, state, _, points), (_, _, _, asked, own), grid, result in zip(jobs, requests, grids, results):
        ops = ops_by_cell[cell.name, cell.corner.name]
        if kind == "event":
            try:
                values = clocked.values_at(cell, state, result, points, grid, ops)
            except (MeasureError, run.RunError) as error:
                raise MeasureError(f"{cell.name} {clocked.item(state)}: {error}") from None
            for point in asked:
                found[cell.name, state, point] = values[point]
            continue
        for index, point in enumerate(grid):
            try:
                if kind == "arc":
                    values = timing.measure_arc_point(cell, state, result, points, index, ops, own)
                else:
                    enable, disable = tristate.measure_point(cell, state, result, points, index, ops, own)
                    values = {**enable, **disable}
            except (MeasureError, run.RunError) as error:
                raise MeasureError(f"{cell.name} {state.pin}->{state.output} when {state.when or 'always'} at "
                                   f"{point[0]:g} ns and {point[1]:g} pF: {error}") from None
            found[cell.name, state, point] = values
    return found

import tomllib

from ..spice import measure, run
from ..spice.measure import MeasureError
from . import arcs, clocked, hidden, logic
from .cell import GRID, CharacteriseError, bench, quiet_loads
from .edges import edge_pair, measure_edge
from .schedule import point_lists, quiet_points
from .session import renderer


def pincap_slew():
    return tomllib.loads(GRID.read_text())["pincap_slew_ns"]


def pincap_deck(cell, what, points, tag="pincap"):
    """what: (pin, side); points: (slew s, load F, Schedule) of each edge. The pin may be a
    disabled three-state output, which the deck then drives and does not load."""
    pin, side = what
    fields = bench(cell, pin, side)
    loads = [line for line in quiet_loads(cell, points[0][1]).splitlines() if not line.startswith(f"cload_{pin.lower()} ")]
    fields.update(point_lists(cell, points), loads="\n".join(loads))
    name = f"{cell.corner.name}/{cell.name}/{tag}_{pin}_{fields['when']}"
    return run.Deck(name, run.render("pincap.sp", **fields), [p[2].stop for p in points],
                    f"{cell.name}/pincap")


def sides(cell, pin):
    """Every side state that sensitises the pin, averaged, for a combinational cell; a flop's and a
    three-state cell's pin take a side state that sensitises nothing where one exists.

    A driver in a chain charges its receiver's input with the receiver's output switching, so the
    charge holds the Miller share of the gate-drain capacitance; written from a state that
    sensitises nothing, that share is in no table and a mapped chain draws 20% more internal
    energy than OpenSTA reports (design review D3)."""
    quiet = []
    if cell.storage or cell.three_states:
        quiet = [s.side for s in hidden.states(cell) if s.pin == pin and s.edges == (True, False)]
    if cell.storage:
        # a state in which no clear or preset acts at either level of the pin comes first
        quiet.sort(key=lambda side: not cell.storage.free(side, pin))
    if quiet:
        return [quiet[0]]
    sensitising = [s.side for s in cell.arc_states() + cell.three_state_states() if s.pin == pin]
    return list(dict.fromkeys(sensitising))


def jobs(cell):
    """One job of (kind, cell, what, render, points) for each pin and side state, what being (pin, side)."""
    found = []
    for pin in cell.inputs:
        for side in sides(cell, pin):
            points = quiet_points([pincap_slew() * 1e-9], cell.loads[0] * 1e-12)
            if cell.storage:
                points = [clocked.started([point], {**dict(side), pin: not point[2].rising}.items())[0]
                          for point in points]
                render = renderer(clocked.event_deck, cell, (pin, side), "pincap")
            else:
                render = renderer(pincap_deck, cell, (pin, side), "pincap")
            found.append(("pincap", cell, (pin, side), render, points))
    return found


def output_jobs(cell):
    """The same for every three-state output, driven by the deck with the cell's driver off, in
    each input state that disables it."""
    found = []
    for output in cell.three_states:
        for side in arcs.input_states(cell.inputs):
            if cell.enabled(output, dict(side)):
                continue
            points = quiet_points([pincap_slew() * 1e-9], cell.loads[0] * 1e-12)
            render = renderer(pincap_deck, cell, (output, side), "pincap")
            found.append(("pincap", cell, (output, side), render, points))
    return found


# measurement

def measure_pincap(cell, result, points, pin, side, ops):
    """Charge the input source delivers on its rising edge and takes back on its falling edge."""
    charges = []
    for plot, plan in edge_pair(result, points, 0):
        edge = measure_edge(cell, plot, pin, None, side, plan.rising, plan.window(), ops)
        charge = measure.charge(plot["time"].real, plot[f"i(v{pin.lower()})"].real, edge.window.open,
                                edge.window.close)
        charges.append(charge if plan.rising else -charge)
    return tuple(charges)


def gather(pins, cell, what, result, points, ops, data):
    """Add the charges of one side state to its pin in pins."""
    # a pin averaged over several side states has no value once one of them fails
    pin, side = what
    try:
        measured = measure_pincap(cell, result, points, pin, side, ops)
    except (MeasureError, run.RunError, CharacteriseError) as error:
        data.misses.append({"item": f"{pin} capacitance",
                            "reason": f"when {logic.when(side) or 'always'}: {error}"})
        pins[pin] = None
        return
    if pins.get(pin, []) is not None:
        pins.setdefault(pin, []).append(measured)


def average(pins, data):
    """Rise and fall capacitance of every pin whose side states were all measured."""
    for pin, measured in pins.items():
        if measured is None:
            continue
        rise = sum(q[0] for q in measured) / len(measured) / data.vdd
        fall = sum(q[1] for q in measured) / len(measured) / data.vdd
        found = {"rise_capacitance": rise, "fall_capacitance": fall}
        if pin in data.three_states:
            data.outputs[pin] = found
        else:
            data.inputs[pin] = found

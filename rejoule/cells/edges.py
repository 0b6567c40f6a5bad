import math
from dataclasses import dataclass

from ..spice import measure
from ..spice.measure import MeasureError
from .cell import CharacteriseError, driven_nodes, node_vector
from .states import op_key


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


START_BAND = 0.1        # share of VDD within which an output must start at its level


def check_start(cell, plot, before, held):
    """Every output at its starting level at the start of the run: a held output at the level
    that holds it, an enabled one at its function's rail; a disabled one floats and is not read."""
    vdd = cell.corner.vdd
    for output, function in cell.functions.items():
        if output in held:
            level = held[output]
        elif cell.enabled(output, before):
            level = function.evaluate(before)
        else:
            continue
        start = float(plot[f"v({output.lower()})"].real[0])
        if not abs(start - (vdd if level else 0.0)) <= START_BAND * vdd:
            raise MeasureError(f"{output} starts at {start:.3f} V, not within {START_BAND:.0%} of "
                               f"{'VDD' if level else 'VSS'}")


def three_state_levels(state, role):
    """(held, left) of a three-state point: the output held at the other rail before an enable,
    and the level that a disable leaves it floating at."""
    if role == "enable":
        return {state.output: not state.driven}, {}
    return {}, {state.output: state.driven}


def measure_edge(cell, plot, pin, output, side, rising, bounds, ops, held=None, left=None):
    """Delay, transition and energy window of one input edge of one point.

    held gives the outputs that a source holds at the start, and left those that the edge leaves
    floating at a level; both key the .op whose leakage the window takes off.
    """
    vdd = cell.corner.vdd
    th = thresholds(cell.corner)
    ports = {p.lower() for p in cell.cdl.ports}
    t = plot["time"].real
    vin = plot[f"v({pin.lower()})"].real
    start, stop, hold = bounds
    held, left = held or {}, left or {}
    before = dict(side)
    before[pin] = not rising
    after = dict(side)
    after[pin] = rising
    check_start(cell, plot, before, held)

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
                                 ops[op_key({**before, **held})].current, ops[op_key({**after, **left})].current)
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


def edge_pair(result, points, index):
    """(plot, Schedule) of the rising and of the falling input edge of grid point index."""
    pair = []
    for position, rising in ((2 * index, True), (2 * index + 1, False)):
        plan = points[position][2]
        if plan.rising != rising:
            raise CharacteriseError(f"{result.deck.name}: point {position} is not the "
                                    f"{'rising' if rising else 'falling'} edge of grid point {index}")
        pair.append((result.plot(position), plan))
    return pair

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
    charged: float = 0.0     # J that the loads of the outputs that rose took, where loads were given


START_BAND = 0.1        # share of VDD within which an output must start at its level


def check_start(cell, plot, before, held):
    """Every output at its starting level at the start of the run: a held output at the level
    that holds it, an enabled one at its function's rail; a disabled one floats and is not read.
    A flop's master node must hold the level of its state too, since a .nodeset only proposes it."""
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
                               f"{'VDD' if level else 'VSS'}{state_named(cell, before)}")
    if cell.storage:
        node = cell.storage.nodes["master"]
        level = cell.storage.master(before)
        vector = f"v(xdut.{node})"
        if vector not in plot.names:
            raise MeasureError(f"the run saved no {vector}, the master node")
        start = float(plot[vector].real[0])
        if not abs(start - (vdd if level else 0.0)) <= START_BAND * vdd:
            raise MeasureError(f"master node {node} starts at {start:.3f} V, not within {START_BAND:.0%} of "
                               f"{'VDD' if level else 'VSS'}{state_named(cell, before)}")


def state_named(cell, levels):
    """' in state ...' for a flop, whose stored bit a wrong .op can lose; empty otherwise."""
    return f" in state {cell.when_state(levels)}" if cell.storage else ""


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
    before = dict(side)
    before[pin] = not rising
    if cell.storage:
        after = cell.storage.after(before, pin, rising)
    else:
        after = dict(side)
        after[pin] = rising
    return measure_event(cell, plot, pin, output, before, after, bounds, ops, held, left)


def measure_event(cell, plot, pin, output, before, after, bounds, ops, held=None, left=None, loads=None):
    """measure_edge from the levels before and after the edge, which for a flop hold the stored
    bit too. loads ({output: F}), where given, are the loads whose C VDD^2 the window's net
    energy gives up where their output rises, for an edge that moves more than one output."""
    vdd = cell.corner.vdd
    th = thresholds(cell.corner)
    ports = {p.lower() for p in cell.cdl.ports}
    t = plot["time"].real
    vin = plot[f"v({pin.lower()})"].real
    start, stop, hold = bounds
    held, left = held or {}, left or {}
    rising = after[pin]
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
    if loads:
        edge.charged = sum(load * vdd * vdd for name, load in loads.items()
                           if cell.functions[name].evaluate(after) and not cell.functions[name].evaluate(before))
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

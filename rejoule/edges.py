import math
from dataclasses import dataclass

from . import measure
from .cell import CharacteriseError, driven_nodes, node_vector
from .measure import MeasureError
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

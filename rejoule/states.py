from dataclasses import dataclass

from . import arcs, measure, run
from .cell import CharacteriseError, bench


def leak_deck(cell):
    states = arcs.input_states(cell.inputs)
    vdd = cell.corner.vdd
    fields = bench(cell, cell.inputs[0], ())
    params = " ".join(f"lvl_{p.lower()}=0" for p in cell.inputs)
    sources = "\n".join(f"v{p.lower()} {p.lower()} 0 {{lvl_{p.lower()}}}" for p in cell.inputs)
    vectors = "\n".join(
        f"compose levels_{p.lower()} values "
        + run.spice_numbers(vdd if dict(s)[p] else 0.0 for s in states) for p in cell.inputs)
    alters = "\n".join(f"  let level = levels_{p.lower()}[k]\n  alterparam lvl_{p.lower()} = $&level"
                       for p in cell.inputs)
    fields.update(level_params=params, input_sources=sources, level_vectors=vectors,
                  level_alters=alters, states=len(states))
    name = f"{cell.corner.name}/{cell.name}/leak"
    return run.Deck(name, run.render("leak.sp", **fields), [None] * len(states)), states


# measurement

@dataclass
class OpState:
    levels: dict
    current: float          # A delivered by VDD
    power: float            # W delivered by VDD and by the inputs held high
    voltages: dict


def read_leakage(cell, result, states):
    """The .op of every input state.

    Leakage power counts the inputs' sources too, because gate tunnelling current drawn from a high
    input is dissipated in this cell (most of a21oi_1's leakage with every input high).
    """
    ops = {}
    for point, side in enumerate(states):
        levels = dict(side)
        plot = result.plot(point)
        voltages = {name[2:-1]: float(plot[name].real[0]) for name in plot.names if name.startswith("v(")}
        current = float(measure.delivered(plot["i(vdd)"].real)[0])
        power = voltages["vdd"] * current
        for pin in cell.inputs:
            power += voltages[pin.lower()] * float(measure.delivered(plot[f"i(v{pin.lower()})"].real)[0])
        ops[op_key(levels)] = OpState(levels, current, power, voltages)
    return ops


def check_truth(cell, ops):
    """Each output of the DC run within 10% of the rail that the Liberty function gives."""
    vdd = cell.corner.vdd
    wrong = []
    for op in ops.values():
        for output, function in cell.functions.items():
            expected = vdd if function.evaluate(op.levels) else 0.0
            got = op.voltages.get(output.lower())
            if got is None:
                raise CharacteriseError(f"{cell.name}: the DC run saved no voltage for {output}")
            if abs(got - expected) > 0.1 * vdd:
                wrong.append(f"{cell.when_state(op.levels)}: {output} = {got:.3f} V, function gives {expected:g} V")
    if wrong:
        raise CharacteriseError(f"{cell.name} at {cell.corner.name}: the CDL netlist disagrees with "
                                f"the Liberty function in the DC truth table: " + "; ".join(wrong))


def op_key(levels):
    return tuple(sorted(levels.items()))


# the run

def leakage(session, cells, data):
    """DC runs of every input state: leakage, truth table and the states' supply currents."""
    leak = [leak_deck(cell) for cell in cells]
    results = session.batch([deck for deck, _ in leak], "leakage")
    ops_by_cell = {}
    for cell, (_, states), result in zip(cells, leak, results):
        entry = data[cell.name, cell.corner.name]
        if result.failures:
            entry.misses.append({"item": "leakage", "reason": "; ".join(
                f"state {p}: {r}" for p, r in result.failures.items())})
            continue
        ops = read_leakage(cell, result, states)
        check_truth(cell, ops)
        ops_by_cell[cell.name, cell.corner.name] = ops
        for op in ops.values():
            entry.leakage.append({"when": cell.when_state(op.levels), "value": op.power})
    return ops_by_cell

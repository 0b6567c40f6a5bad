from dataclasses import dataclass

from ..spice import measure, run
from .cell import CharacteriseError, bench


def leak_deck(cell, states=None, tag="leak"):
    """The .op of every state, a state giving a level to each input and to any output it holds,
    and a flop's stored bit, which a .nodeset on its master and slave nodes proposes."""
    states = states or cell.static_states()
    stored = cell.storage.state if cell.storage else None
    pins = [pin for pin, _ in states[0] if pin != stored]
    vdd = cell.corner.vdd
    fields = bench(cell, cell.inputs[0], ())
    levels = {f"lvl_{p.lower()}": [vdd if dict(s)[p] else 0.0 for s in states] for p in pins}
    nodeset = ""
    if stored:
        nodes = [cell.storage.node_levels(dict(s)) for s in states]
        levels.update({f"ns_{node}": [vdd if n[node] else 0.0 for n in nodes] for node in nodes[0]})
        nodeset = "\n.nodeset " + " ".join(f"v(xdut.{node})={{ns_{node}}}" for node in nodes[0])
    params = " ".join(f"{name}=0" for name in levels)
    sources = "\n".join(f"v{p.lower()} {p.lower()} 0 {{lvl_{p.lower()}}}" for p in pins)
    vectors = "\n".join(f"compose levels_{name} values " + run.spice_numbers(values)
                         for name, values in levels.items())
    alters = "\n".join(f"  let level = levels_{name}[k]\n  alterparam {name} = $&level" for name in levels)
    fields.update(level_params=params, input_sources=sources, level_vectors=vectors,
                  level_alters=alters, states=len(states), nodeset=nodeset)
    name = f"{cell.corner.name}/{cell.name}/{tag}"
    return run.Deck(name, run.render("leak.sp", **fields), [None] * len(states), f"{cell.name}/leak"), states


def held_states(cell):
    """Every input state that disables an output, with that output held at either rail."""
    found = []
    for side in cell.static_states():
        levels = dict(side)
        disabled = [output for output in cell.three_states if not cell.enabled(output, levels)]
        for output in disabled:
            found += [side + ((output, level),) for level in (False, True)]
    return found


# measurement

@dataclass
class OpState:
    levels: dict            # every input, and any output that a source holds
    current: float          # A delivered by VDD
    power: float            # W delivered by VDD and by the inputs held high
    voltages: dict
    held: float = 0.0       # A delivered by the source that holds an output, if any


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
        held = sum(float(measure.delivered(plot[f"i(v{pin.lower()})"].real)[0]) for pin in levels
                   if pin in cell.outputs)
        ops[op_key(levels)] = OpState(levels, current, power, voltages, held)
    return ops


def wrong_state(cell, op):
    """Why a flop's .op does not hold the state it was set to, or an empty string: each output and
    the master node within 10% of the rail that the state gives."""
    vdd = cell.corner.vdd
    expected = {output.lower(): function.evaluate(op.levels) for output, function in cell.functions.items()}
    node = cell.storage.nodes["master"]
    expected[f"xdut.{node}"] = cell.storage.master(op.levels)
    wrong = []
    for name, level in expected.items():
        got = op.voltages.get(name)
        if got is None:
            return f"the DC run saved no voltage for {name}"
        if abs(got - (vdd if level else 0.0)) > 0.1 * vdd:
            wrong.append(f"{name} = {got:.3f} V, the state gives {vdd if level else 0.0:g} V")
    return "; ".join(wrong)


def check_truth(cell, ops):
    """Each output of the DC run within 10% of the rail that the Liberty function gives."""
    vdd = cell.corner.vdd
    wrong = []
    for op in ops.values():
        for output, function in cell.functions.items():
            # a disabled output floats, and a held one is the source's
            if output in op.levels or not cell.enabled(output, op.levels):
                continue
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
    """DC runs of every input state: leakage, truth table and the states' supply currents.

    A disabled three-state output floats at its .op level in the written leakage, and further
    runs hold it at either rail, as another driver of its net would, for the window leakage of the
    edges that start or end there and for the report.
    """
    decks, owners = [], []
    for cell in cells:
        deck, states = leak_deck(cell)
        decks.append(deck)
        owners.append((cell, states, False))
        held = held_states(cell)
        if held:
            deck, states = leak_deck(cell, held, "leak_held")
            decks.append(deck)
            owners.append((cell, states, True))
    results = session.batch(decks, "leakage")
    ops_by_cell = {}
    failed = set()
    for (cell, states, held), result in zip(owners, results):
        key = (cell.name, cell.corner.name)
        entry = data[key]
        if result.failures:
            entry.misses.append({"item": "leakage", "reason": "; ".join(
                f"{'held ' if held else ''}state {p}: {r}" for p, r in result.failures.items())})
            failed.add(key)
            continue
        ops = read_leakage(cell, result, states)
        if cell.storage:
            lost = {cell.when_state(op.levels): wrong_state(cell, op) for op in ops.values()}
            lost = {when: why for when, why in lost.items() if why}
            if lost:
                entry.misses.append({"item": "leakage", "reason": "; ".join(
                    f"state {when} does not hold after its .op: {why}" for when, why in lost.items())})
                failed.add(key)
                continue
        if not held:
            check_truth(cell, ops)
            for op in ops.values():
                entry.leakage.append({"when": cell.when_state(op.levels), "value": op.power})
        else:
            for op in ops.values():
                output = next(pin for pin in op.levels if pin not in cell.inputs)
                entry.held.append({"when": cell.when_state(op.levels), "output": output,
                                   "level": op.levels[output], "value": op.power, "current": op.held})
        ops_by_cell.setdefault(key, {}).update(ops)
    for key in failed:
        ops_by_cell.pop(key, None)
        data[key].leakage.clear()
    return ops_by_cell

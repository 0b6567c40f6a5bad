from dataclasses import dataclass

from ..liberty import kit
from ..spice import run
from .records import Leakage
from .sweeps import Device, DeviceError

BISECTIONS = 100
ROUNDS = 50
SETTLED = 1e-6      # V, the largest move of a floating node in the last round


def stack_deck(device: Device, corner_name, models, vdd):
    text = run.render("stack.sp", device=device.name, corner=corner_name, models=models.rstrip("\n"),
                      vdd=f"{vdd:g}", model=device.model, w=f"{device.w:.6g}", l=f"{device.l:.6g}",
                      ng=device.ng)
    return run.Deck(f"stack/{corner_name}/{device.name}", text, [None])


@dataclass
class Stack:
    """One off device against two in series, from the supply and from the channel alone."""
    single: float       # A from the supply
    stacked: float
    single_gate: float  # A from drain to gate, which the stack does not change
    stacked_gate: float
    middle: float       # V

    @property
    def factor(self):
        return self.single / self.stacked

    @property
    def channel_factor(self):
        return (self.single - self.single_gate) / (self.stacked - self.stacked_gate)


def stack_measured(result):
    plot = result.plot(0)
    found = Stack(*(-float(plot[name].real[0]) for name in ("i(v_single)", "i(v_stack)")),
                  *(float(plot[name].real[0]) for name in ("i(v_gate_single)", "i(v_gate_upper)")),
                  float(plot["v(middle)"].real[0]))
    if not (found.single > 0 and found.stacked > 0):
        raise DeviceError(f"{result.deck.name}: off currents {found.single:.3g} and {found.stacked:.3g} A are not both positive")
    if not found.stacked - found.stacked_gate > 0:
        raise DeviceError(f"{result.deck.name}: the stack's channel carries no current once its gate leakage is taken out")
    return found


# cell leakage from the records

def _conducts(device, levels, vdd):
    on = levels[device.gate] > vdd / 2
    return on if device.model == "sg13_lv_nmos" else not on


def node_levels(cell, inputs, vdd):
    """Rail of every node that conducting devices tie to a rail; floating nodes are left out."""
    levels = {"VDD": vdd, "VSS": 0.0}
    levels.update({pin: (vdd if high else 0.0) for pin, high in inputs.items()})
    while True:
        groups = {node: {node} for device in cell.devices for node in (device.drain, device.source)}
        for device in cell.devices:
            if device.gate in levels and _conducts(device, levels, vdd):
                joined = groups[device.drain] | groups[device.source]
                for node in joined:
                    groups[node] = joined
        changed = False
        for node, group in groups.items():
            rails = {levels[member] for member in group if member in ("VDD", "VSS")}
            if len(rails) > 1:
                raise DeviceError(f"{cell.name} {inputs}: a conducting path joins VDD and VSS")
            if rails and node not in levels:
                levels[node] = rails.pop()
                changed = True
        if not changed:
            return levels


@dataclass
class Part:
    """One device of a cell with the record that stands for it."""
    device: object      # kit.Device
    model: Leakage
    width: float        # m, all fingers
    length: float       # m

    @property
    def scale(self):
        return (self.width / self.length) / self.model.device.squares


def cell_parts(cell, models):
    """Every device of a cell with the record of its model whose finger width is nearest, scaled
    to the device's own width."""
    parts = []
    for device in cell.devices:
        sized = Device.from_cdl(device, cell.name)
        candidates = [model for model in models if model.device.model == sized.model]
        if not candidates:
            raise DeviceError(f"{cell.name} {device.name}: no record of {sized.model}")
        finger = sized.w / sized.ng
        chosen = min(candidates, key=lambda model: (abs(model.device.w / model.device.ng - finger), model.device.w))
        rail = "VSS" if sized.polarity == "n" else "VDD"
        if device.bulk != rail:
            raise DeviceError(f"{cell.name} {device.name}: bulk on {device.bulk}, not {rail}")
        parts.append(Part(device, chosen, sized.w, sized.l))
    return parts


def elements(part, voltages, vdd):
    """(from node, to node, current) of every leakage path of one device at the given voltages.

    A pmos is taken in the nmos frame, every voltage mirrored about VDD, and its paths turned back.
    """
    device, model = part.device, part.model
    pmos = device.model == "sg13_lv_pmos"

    def frame(node):
        return vdd - voltages[node] if pmos else voltages[node]

    gate = frame(device.gate)
    found = []
    terminals = [device.drain, device.source]
    if _conducts(device, voltages, vdd):
        across = gate - frame(device.drain)
        found.append((device.gate, device.drain, model.floor.gate_channel_current(across, part.width * part.length)))
    else:
        high, low = sorted(terminals, key=frame, reverse=True)
        if frame(high) - frame(low) > 0:
            current = float(model.channel.current(gate - frame(low), frame(high) - frame(low), part.scale))
            found.append((high, low, current))
        for terminal in terminals:
            if frame(terminal) > gate:
                found.append((terminal, device.gate, model.floor.gate_current(frame(terminal) - gate, part.width)))
    for terminal in terminals:
        if frame(terminal) > 0:
            found.append((terminal, device.bulk, model.floor.junction_current(frame(terminal), part.width)))
    return [(to, start, current) if pmos else (start, to, current) for start, to, current in found]


def floating_groups(parts, floating, levels, vdd):
    """Floating nodes joined by conducting devices, which share one voltage."""
    groups = {node: {node} for node in floating}
    for part in parts:
        device = part.device
        if device.drain in groups and device.source in groups and _conducts(device, levels, vdd):
            joined = groups[device.drain] | groups[device.source]
            for node in joined:
                groups[node] = joined
    return sorted({tuple(sorted(group)) for group in groups.values()})


def predict_cell(cell, inputs, models, vdd):
    """Power that every source delivers in one input state, from the records.

    Every conducting device is a short; each floating node, with the nodes that conducting devices
    join to it, settles where the paths into it balance, found by bisection, in turn until none
    moves by more than SETTLED. The power is the
    sum over every path of its current times the voltage across it, which equals what the supply
    and the high inputs deliver.
    """
    parts = cell_parts(cell, models)
    levels = node_levels(cell, inputs, vdd)
    for part in parts:
        if part.device.gate not in levels:
            raise DeviceError(f"{cell.name} {part.device.name}: its gate {part.device.gate} floats")
    nodes = {node for part in parts for node in (part.device.drain, part.device.source)}
    groups = floating_groups(parts, nodes - set(levels), levels, vdd)
    voltages = dict(levels)
    voltages.update({node: vdd / 2 for group in groups for node in group})

    def into(group):
        total = 0.0
        for part in parts:
            for start, to, current in elements(part, voltages, vdd):
                total += current * ((to in group) - (start in group))
        return total

    for _ in range(ROUNDS):
        moved = 0.0
        for group in groups:
            before = voltages[group[0]]
            low, high = 0.0, vdd
            for _ in range(BISECTIONS):
                middle = (low + high) / 2
                voltages.update({node: middle for node in group})
                if into(group) > 0:
                    low = middle
                else:
                    high = middle
            voltages.update({node: (low + high) / 2 for node in group})
            moved = max(moved, abs(voltages[group[0]] - before))
        if moved < SETTLED:
            break
    else:
        raise DeviceError(f"{cell.name} {inputs}: the floating nodes still move after {ROUNDS} rounds")
    power = sum((voltages[start] - voltages[to]) * current
                for part in parts for start, to, current in elements(part, voltages, vdd))
    return power, {node: voltages[node] for group in groups for node in group}


def stack_hand(model: Leakage, vdd):
    """Off current of one device over that of two in series, every gate at 0, from one record."""
    size = {"w": f"{model.device.w:.6g}", "l": f"{model.device.l:.6g}", "ng": str(model.device.ng)}
    single = kit.CdlCell("single", ["A", "VDD", "VSS"], {}, [kit.Device("M0", "VDD", "A", "VSS", "VSS", model.device.model, size)])
    stack = kit.CdlCell("stack", ["A", "VDD", "VSS"], {}, [
        kit.Device("M0", "VDD", "A", "middle", "VSS", model.device.model, size),
        kit.Device("M1", "middle", "A", "VSS", "VSS", model.device.model, size),
    ])
    one, _ = predict_cell(single, {"A": False}, [model], vdd)
    two, floating = predict_cell(stack, {"A": False}, [model], vdd)
    return one / two, floating["middle"]

import math
from dataclasses import dataclass

import numpy as np

from . import run
from .devices import Device, DeviceError, thermal_voltage
from .fits import Record

BISECTIONS = 200


# subthreshold current of an off device from its fit records

@dataclass
class OffModel:
    """I0 exp((Vgs - VT + eta (Vds - VDD))/(n kT/q)) (1 - exp(-Vds/(kT/q))), for one device record."""
    i0: float
    vt: float
    n: float
    eta: float
    vdd: float
    temp: float
    squares: float      # W/L of the fitted device

    @classmethod
    def from_record(cls, record: Record):
        if record.misses:
            raise DeviceError(f"{record.table.device.name} at {record.table.corner}: {'; '.join(record.misses)}")
        sub = record.fits["subthreshold"].values
        return cls(sub["i0"], sub["vt"], sub["n"], record.fits["dibl"].values["eta"], record.table.vdd,
                   record.table.temp, record.table.device.squares)

    def current(self, vgs, vds, squares=None):
        """Drain current for Vds >= 0 at a device of the given W/L (default: the fitted one)."""
        thermal = thermal_voltage(self.temp)
        scale = (squares or self.squares) / self.squares
        exponent = (vgs - self.vt + self.eta * (vds - self.vdd)) / (self.n * thermal)
        return scale * self.i0 * math.exp(exponent) * (1 - math.exp(-vds / thermal))


def stack_hand(model: OffModel):
    """Ratio of one off device's current to that of two in series, from n and eta alone.

    The middle node settles where both carry the same current; the upper device then sees a
    negative Vgs and a smaller Vds. The body effect of the upper device is left out.
    """
    vdd = model.vdd

    def difference(middle):
        return model.current(0.0, middle) - model.current(-middle, vdd - middle)

    low, high = 0.0, vdd
    if not difference(low) < 0 < difference(high):
        raise DeviceError("the stack's middle node has no solution between the rails")
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if difference(middle) < 0:
            low = middle
        else:
            high = middle
    middle = (low + high) / 2
    return model.current(0.0, vdd) / model.current(0.0, middle), middle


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


# cell leakage from the fits

def _conducts(device, levels, vdd):
    gate = levels[device.gate]
    on = gate > vdd / 2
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


def _device_current(device, voltages, models, squares):
    """Current from drain to source of one off device at the given node voltages."""
    drain, gate, source = (voltages[device.drain], voltages[device.gate], voltages[device.source])
    sign = 1.0
    if device.model == "sg13_lv_pmos":
        drain, gate, source = -drain, -gate, -source
        sign = -1.0
    if drain < source:
        drain, source = source, drain
        sign = -sign
    return sign * models[device.model].current(gate - source, drain - source, squares)


def predict_cell(cell, inputs, models, vdd, sizes):
    """Supply current of one input state from the off-currents of the fits.

    Every conducting device is a short; each floating node settles where the off devices around
    it balance, found by bisection, in turn until none moves by more than a microvolt.
    """
    levels = node_levels(cell, inputs, vdd)
    nodes = {node for device in cell.devices for node in (device.drain, device.source)}
    floating = sorted(nodes - set(levels))
    voltages = dict(levels)
    voltages.update({node: vdd / 2 for node in floating})
    off = [device for device in cell.devices if not _conducts(device, voltages, vdd)]

    def into(node):
        total = 0.0
        for device in off:
            current = _device_current(device, voltages, models, sizes[device.name])
            if device.drain == node:
                total -= current
            if device.source == node:
                total += current
        return total

    for _ in range(50):
        moved = 0.0
        for node in floating:
            before = voltages[node]
            low, high = 0.0, vdd
            for _ in range(BISECTIONS // 2):
                voltages[node] = (low + high) / 2
                if into(node) > 0:
                    low = voltages[node]
                else:
                    high = voltages[node]
            settled = (low + high) / 2
            moved = max(moved, abs(settled - before))
            voltages[node] = settled
        if moved < 1e-6:
            break
    high = {node for node in nodes if levels.get(node) == vdd}
    supply = 0.0
    for device in off:
        current = _device_current(device, voltages, models, sizes[device.name])
        if device.drain in high and device.source not in high:
            supply += current
        elif device.source in high and device.drain not in high:
            supply -= current
    return supply, {node: voltages[node] for node in floating}


def cell_sizes(cell):
    """W/L of each device of a cell, fingers together."""
    return {device.name: Device.from_cdl(device, cell.name).squares for device in cell.devices}


def leakage_models(records, model_width):
    """One OffModel per device model, from the record of the given width of each."""
    found = {}
    for record in records:
        device = record.table.device
        if np.isclose(device.w, model_width[device.model], rtol=0, atol=1e-12) and device.ng == 1:
            found[device.model] = OffModel.from_record(record)
    missing = [model for model in model_width if model not in found]
    if missing:
        raise DeviceError(f"no fit record of {', '.join(missing)} at the cells' finger width")
    return found

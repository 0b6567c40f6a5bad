import math
from dataclasses import dataclass

import numpy as np

from ..spice import run
from .sweeps import VDS_STEP, VDS_STOP, Device, DeviceError, axis


@dataclass
class Floor:
    """Gate and junction leakage of one device, as its record holds them.

    gate and junction are the currents that leave an off device (Vgs = 0) through its gate and its
    bulk at each drain voltage of drains, so that the drain current less the channel's share is
    their sum. gate_on is the gate current at Vgs = VDD with drain, source and bulk at 0.
    """
    device: Device
    drains: tuple       # V
    gate: tuple         # A
    junction: tuple     # A
    gate_on: float      # A

    def __post_init__(self):
        if not (len(self.drains) == len(self.gate) == len(self.junction)) or len(self.drains) < 2:
            raise DeviceError(f"{self.device.name}: the floor needs one gate and one junction current a drain voltage")
        if any(b <= a for a, b in zip(self.drains, self.drains[1:])) or self.drains[0] <= 0:
            raise DeviceError(f"{self.device.name}: the floor's drain voltages must rise from above 0")
        values = self.gate + self.junction + (self.gate_on,)
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise DeviceError(f"{self.device.name}: a floor current is not a positive number")

    @property
    def gate_on_per_area(self):
        return self.gate_on / (self.device.w * self.device.l)

    def _at(self, values, volts, width):
        """Log-linear between the measured drain voltages, linear from zero below the first."""
        if volts < -1e-9 or volts > self.drains[-1] + 1e-9:
            raise DeviceError(f"{self.device.name}: {volts:g} V is outside the floor's 0 to {self.drains[-1]:g} V")
        scale = width / self.device.w
        if volts <= self.drains[0]:
            return scale * values[0] * max(volts, 0.0) / self.drains[0]
        logs = np.log(values)
        return scale * float(np.exp(np.interp(volts, self.drains, logs)))

    def gate_current(self, volts, width=None):
        return self._at(self.gate, volts, width or self.device.w)

    def junction_current(self, volts, width=None):
        return self._at(self.junction, volts, width or self.device.w)

    def total(self, volts, width=None):
        return self.gate_current(volts, width) + self.junction_current(volts, width)


def floor_deck(device, corner_name, models, vdd):
    names = (("drain_source", "d", 0), ("gate_source", "g", 0), ("source_source", "s", 0), ("bulk_source", "b", 0),
             ("gate_on_source", "gon", vdd))
    if device.polarity == "n":
        sources = {name: f"v{node} {node} 0 {volts:g}" for name, node, volts in names}
    else:
        sources = {name: f"v{node} 0 {node} {volts:g}" for name, node, volts in names}
    text = run.render("floor.sp", device=device.name, corner=corner_name, models=models.rstrip("\n"),
                      model=device.model, w=f"{device.w:.6g}", l=f"{device.l:.6g}", ng=device.ng,
                      vds_stop=f"{VDS_STOP:g}", vds_step=f"{VDS_STEP:g}", **sources)
    return run.Deck(f"floor/{corner_name}/{device.name}", text, [None, None])


def floor_from_result(result, device, drains):
    """The floor at each of drains, which must lie on the sweep's 25 mV grid."""
    sweep = result.plot(0)
    volts = np.abs(sweep["v(d)"].real)
    expected = axis(VDS_STOP, VDS_STEP)
    if volts.size != expected.size or not np.allclose(volts, expected, rtol=0, atol=1e-6):
        raise DeviceError(f"{result.deck.name}: the drain sweep is not the table's drain axis")
    gate, junction = [], []
    for drain in drains:
        index = np.flatnonzero(np.isclose(expected, drain, rtol=0, atol=1e-9))
        if not index.size:
            raise DeviceError(f"{result.deck.name}: {drain:g} V is not on the drain sweep")
        gate.append(float(sweep["i(vg)"].real[index[0]]))
        junction.append(float(sweep["i(vb)"].real[index[0]]))
    gate_on = -float(result.plot(1)["i(vgon)"].real[0])
    return Floor(device, tuple(float(d) for d in drains), tuple(gate), tuple(junction), gate_on)

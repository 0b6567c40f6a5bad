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
    gate_channel is the gate current of an on device with its drain and source together at each
    gate-to-channel voltage of channel_volts, which a channel at a floating node puts on it.
    """
    device: Device
    drains: tuple       # V
    gate: tuple         # A
    junction: tuple     # A
    gate_on: float      # A
    channel_volts: tuple = ()
    gate_channel: tuple = ()

    def __post_init__(self):
        if not (len(self.drains) == len(self.gate) == len(self.junction)) or len(self.drains) < 2:
            raise DeviceError(f"{self.device.name}: the floor needs one gate and one junction current a drain voltage")
        if any(b <= a for a, b in zip(self.drains, self.drains[1:])) or self.drains[0] <= 0:
            raise DeviceError(f"{self.device.name}: the floor's drain voltages must rise from above 0")
        if len(self.channel_volts) != len(self.gate_channel) or len(self.channel_volts) == 1:
            raise DeviceError(f"{self.device.name}: the on device's gate current needs one value a gate-to-channel voltage")
        if any(b <= a for a, b in zip(self.channel_volts, self.channel_volts[1:])) or (
                self.channel_volts and self.channel_volts[0] <= 0):
            raise DeviceError(f"{self.device.name}: the gate-to-channel voltages must rise from above 0")
        values = self.gate + self.junction + (self.gate_on,) + self.gate_channel
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise DeviceError(f"{self.device.name}: a floor current is not a positive number")

    @property
    def gate_on_per_area(self):
        return self.gate_on / (self.device.w * self.device.l)

    def _at(self, values, volts, width):
        return width / self.device.w * _log_linear(self.drains, values, volts, f"{self.device.name}: the floor's")

    def gate_channel_current(self, volts, area):
        """Gate current of an on device of the given gate area at a gate-to-channel voltage."""
        if not self.channel_volts:
            raise DeviceError(f"{self.device.name}: the record holds no gate current over the gate-to-channel voltage")
        scale = area / (self.device.w * self.device.l)
        return scale * _log_linear(self.channel_volts, self.gate_channel, volts, f"{self.device.name}: the on device's")

    def gate_current(self, volts, width=None):
        return self._at(self.gate, volts, width or self.device.w)

    def junction_current(self, volts, width=None):
        return self._at(self.junction, volts, width or self.device.w)

    def total(self, volts, width=None):
        return self.gate_current(volts, width) + self.junction_current(volts, width)


def _log_linear(points, values, volts, what):
    """Log-linear between the measured voltages, linear from zero below the first."""
    if volts < -1e-9 or volts > points[-1] + 1e-9:
        raise DeviceError(f"{what} {volts:g} V is outside 0 to {points[-1]:g} V")
    if volts <= points[0]:
        return values[0] * max(volts, 0.0) / points[0]
    return float(np.exp(np.interp(volts, points, np.log(values))))


def floor_deck(device, corner_name, models, vdd):
    names = (("drain_source", "d", 0), ("gate_source", "g", 0), ("source_source", "s", 0), ("bulk_source", "b", 0),
             ("gate_on_source", "gon", vdd), ("channel_gate_source", "gc", vdd), ("channel_source", "c", 0))
    if device.polarity == "n":
        sources = {name: f"v{node} {node} 0 {volts:g}" for name, node, volts in names}
    else:
        sources = {name: f"v{node} 0 {node} {volts:g}" for name, node, volts in names}
    text = run.render("floor.sp", device=device.name, corner=corner_name, models=models.rstrip("\n"),
                      model=device.model, w=f"{device.w:.6g}", l=f"{device.l:.6g}", ng=device.ng,
                      vds_stop=f"{VDS_STOP:g}", vds_step=f"{VDS_STEP:g}", vdd=f"{vdd:g}", **sources)
    return run.Deck(f"floor/{corner_name}/{device.name}", text, [None, None, None])


def floor_from_result(result, device, lowest, vdd):
    """The floor at every drain voltage of the sweep from lowest to vdd, and the on device's gate
    current over the gate-to-channel voltage up to vdd."""
    sweep = result.plot(0)
    volts = np.abs(sweep["v(d)"].real)
    expected = axis(VDS_STOP, VDS_STEP)
    if volts.size != expected.size or not np.allclose(volts, expected, rtol=0, atol=1e-6):
        raise DeviceError(f"{result.deck.name}: the drain sweep is not the table's drain axis")
    chosen = (expected >= lowest - 1e-9) & (expected <= vdd + 1e-9)
    ends = expected[chosen][[0, -1]] if chosen.any() else np.array([np.nan, np.nan])
    if not np.allclose(ends, [lowest, vdd], rtol=0, atol=1e-9):
        raise DeviceError(f"{result.deck.name}: {lowest:g} V and {vdd:g} V are not both on the drain sweep")
    gate = sweep["i(vg)"].real[chosen]
    junction = sweep["i(vb)"].real[chosen]
    gate_on = -float(result.plot(1)["i(vgon)"].real[0])

    # the channel runs from 0 up to the gate's level, so the gate-to-channel voltage falls along it
    channel = result.plot(2)
    across = (vdd - np.abs(channel["v(c)"].real))[::-1]
    current = -channel["i(vgc)"].real[::-1]
    if across.size < 2 or not np.allclose(across, np.arange(across.size) * VDS_STEP, rtol=0, atol=1e-6) or not (
            np.isclose(across[-1], vdd, rtol=0, atol=1e-6)):
        raise DeviceError(f"{result.deck.name}: the channel sweep does not run from 0 to {vdd:g} V in {VDS_STEP:g} V steps")
    across, current = across[1:], current[1:]
    if (np.diff(current) <= 0).any():
        at = across[1:][np.diff(current) <= 0][0]
        raise DeviceError(f"{result.deck.name}: the on device's gate current does not rise with the gate-to-channel "
                          f"voltage at {at:.3g} V")
    return Floor(device, tuple(float(d) for d in expected[chosen]), tuple(float(v) for v in gate),
                 tuple(float(v) for v in junction), gate_on, tuple(float(v) for v in across),
                 tuple(float(v) for v in current))

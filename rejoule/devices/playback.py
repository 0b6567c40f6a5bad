import hashlib
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..liberty import kit
from ..spice import measure, run
from ..spice.measure import MeasureError
from . import sweeps
from .sweeps import VDS_STEP, VGS_STEP, FINE_STEP, FINE_STOP, VDS_STOP, VGS_STOP, Device, DeviceError

CELL = sweeps.WIDTH_CELL

# the bounds: the larger of a share of the transistor netlist's value and a floor
SHARE = 0.05
DELAY_FLOOR = 2e-12         # s
ENERGY_FLOOR = 0.2e-15      # J
CURRENT_FLOOR = 1e-12       # A

# the fixed point: the centre of the kit's inv_1 delay table at the typical corner
SLEW = 0.3294e-9            # s, 20% to 80%
LOAD = 64.8e-15             # F
SLEW_SHARE = 0.6            # a rail-to-rail ramp's 20% to 80% share
RISE_AT = 0.2e-9
HALF = 3e-9                 # s from one input edge to the next
STEP = 1e-12
DC_STEP = 0.001

# terminal charges: a slow rail-to-rail ramp of the drain or of the gate of the lone device
CHARGE_LEAD = 0.1e-9
CHARGE_RAMP = 1e-9
CHARGE_SETTLE = 0.4e-9


@dataclass
class Errors:
    """Played-back inverter and device currents against the transistor netlist."""
    delay: dict = field(default_factory=dict)        # edge -> (transistor, playback) in s
    energy: dict = field(default_factory=dict)       # edge -> (transistor, playback) in J
    crowbar: tuple = (math.nan, math.nan)            # A, peak supply current of the DC sweep
    transfer_mv: float = math.nan                    # worst output voltage difference of the DC sweep
    threshold_mv: float = math.nan                   # difference of the switching thresholds
    current: dict = field(default_factory=dict)      # device -> (excess, vgs, vds, transistor, table)
    capacitors: dict = field(default_factory=dict)   # F, of the playback's lumped charges

    def excesses(self):
        return {
            "delay": max(float(excess(p, t, DELAY_FLOOR)) for t, p in self.delay.values()),
            "energy": max(float(excess(p, t, ENERGY_FLOOR)) for t, p in self.energy.values()),
            "crowbar": float(excess(self.crowbar[1], self.crowbar[0], CURRENT_FLOOR)),
            "current": max(found[0] for found in self.current.values()),
        }


def excess(played, direct, floor):
    return np.abs(played - direct) / np.maximum(SHARE * np.abs(direct), floor)


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _pair(tables):
    """The n and p devices of the width cell, from its CDL."""
    cell = kit.cdl_cell(CELL)
    found = {}
    for device in cell.devices:
        sized = Device.from_cdl(device, CELL)
        if sized.name not in tables:
            raise DeviceError(f"{CELL} device {device.name} ({sized.name}) has no Id table")
        if sized.polarity in found:
            raise DeviceError(f"{CELL} has more than one {sized.polarity}mos device, which the playback does not handle")
        found[sized.polarity] = sized
    if set(found) != {"n", "p"}:
        raise DeviceError(f"{CELL} needs one nmos and one pmos device")
    return found["n"], found["p"]


# decks

def charge_deck(device, corner_name, models, vdd):
    if device.polarity == "n":
        drain, gate = "vds d 0", "vgs g 0"
    else:
        drain, gate = "vds 0 d", "vgs 0 g"
    stop = CHARGE_LEAD + CHARGE_RAMP + CHARGE_SETTLE
    text = run.render("charge.sp", device=device.name, corner=corner_name, models=models.rstrip("\n"),
                      vdd=f"{vdd:g}", ramp=f"{CHARGE_RAMP:g}", lead=f"{CHARGE_LEAD:g}", drain_source=drain,
                      gate_source=gate, model=device.model, w=f"{device.w:.6g}", l=f"{device.l:.6g}",
                      ng=device.ng, step=f"{STEP:g}", stop=f"{stop:g}")
    return run.Deck(f"charge/{corner_name}/{device.name}", text, [stop, stop])


def playback_deck(corner_name, models, vdd, paths, subckt, capacitors):
    rise_at = RISE_AT
    fall_at = RISE_AT + HALF
    text = run.render("playback.sp", cell=CELL, corner=corner_name, models=models.rstrip("\n"),
                      vdd=f"{vdd:g}", slew=f"{SLEW:g}", load=f"{LOAD:g}", slew_share=f"{SLEW_SHARE:g}",
                      rise_at=f"{rise_at:g}", fall_at=f"{fall_at:g}", subckt=subckt.rstrip("\n"),
                      digests="\n".join(f"* {name} table sha256 {digest(path)}" for name, path in paths.items()),
                      table_n=paths["n"], table_p=paths["p"], dc_step=f"{DC_STEP:g}",
                      step=f"{STEP:g}", stop=f"{fall_at + HALF:g}",
                      **{name: f"{value:.6g}" for name, value in capacitors.items()})
    return run.Deck(f"playback/{corner_name}", text, [None, fall_at + HALF])


def idcheck_deck(device, corner_name, models, path):
    if device.polarity == "n":
        lines = dict(drain_source="vds d 0 0", gate_source="vgs g 0 0", transistor_meter="vm d dm 0",
                     table_meter="vt d tt 0", table_ports="%vd(d 0) %vd(g 0) %id(tt 0)")
    else:
        lines = dict(drain_source="vds 0 d 0", gate_source="vgs 0 g 0", transistor_meter="vm dm d 0",
                     table_meter="vt tt d 0", table_ports="%vd(0 d) %vd(0 g) %id(0 tt)")
    text = run.render("idcheck.sp", device=device.name, corner=corner_name, models=models.rstrip("\n"),
                      digest=f"* table sha256 {digest(path)}", model=device.model, w=f"{device.w:.6g}",
                      l=f"{device.l:.6g}", ng=device.ng, table=path, **lines,
                      coarse_start=f"{FINE_STOP + VDS_STEP / 2:g}", coarse_stop=f"{VDS_STOP - VDS_STEP / 2:g}",
                      coarse_step=f"{VDS_STEP:g}", fine_start=f"{FINE_STEP / 2:g}",
                      fine_stop=f"{FINE_STOP - FINE_STEP / 2:g}", fine_step=f"{FINE_STEP:g}",
                      vgs_start=f"{VGS_STEP / 2:g}", vgs_stop=f"{VGS_STOP - VGS_STEP / 2:g}", vgs_step=f"{VGS_STEP:g}")
    return run.Deck(f"idcheck/{corner_name}/{device.name}", text, [None, None])


# measurements

def switching_threshold(vin, vout):
    difference = vout - vin
    index = np.flatnonzero((difference[:-1] > 0) & (difference[1:] <= 0))
    if not index.size:
        raise DeviceError("the transfer curve never crosses Vout = Vin")
    k = index[0]
    share = difference[k] / (difference[k] - difference[k + 1])
    return float(vin[k] + share * (vin[k + 1] - vin[k]))


def measure_playback(result, vdd):
    errors = Errors()
    dc = result.plot(0)
    vin = dc["v(a)"].real
    transistor, played = dc["v(y_t)"].real, dc["v(y_p)"].real
    errors.transfer_mv = 1000 * float(np.max(np.abs(played - transistor)))
    errors.threshold_mv = 1000 * (switching_threshold(vin, played) - switching_threshold(vin, transistor))
    errors.crowbar = (float(np.max(-dc["i(vdd_t)"].real)), float(np.max(-dc["i(vdd_p)"].real)))

    tran = result.plot(1)
    t = tran["time"].real
    vin = tran["v(a)"].real
    fall_at = RISE_AT + HALF
    edges = {"fall": (RISE_AT, fall_at, True), "rise": (fall_at, fall_at + HALF, False)}
    for edge, (start, stop, input_rising) in edges.items():
        pairs = (("v(y_t)", "i(vdd_t)"), ("v(y_p)", "i(vdd_p)"))
        errors.delay[edge] = tuple(measure.delay(t, vin, tran[output].real, vdd, input_rising, not input_rising,
                                                 start, stop) for output, _ in pairs)
        errors.energy[edge] = tuple(measure.energy(t, tran[supply].real, vdd, start, stop) for _, supply in pairs)
    return errors


def measure_idcheck(result, device):
    worst = (-1.0, math.nan, math.nan, math.nan, math.nan)
    for point in (0, 1):
        plot = result.plot(point)
        transistor = plot["i(vm)"].real
        table = plot["i(vt)"].real
        if not (np.isfinite(transistor).all() and np.isfinite(table).all()):
            raise DeviceError(f"{device.name}: a midpoint current is not finite")
        ratio = excess(table, transistor, CURRENT_FLOOR)
        index = int(np.argmax(ratio))
        if ratio[index] > worst[0]:
            worst = (float(ratio[index]), float(abs(plot["v(g)"].real[index])), float(abs(plot["v(d)"].real[index])),
                     float(transistor[index]), float(table[index]))
    return worst


@dataclass
class Charges:
    """Lumped capacitances of one device from its terminal charges over a swing, in F."""
    gate_drain_off: float       # gate off, drain swung
    gate_drain_on: float        # drain at the source, gate swung
    drain_bulk: float
    gate_source: float

    @property
    def gate_drain(self):
        return (self.gate_drain_off + self.gate_drain_on) / 2


def measure_charges(result, vdd):
    charges = []
    for point in (0, 1):
        plot = result.plot(point)
        t = plot["time"].real
        drain, gate = (measure.charge(t, plot[name].real, t[0], t[-1]) for name in ("i(vds)", "i(vgs)"))
        charges.append((drain / vdd, gate / vdd))
    (drain_1, gate_1), (drain_2, gate_2) = charges
    found = Charges(gate_drain_off=-gate_1, gate_drain_on=-drain_2, drain_bulk=drain_1 + gate_1,
                    gate_source=gate_2 + drain_2)
    for name, value in vars(found).items():
        if not math.isfinite(value) or value <= 0:
            raise DeviceError(f"{result.deck.name}: {name} capacitance is {value:.3g} F, not a positive number")
    return found


def play(corner, models, tables, paths, jobs, build, subckt=None):
    """Playback errors of the width cell at one corner, from its devices' written tables, and the
    ngspice CPU seconds they took."""
    n, p = _pair(tables)
    subckt = subckt or kit.cdl_cell(CELL).subckt()
    decks = [charge_deck(device, corner.name, models, corner.vdd) for device in (n, p)]
    results, tally = run.run_decks(decks, jobs, build, f"charges {corner.name}: ")
    capacitors = {}
    try:
        for suffix, result in zip("np", results):
            charges = measure_charges(result, corner.vdd)
            capacitors.update({f"cgs_{suffix}": charges.gate_source, f"cgd_{suffix}": charges.gate_drain,
                               f"cdb_{suffix}": charges.drain_bulk})
    except (run.RunError, MeasureError) as error:
        raise DeviceError(f"charges at {corner.name}: {error}") from None

    decks = [playback_deck(corner.name, models, corner.vdd, {"n": paths[n.name], "p": paths[p.name]}, subckt,
                           capacitors)]
    decks += [idcheck_deck(device, corner.name, models, paths[device.name]) for device in (n, p)]
    results, more = run.run_decks(decks, jobs, build, f"playback {corner.name}: ")
    try:
        errors = measure_playback(results[0], corner.vdd)
        errors.capacitors = capacitors
        for device, result in zip((n, p), results[1:]):
            errors.current[device.name] = measure_idcheck(result, device)
    except (run.RunError, MeasureError) as error:
        raise DeviceError(f"playback at {corner.name}: {error}") from None
    return errors, tally.ngspice_cpu + more.ngspice_cpu

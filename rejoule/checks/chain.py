"""Whole-design gates: a design mapped by Yosys onto the written library, simulated at transistor
level with signoff's models and netlist, against OpenSTA's report_power and arrival times with the
same vectors, read as a VCD of every net."""
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..cells import logic
from ..liberty import kit
from ..spice import measure, run
from ..spice.measure import MeasureError
from .bench import GateError

ROOT = Path(__file__).parent.parent.parent
YOSYS = ROOT / "yosys"
STA = ROOT / "sta"
BOUND = 0.1             # the specification's 10% for chain energy, path delay and flop energy
LEAD = 0.5e-9           # s before the first edge
SETTLED = 0.2           # share of each interval at its end whose mean current is the leakage
STEP = 1e-12
TIMEOUT = 600           # s for one Yosys or OpenSTA run

INSTANCE = re.compile(r"^\s*(\w+)\s+(\\?\S+)\s*\((.*?)\);", re.S | re.M)
CONNECTION = re.compile(r"\.(\w+)\(([^()]*)\)")
PORT = re.compile(r"^\s*(input|output)\s+(?:\[[^]]*\]\s*)?(\w+)\s*;", re.M)
POWER_TOTAL = re.compile(r"^Total\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)", re.M)
ANNOTATION = re.compile(r"^unannotated\s+(\d+)\s*$", re.M)
INSTANCE_POWER = re.compile(r"^\s*([-+0-9.eE]+)\s+[-+0-9.eE]+\s+[-+0-9.eE]+\s+[-+0-9.eE]+\s+(\S+)\s*$", re.M)
ARRIVAL = re.compile(r"^\s*([-+0-9.eE]+)\s+data arrival time", re.M)
COMPLAINT = re.compile(r"^(Warning|Error)\b.*$", re.M)
OPENSTA = ["sta", "-no_init", "-no_splash", "-threads", "1", "-exit"]


@dataclass
class Netlist:
    top: str
    inputs: list
    outputs: list
    instances: list     # (cell, name, {pin: net})


@dataclass
class Design:
    """A design to map, its vectors (input levels, one dict an interval) and the edges whose path
    delay is judged: (input, interval index at whose start it moves)."""
    source: str
    top: str
    vectors: list
    paths: list
    period: float       # s an interval
    slew: float         # s, the input transition (20% to 80%)
    load: float         # F on every output port
    clock: str = ""     # an input that is the clock, for OpenSTA's create_clock
    net_loads: dict = field(default_factory=dict)   # F on a net beside its pins, by net


def tool(command, environment, log, what):
    try:
        result = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise GateError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise GateError(f"{what} did not end within {TIMEOUT} s") from None
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        lines = (result.stdout + result.stderr).strip().splitlines()
        raise GateError(f"{what} failed: {lines[-1] if lines else f'exit {result.returncode}'} (log {log})")
    return result.stdout


def map_design(liberty, design, folder):
    """The design mapped by Yosys onto liberty, written as Verilog in folder."""
    mapped = Path(folder) / f"{design.top}_mapped.v"
    script = (f"read_liberty -lib {liberty}; read_verilog {YOSYS / design.source}; "
              f"synth -top {design.top} -flatten; dfflibmap -liberty {liberty}; abc -liberty {liberty}; "
              f"opt_clean; select -assert-none t:$_*; write_verilog -noattr -noexpr {mapped}")
    tool(["yosys", "-q", "-e", ".*", "-p", script], dict(os.environ), Path(folder) / f"{design.top}_yosys.log",
         f"Yosys mapping {design.source}")
    return mapped


def read_netlist(path):
    """The ports and cell instances of a flat netlist as Yosys writes it."""
    text = Path(path).read_text()
    module = re.search(r"^module\s+(\w+)", text, re.M)
    if not module:
        raise GateError(f"{path} holds no module")
    ports = PORT.findall(text)
    instances = []
    body = text[text.index(";", module.end()) + 1:]
    for cell, name, connections in INSTANCE.findall(body):
        if cell in ("input", "output", "wire", "assign", "endmodule", "module"):
            continue
        pins = dict(CONNECTION.findall(connections))
        if not pins:
            raise GateError(f"{path}: instance {name} of {cell} has no named connection")
        instances.append((cell, name.lstrip("\\"), {pin: net.strip().lstrip("\\") for pin, net in pins.items()}))
    if re.search(r"^\s*assign\b", body, re.M):
        raise GateError(f"{path} holds an assign, which the gate does not simulate")
    return Netlist(module.group(1), [n for kind, n in ports if kind == "input"],
                   [n for kind, n in ports if kind == "output"], instances)


def library_cells(liberty, netlist):
    """{cell: CellLogic} of every cell the netlist uses, from the written library."""
    return {cell: kit.cell_logic(str(liberty), cell) for cell in {c for c, _, _ in netlist.instances}}


# levels of every net, interval by interval

def evaluate(netlist, cells, vectors):
    """{net: level} at the end of each interval: the inputs of its vector, each combinational cell
    settled, and each flop's bit taken on its clock's rising edge or forced by its clear."""
    functions = {}
    for cell, logic_of in cells.items():
        functions[cell] = {pin: logic.parse(text) for pin, text in logic_of.functions.items()}
    flops = {name: cells[cell].ff for cell, name, _ in netlist.instances if cells[cell].ff}
    stored = {name: False for name in flops}
    found, before = [], None
    for vector in vectors:
        missing = set(netlist.inputs) - set(vector)
        if missing:
            raise GateError(f"a vector gives no level to {', '.join(sorted(missing))}")
        levels = dict(vector)
        for _ in range(len(netlist.instances) + 1):
            changed = False
            for cell, name, pins in netlist.instances:
                given = {pin: levels.get(net) for pin, net in pins.items()}
                if name in flops:
                    ff = flops[name]
                    clock, clear = ff["clocked_on"], ff.get("clear")
                    if before is not None and given[clock] and not before.get(pins[clock]):
                        stored[name] = logic.parse(ff["next_state"]).evaluate(
                            {p: before[pins[p]] for p in pins if pins[p] in before})
                    if clear and None not in [given.get(p) for p in logic.parse(clear).inputs] \
                            and logic.parse(clear).evaluate(given):
                        stored[name] = False
                    given[ff["state"][0]] = stored[name]
                    given[ff["state"][1]] = not stored[name]
                for pin, function in functions[cell].items():
                    if any(given.get(p) is None for p in function.inputs):
                        continue
                    value = function.evaluate(given)
                    if levels.get(pins[pin]) != value:
                        levels[pins[pin]] = value
                        changed = True
            if not changed:
                break
        else:
            raise GateError("the netlist's levels do not settle")
        found.append(levels)
        before = levels
    return found


def driven(netlist, cells):
    """{net: (instance, pin)} of every net a cell output drives."""
    found = {}
    for cell, name, pins in netlist.instances:
        for pin in cells[cell].functions:
            if pin in pins:
                found[pins[pin]] = (name, pin)
    return found


def net_capacitance(netlist, cells, load, net_loads=None):
    """F of each net: the written rise capacitance of every input pin on it, load on ports, and
    the loads of net_loads."""
    found = dict(net_loads or {})
    for cell, _, pins in netlist.instances:
        for pin, net in pins.items():
            if pin in cells[cell].capacitances:
                found[net] = found.get(net, 0.0) + cells[cell].capacitances[pin][0] * 1e-12
    for port in netlist.outputs:
        found[port] = found.get(port, 0.0) + load
    return found


# the transistor-level run

def stop_time(design):
    """s at which the run ends, as its deck prints it."""
    return float(f"{LEAD + len(design.vectors) * design.period:g}")


def times(design):
    """50% time of each interval's input edges: the first interval has none."""
    return [LEAD + k * design.period for k in range(len(design.vectors))]


def sources(design, netlist, vdd):
    ramp = design.slew / 0.6
    lines = []
    starts = times(design)
    for pin in netlist.inputs:
        level = design.vectors[0][pin]
        corners = [f"0 {vdd if level else 0:g}"]
        for k in range(1, len(design.vectors)):
            if design.vectors[k][pin] != level:
                corners += [f"{starts[k] - ramp / 2:.6g} {vdd if level else 0:g}",
                            f"{starts[k] + ramp / 2:.6g} {0 if level else vdd:g}"]
                level = design.vectors[k][pin]
        lines.append(f"v{pin} {pin} 0 pwl({' '.join(corners)})")
    return lines


def spice_deck(signoff, design, netlist, stop):
    vdd = signoff.corner.vdd
    instances = []
    for cell, name, pins in netlist.instances:
        ports = []
        for port in kit.cdl_cell(cell).ports:
            if port in pins:
                ports.append(pins[port])
            elif port.upper() in ("VDD", "VPWR"):
                ports.append(f"vdd_{name}")
            elif port.upper() in ("VSS", "VGND"):
                ports.append("vss")
            else:
                raise GateError(f"instance {name} of {cell} leaves its port {port} unconnected")
        instances.append(f"x{name} {' '.join(ports)} {cell}")
        # each instance draws from a supply of its own, so that its energy can be read alone
        instances.append(f"vdd_{name} vdd_{name} 0 {vdd:g}")
    nets = sorted({net for _, _, pins in netlist.instances for net in pins.values()})
    text = run.render("chain.sp", top=design.top, corner=signoff.corner.name, models=f".include {signoff.header}",
                      netlist=f".include {signoff.netlist}", vdd=f"{vdd:g}",
                      sources="\n".join(sources(design, netlist, vdd)), instances="\n".join(instances),
                      loads="\n".join([f"cload_{port} {port} 0 {design.load:g}" for port in netlist.outputs]
                                      + [f"cload_{net} {net} 0 {load:g}" for net, load in design.net_loads.items()]),
                      saves=" ".join([f"v({net})" for net in nets] + [f"i(vdd_{name})" for _, name, _ in netlist.instances]),
                      step=f"{STEP:g}", stop=f"{stop:g}")
    return run.Deck(f"{signoff.corner.name}/gate/{design.top}", text, [stop], "gate")


@dataclass
class Spice:
    supply: dict        # instance -> J from its own supply over the run
    leakage: dict       # instance -> J of its settled current, interval by interval
    switching: dict     # instance -> J of the rising edges of the nets it drives, C VDD^2 each
    delays: dict        # (input, interval) -> s from the input's 50% point to the output's

    def internal(self, name=None):
        names = [name] if name else list(self.supply)
        return sum(self.supply[n] - self.leakage[n] - self.switching[n] for n in names)


def spice_figures(signoff, design, netlist, cells, levels, plot, stop):
    vdd = signoff.corner.vdd
    t = plot["time"].real
    edges = [0.0] + times(design)[1:] + [stop]
    ends = [edges[k + 1] - (design.slew / 0.6 / 2 if k + 1 < len(design.vectors) else 0.0)
            for k in range(len(design.vectors))]
    supply, leakage = {}, {}
    for _, name, _ in netlist.instances:
        current = plot[f"i(vdd_{name})"].real
        supply[name] = measure.energy(t, current, vdd, 0.0, stop)
        leakage[name] = 0.0
        for k, end in enumerate(ends):
            # the interval ends where the next interval's edges start
            begin = edges[k]
            settled = (t >= end - SETTLED * (end - begin)) & (t <= end)
            if settled.sum() < 2:
                raise MeasureError(f"too few time points at the end of interval {k}")
            leakage[name] += float(np.mean(measure.delivered(current[settled]))) * vdd * (edges[k + 1] - begin)

    # every net at the level the logic gives, at the end of its interval
    for k, end in enumerate(ends):
        for net, level in levels[k].items():
            name = f"v({net})"
            if name not in plot.names:
                continue
            value = float(np.interp(end, t, plot[name].real))
            if abs(value - (vdd if level else 0.0)) > 0.1 * vdd:
                raise GateError(f"{net} is at {value:.3f} V at the end of interval {k}, where the logic gives "
                                f"{int(level)}")

    capacitance = net_capacitance(netlist, cells, design.load, design.net_loads)
    switching = {name: 0.0 for _, name, _ in netlist.instances}
    for net, (name, _) in driven(netlist, cells).items():
        rises = sum(1 for k in range(1, len(levels)) if levels[k][net] and not levels[k - 1][net])
        switching[name] += rises * capacitance.get(net, 0.0) * vdd ** 2
    delays = {}
    for pin, k in design.paths:
        output = netlist.outputs[0]
        rising_in, rising_out = design.vectors[k][pin], levels[k][output]
        if levels[k - 1][output] == rising_out:
            raise GateError(f"the edge of {pin} in interval {k} does not move {output}")
        delays[pin, k] = measure.delay(t, plot[f"v({pin})"].real, plot[f"v({output})"].real, vdd, rising_in,
                                       rising_out, edges[k] - design.slew, ends[k])
    return Spice(supply, leakage, switching, delays)


# OpenSTA

def vcd(path, design, netlist, levels, stop):
    """Every net's level at each interval's edges, in ps."""
    nets = sorted({net for _, _, pins in netlist.instances for net in pins.values()} | set(netlist.inputs)
                  | set(netlist.outputs))
    codes = {net: f"n{k}" for k, net in enumerate(nets)}
    lines = ["$timescale 1ps $end", f"$scope module {netlist.top} $end"]
    lines += [f"$var wire 1 {codes[net]} {net} $end" for net in nets]
    # OpenSTA annotates a cell's pins from the instance's own scope, each pin sharing its net's code
    for cell, name, pins in netlist.instances:
        lines.append(f"$scope module {name} $end")
        lines += [f"$var wire 1 {codes[net]} {pin} $end" for pin, net in pins.items()]
        lines.append("$upscope $end")
    lines += ["$upscope $end", "$enddefinitions $end", "#0"]
    lines += [f"{int(levels[0][net])}{codes[net]}" for net in nets]
    for k, at in enumerate(times(design)[1:], 1):
        changes = [f"{int(levels[k][net])}{codes[net]}" for net in nets if levels[k][net] != levels[k - 1][net]]
        if changes:
            lines.append(f"#{round(at * 1e12)}")
            lines += changes
    lines.append(f"#{round(stop * 1e12)}")
    Path(path).write_text("\n".join(lines) + "\n")


def opensta(script, environment, log, what):
    """OpenSTA's output of one script, as the project's other STA check runs it; a warning or an
    error it prints fails, since a figure read past one cannot be trusted."""
    text = tool(OPENSTA + [str(STA / script)], environment, log, what)
    complaint = COMPLAINT.search(text)
    if complaint:
        raise GateError(f"{what}: OpenSTA printed \"{complaint.group()}\" (log {log})")
    return text


def sta_environment(liberty, netlist_path, netlist, design, vcd_path, stop):
    return dict(os.environ, LIBERTY=str(liberty), NETLIST=str(netlist_path), TOP=netlist.top, VCD=str(vcd_path),
                SLEW=f"{design.slew * 1e9:g}", LOAD=f"{design.load * 1e12:g}",
                NET_LOADS=" ".join(f"{net} {load * 1e12:g}" for net, load in design.net_loads.items()),
                PERIOD=f"{(2 * design.period if design.clock else stop) * 1e9:g}", CLOCK=design.clock)


def sta_internal_energy(liberty, netlist_path, netlist, design, vcd_path, stop, folder):
    """J of internal energy over the VCD, OpenSTA's total internal power times its length, and
    {instance: J} of each instance's; a VCD that leaves a pin unannotated fails."""
    text = opensta("power.tcl", sta_environment(liberty, netlist_path, netlist, design, vcd_path, stop),
                   Path(folder) / f"{netlist.top}_power.log", "OpenSTA report_power")
    annotation = ANNOTATION.search(text)
    if not annotation:
        raise GateError("OpenSTA printed no activity annotation")
    if int(annotation.group(1)):
        raise GateError(f"the VCD leaves {annotation.group(1)} pins unannotated")
    total = POWER_TOTAL.search(text)
    if not total:
        raise GateError("OpenSTA printed no Total row of report_power")
    instances = {name: float(internal) * stop for internal, name in INSTANCE_POWER.findall(text)}
    return float(total.group(1)) * stop, instances


def sta_arrival(liberty, netlist_path, netlist, design, pin, k, stop, folder, timed=()):
    """s of OpenSTA's arrival at the output for pin's edge of interval k, the other inputs held by
    set_case_analysis at that interval's levels, but for those named in timed."""
    vector = design.vectors[k]
    cases = " ".join(f"{name} {int(vector[name])}" for name in netlist.inputs if name != pin and name not in timed)
    environment = sta_environment(liberty, netlist_path, netlist, design, "", stop)
    environment.update(FROM=pin, EDGE="rise" if vector[pin] else "fall", CASES=cases, TO=netlist.outputs[0])
    text = opensta("arrival.tcl", environment, Path(folder) / f"{netlist.top}_arrival_{pin}_{k}.log",
                   "OpenSTA report_checks")
    found = ARRIVAL.findall(text)
    if len(found) != 1:
        raise GateError(f"OpenSTA printed {len(found)} arrival times for {pin} in interval {k}, not one")
    return float(found[0]) * 1e-9


# the gates

def chain_design():
    """The xor-mux-aoi chain, one input moving an interval; b's two edges with a low, c low and s and
    e high move y through the chain's whole depth, and time its path."""
    order = [("b", 1), ("b", 0), ("c", 1), ("s", 0), ("e", 0), ("a", 1), ("b", 1), ("e", 1), ("s", 1),
             ("a", 0), ("c", 0), ("b", 0)]
    vectors = [{"a": False, "b": False, "c": False, "s": True, "e": True}]
    for pin, level in order:
        vectors.append({**vectors[-1], pin: bool(level)})
    return Design("chain.v", "chain", vectors, [("b", 1), ("b", 2)], 2e-9, 0.0966e-9, 0.0234e-12)


def divider_design(cycles=8):
    """A divide-by-two sg13g2_dfrbp_1 (D tied to Q_N), cleared in its first interval and then
    clocked for cycles periods."""
    vectors = [{"clk": False, "rst_n": False}, {"clk": False, "rst_n": True}]
    for _ in range(cycles):
        vectors += [{"clk": True, "rst_n": True}, {"clk": False, "rst_n": True}]
    return Design("divider.v", "divider", vectors, [], 2e-9, 0.0966e-9, 0.0234e-12, clock="clk")


def gate(signoff, design, library, jobs):
    """(error of the internal energy, worst error of a path delay or None, lines to print)."""
    folder = signoff.folder / "build" / design.top
    folder.mkdir(parents=True, exist_ok=True)
    netlist_path = map_design(library, design, folder)
    netlist = read_netlist(netlist_path)
    cells = library_cells(library, netlist)
    levels = evaluate(netlist, cells, design.vectors)
    stop = stop_time(design)

    (result,), _ = run.run_decks([spice_deck(signoff, design, netlist, stop)], jobs, signoff.folder / "build")
    try:
        spice = spice_figures(signoff, design, netlist, cells, levels, result.plot(0), stop)
    except (MeasureError, run.RunError) as error:
        raise GateError(f"{design.top}: {error}") from None

    vcd_path = folder / f"{design.top}.vcd"
    vcd(vcd_path, design, netlist, levels, stop)
    ours, theirs = sta_internal_energy(library, netlist_path, netlist, design, vcd_path, stop, folder)
    energy_error = abs(ours - spice.internal()) / abs(spice.internal())
    counts = {}
    for cell, _, _ in netlist.instances:
        counts[cell] = counts.get(cell, 0) + 1
    lines = [f"{design.top}: {len(netlist.instances)} cells ("
             + ", ".join(f"{n} {cell}" for cell, n in sorted(counts.items())) + ")",
             f"{design.top}: internal energy {spice.internal() * 1e15:.4g} fJ in ngspice (supply "
             f"{sum(spice.supply.values()) * 1e15:.4g}, leakage {sum(spice.leakage.values()) * 1e15:.4g}, nets "
             f"{sum(spice.switching.values()) * 1e15:.4g}), {ours * 1e15:.4g} fJ from OpenSTA report_power"]
    for cell, name, _ in netlist.instances:
        lines.append(f"{design.top}: {name} ({cell}) internal energy {spice.internal(name) * 1e15:.4g} fJ in ngspice, "
                     f"{theirs.get(name, float('nan')) * 1e15:.4g} fJ from OpenSTA")
    worst = None
    for (pin, k), delay in spice.delays.items():
        arrival = sta_arrival(library, netlist_path, netlist, design, pin, k, stop, folder)
        error = abs(arrival - delay) / delay
        worst = error if worst is None else max(worst, error)
        lines.append(f"{design.top}: {pin} {'rising' if design.vectors[k][pin] else 'falling'} to "
                     f"{netlist.outputs[0]}, {delay * 1e12:.4g} ps in ngspice, {arrival * 1e12:.4g} ps from OpenSTA")
    return energy_error, worst, lines

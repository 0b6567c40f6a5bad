import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit, logic
from .schedule import LEAD

GRID = Path(__file__).with_name("grid.toml")


class CharacteriseError(Exception):
    pass


@dataclass
class Cell:
    name: str
    corner: kit.Corner
    cdl: kit.CdlCell
    inputs: list
    outputs: list
    functions: dict           # output -> logic.Function
    function_text: dict       # output -> Liberty text
    area: float
    slews: list               # ns
    loads: list               # pF
    models: str = ""          # deck lines that load the models, where they are not our corner's
    netlist: str = ""         # deck lines that define the cell, where it is not our conversion
    fine_steps: bool = False  # the fine step over the whole transient, for comparison runs

    @property
    def internal(self):
        ports = {port.lower() for port in self.cdl.ports}
        nets = []
        for device in self.cdl.devices:
            for net in device[1:5]:
                if net.lower() not in ports and net.lower() not in nets:
                    nets.append(net.lower())
        return nets

    def when_state(self, levels):
        return logic.when([(pin, levels[pin]) for pin in self.inputs])


# axes

def insert(axis, inserts):
    """The axis with a point at fraction f of its k-th interval for each [k, f]."""
    points = set(axis)
    for interval, fraction in inserts:
        if not 1 <= interval < len(axis) or not 0 < fraction < 1:
            raise CharacteriseError(f"{GRID}: insert [{interval}, {fraction}] is outside an axis of {len(axis)} points")
        low, high = axis[interval - 1], axis[interval]
        points.add(float(f"{low + fraction * (high - low):.6g}"))
    return sorted(points)


def axes(shipped):
    """Shipped index values (ns, pF) with the project's added points."""
    grid = tomllib.loads(GRID.read_text())
    slews, loads = shipped
    return insert(slews, grid["slew_inserts"]), insert(loads, grid["load_inserts"])


# cell set-up

def load_cell(name, corner):
    typical = kit.corner(kit.typical_corner())
    cell_logic = kit.cell_logic(typical.lib_path, name)
    cdl = kit.cdl_cell(name)
    inputs = [p for p in cdl.ports if cdl.directions.get(p) == "I"]
    outputs = [p for p in cdl.ports if cdl.directions.get(p) == "O"]
    if not outputs:
        raise CharacteriseError(f"{name}: the CDL names no output pin")
    functions, texts = {}, {}
    for output in outputs:
        text = cell_logic.functions.get(output)
        if text is None:
            raise CharacteriseError(f"{name}: {typical.lib_path} gives pin {output} no function")
        functions[output] = logic.parse(text)
        texts[output] = text
        unknown = set(functions[output].inputs) - set(inputs)
        if unknown:
            raise CharacteriseError(f"{name}: function of {output} uses {sorted(unknown)}, not CDL inputs")
    shipped = kit.cell_logic(corner, name).axes
    if shipped is None:
        raise CharacteriseError(f"{name}: {corner.lib_path} has no delay table to take index values from")
    slews, loads = axes(shipped)
    return Cell(name, corner, cdl, inputs, outputs, functions, texts, kit.cell_area(name), slews, loads)


def driven_nodes(cell, levels):
    """Nets that the input levels connect to a rail through conducting transistors.

    A net that a transistor of the wrong type passes towards a rail (an NMOS pulling up) is not
    driven to that rail, and floating stack nodes are not driven at all, so neither is watched.
    """
    value = {"vdd": True, "vss": False}
    for pin, level in levels.items():
        value[pin.lower()] = level
    changed = True
    while changed:
        changed = False
        for device in cell.cdl.devices:
            _, drain, gate, source, _, model, _ = device
            drain, gate, source = drain.lower(), gate.lower(), source.lower()
            if gate not in value:
                continue
            nmos = "nmos" in model
            if value[gate] != nmos:
                continue
            passed = False if nmos else True
            for a, b in ((drain, source), (source, drain)):
                if value.get(a) is passed and b not in value:
                    value[b] = passed
                    changed = True
    return {name: value[name] for name in value if name not in ("vdd", "vss") and name not in
            {p.lower() for p in cell.inputs}}


def node_vector(name, ports):
    return f"v({name})" if name in ports else f"v(xdut.{name})"


# deck pieces

def bench(cell, pin, side):
    ports = " ".join(p.lower() for p in cell.cdl.ports)
    sources = "\n".join(f"v{name.lower()} {name.lower()} 0 {'{vdd}' if level else '0'}"
                        for name, level in side)
    saves = " ".join(node_vector(n, {p.lower() for p in cell.cdl.ports})
                     for n in [o.lower() for o in cell.outputs] + cell.internal)
    models = (cell.models or f".lib cornerMOSlv.lib {cell.corner.section}\n.temp {cell.corner.temp:g}\n"
              f".param vdd={cell.corner.vdd:g}")
    return {
        "cell": cell.name, "corner": cell.corner.name, "models": models,
        "subckt": cell.netlist or cell.cdl.subckt(), "pin": pin.lower(), "side_sources": sources,
        "ports": ports, "saves": saves, "when": logic.when(side) or "always",
        "t1": f"{LEAD:g}",
    }


def quiet_loads(cell, load):
    return "\n".join(f"cload_{o.lower()} {o.lower()} 0 {load:g}" for o in cell.outputs)

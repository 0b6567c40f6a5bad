import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ..liberty import kit
from . import arcs, flop, logic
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
    three_states: dict = field(default_factory=dict)      # output -> logic.Function that disables it
    three_state_text: dict = field(default_factory=dict)  # output -> Liberty text
    storage: flop.Flop = None   # a flop's ff group and state nodes; None for a cell without state
    constraint_tables: list = field(default_factory=list)   # the shipped kit.ConstraintTables of the corner

    def enabled(self, output, levels):
        condition = self.three_states.get(output)
        return condition is None or not condition.evaluate(levels)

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
        if self.storage:
            return flop.when_state(self, levels)
        return logic.when([(pin, levels[pin]) for pin in self.inputs])

    def static_states(self):
        """Every state the cell holds still: each input level, and a flop's stored bit."""
        if self.storage:
            return flop.static_states(self.inputs, self.storage)
        return arcs.input_states(self.inputs)

    def arc_states(self):
        """Every combinational arc state, each with its output enabled at both input levels; a
        flop has none, its arcs being EventStates."""
        if self.storage:
            return []
        return [state for output, function in self.functions.items()
                for state in arcs.arc_states(self.inputs, output, function, self.three_states.get(output))]

    def event_states(self):
        return flop.event_states(self) if self.storage else []

    def three_state_states(self):
        return [state for output, condition in self.three_states.items()
                for state in arcs.three_state_states(self.inputs, output, self.functions[output], condition)]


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


def axes(shipped, name=None):
    """Shipped index values (ns, pF) with the project's added points, and the cell's own where it
    has any."""
    grid = tomllib.loads(GRID.read_text())
    own = grid.get("cells", {}).get(name, {}) if name else {}
    unknown = set(own) - {"slew_inserts", "load_inserts"}
    if unknown:
        raise CharacteriseError(f"{GRID}: [cells.{name}] has {', '.join(sorted(unknown))}, which is not an insert list")
    slews, loads = shipped
    return (insert(slews, grid["slew_inserts"] + own.get("slew_inserts", [])),
            insert(loads, grid["load_inserts"] + own.get("load_inserts", [])))


def constraint_axes(corner, index_1, index_2):
    """A constraint table's index values (ns) at a corner: the shipped ones with the points that
    the corner's entry in grid.toml adds, on the constrained pin's transition and the related
    pin's, or on a pulse width's one axis. A corner without an entry has had no constraint probe,
    and is an error."""
    entry = tomllib.loads(GRID.read_text()).get("constraints", {}).get(corner)
    if entry is None:
        raise CharacteriseError(f"{GRID}: no constraint axes are chosen for {corner}")
    unknown = set(entry) - {"index_1_inserts", "index_2_inserts", "pulse_inserts"}
    if unknown:
        raise CharacteriseError(f"{GRID}: [constraints.{corner}] has {', '.join(sorted(unknown))}, which is not "
                                "an insert list")
    if not index_2:
        return insert(list(index_1), entry.get("pulse_inserts", [])), []
    return (insert(list(index_1), entry.get("index_1_inserts", [])),
            insert(list(index_2), entry.get("index_2_inserts", [])))


# cell set-up

def load_cell(name, corner):
    typical = kit.corner(kit.typical_corner())
    cell_logic = kit.cell_logic(typical.lib_path, name)
    cdl = kit.cdl_cell(name)
    inputs = [p for p in cdl.ports if cdl.directions.get(p) == "I"]
    outputs = [p for p in cdl.ports if cdl.directions.get(p) == "O"]
    if not outputs:
        raise CharacteriseError(f"{name}: the CDL names no output pin")
    missing = [output for output in outputs if output not in cell_logic.functions]
    if missing:
        raise CharacteriseError(f"{name}: {typical.lib_path} gives pin {missing[0]} no function")
    storage = None
    if cell_logic.ff:
        try:
            storage = flop.read(name, cell_logic.ff, inputs)
        except (flop.FlopError, logic.LogicError) as error:
            raise CharacteriseError(str(error)) from None
    functions, texts = _expressions(name, "function", {o: cell_logic.functions[o] for o in outputs}, inputs,
                                    storage)
    strays = [output for output in cell_logic.three_states if output not in outputs]
    if strays:
        raise CharacteriseError(f"{name}: {typical.lib_path} gives three_state to {strays[0]}, not a CDL output")
    three_states, three_texts = _expressions(name, "three_state", cell_logic.three_states, inputs)
    shipped = kit.cell_logic(corner, name)
    if shipped.axes is None:
        raise CharacteriseError(f"{name}: {corner.lib_path} has no delay table to take index values from")
    slews, loads = axes(external_axes(name, shipped, three_states), name)
    if storage and three_states:
        raise CharacteriseError(f"{name}: a flop with a three-state output is not built")
    return Cell(name, corner, cdl, inputs, outputs, functions, texts, kit.cell_area(name), slews, loads,
                three_states=three_states, three_state_text=three_texts, storage=storage,
                constraint_tables=shipped.constraints if storage else [])


def _expressions(name, kind, texts, inputs, storage=None):
    """Each output's parsed Liberty expression of one kind, which may use CDL inputs alone, and a
    flop's function its stored bit too."""
    parsed = {}
    known = set(inputs) | ({storage.state} if storage else set())
    for output, text in texts.items():
        parsed[output] = flop.output_function(text, storage) if storage else logic.parse(text)
        unknown = set(parsed[output].inputs) - known
        if unknown:
            raise CharacteriseError(f"{name}: {kind} of {output} uses {sorted(unknown)}, not CDL inputs")
    return parsed, dict(texts)


def external_axes(name, shipped, three_states):
    """The shipped axes, with a three-state output's load axis turned into the external load.

    The kit indexes such an output by its total net capacitance, its own rise capacitance
    included (0.001 pF plus that capacitance at the first point), as OpenSTA reads it. The project
    keeps the external loads and adds its own measured capacitance when it writes the tables.
    """
    slews, loads = shipped.axes
    if not three_states:
        return slews, loads
    if len(three_states) > 1:
        raise CharacteriseError(f"{name}: more than one three-state output")
    output = next(iter(three_states))
    if output not in shipped.capacitances:
        raise CharacteriseError(f"{name}: the shipped pin {output} has no rise_capacitance to take off its load axis")
    rise = shipped.capacitances[output][0]
    external = [float(f"{load - rise:.6g}") for load in loads]
    if external[0] <= 0:
        raise CharacteriseError(f"{name}: the shipped load axis of {output} starts at or below its own capacitance")
    return slews, external


def driven_nodes(cell, levels):
    """Nets that the input levels connect to a rail through conducting transistors.

    A net that a transistor of the wrong type passes towards a rail (an NMOS pulling up) is not
    driven to that rail, and floating stack nodes are not driven at all, so neither is watched.
    """
    value = {"vdd": True, "vss": False}
    for pin in cell.inputs:
        value[pin.lower()] = levels[pin]
    if cell.storage:
        # a latch's loop is driven by its own feedback, which the rails alone never reach
        value.update(cell.storage.node_levels(levels))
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

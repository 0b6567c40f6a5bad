"""Flip-flops, with the stored bit IQ as a level of its own beside the inputs' levels.

IQN is read as not IQ. The flop is a master-slave pair clocked on one pin's rising edge, so with
the clock low the master follows next_state and the slave holds the bit, and with it high the
master holds the bit.
"""
import re
import tomllib
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from ..liberty.writer import NEGATIVE_UNATE, POSITIVE_UNATE
from . import logic
from .logic import NAME, Function

STORAGE = Path(__file__).with_name("storage.toml")
NODE_ROLES = ("master", "master_bar", "slave", "slave_bar")

RISING_EDGE = "rising_edge"
CLEAR = "clear"
PRESET = "preset"

Side = tuple[tuple[str, bool], ...]


class FlopError(Exception):
    pass


@dataclass(frozen=True)
class Flop:
    state: str              # IQ
    state_bar: str          # IQN
    clock: str              # the pin whose rising edge stores next_state
    next_state: Function
    clear: Function | None
    preset: Function | None
    nodes: dict             # role -> internal net, for the roles of NODE_ROLES

    def forced(self, levels):
        """The level that a clear or a preset forces on the bit, or None."""
        if self.clear is not None and self.clear.evaluate(levels):
            return False
        if self.preset is not None and self.preset.evaluate(levels):
            return True
        return None

    def free(self, side, pin):
        """Whether no clear or preset acts in side at either level of pin."""
        return all(self.forced({**dict(side), pin: level}) is None for level in (False, True))

    def valid(self, levels):
        forced = self.forced(levels)
        return forced is None or forced == levels[self.state]

    def after(self, levels, pin, rising):
        """The state after pin moves to rising's level from levels."""
        if levels[pin] == rising:
            raise FlopError(f"{pin} is already {'high' if rising else 'low'} in {logic.when(levels.items())}")
        new = dict(levels)
        new[pin] = rising
        forced = self.forced(new)
        if forced is not None:
            new[self.state] = forced
        elif pin == self.clock and rising:
            new[self.state] = self.next_state.evaluate(levels)
        return new

    def master(self, levels):
        """The level the master holds: forced by a clear or preset, next_state while the clock is
        low, the stored bit while it is high."""
        forced = self.forced(levels)
        if forced is not None:
            return forced
        if levels[self.clock]:
            return levels[self.state]
        return self.next_state.evaluate(levels)

    def node_levels(self, levels):
        """Internal net -> level of the master and slave nodes in a state."""
        master, slave = self.master(levels), levels[self.state]
        return {self.nodes["master"]: master, self.nodes["master_bar"]: not master,
                self.nodes["slave"]: slave, self.nodes["slave_bar"]: not slave}


def read(cell, ff, inputs, path=STORAGE):
    """The Flop of a cell from its ff group (kit.cell_logic's ff) and its nodes in storage.toml."""
    state, state_bar = ff["state"]
    functions = {}
    for key in ("next_state", "clocked_on", "clear", "preset"):
        if key not in ff:
            continue
        functions[key] = logic.parse(ff[key])
        unknown = set(functions[key].inputs) - set(inputs)
        if unknown:
            raise FlopError(f"{cell}: ff {key} \"{ff[key]}\" uses {sorted(unknown)}, not input pins")
    clock = ff["clocked_on"].strip()
    if clock not in inputs:
        raise FlopError(f"{cell}: ff clocked_on \"{clock}\" is not one input pin; only a rising edge of one pin is built")
    if "clear_preset_var1" in ff or "clear_preset_var2" in ff:
        raise FlopError(f"{cell}: ff with clear_preset_var is not built")
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FlopError(f"{path}: {error}") from None
    entry = table.get(cell)
    if entry is None:
        raise FlopError(f"{path}: no [{cell}] gives the master and slave nodes of its ff group")
    if not isinstance(entry, dict):
        raise FlopError(f"{path}: {cell} = {entry!r} is not a table of {', '.join(NODE_ROLES)}")
    missing = [role for role in NODE_ROLES if role not in entry]
    unknown = sorted(set(entry) - set(NODE_ROLES))
    if missing or unknown:
        raise FlopError(f"{path}: [{cell}] needs {', '.join(NODE_ROLES)}"
                        + (f"; it lacks {', '.join(missing)}" if missing else "")
                        + (f"; {', '.join(unknown)} is not a role" if unknown else ""))
    nodes = {}
    for role in NODE_ROLES:
        if not isinstance(entry[role], str) or not NAME.fullmatch(entry[role]):
            raise FlopError(f"{path}: [{cell}] {role} = {entry[role]!r} is not a net name")
        nodes[role] = entry[role].lower()
    return Flop(state, state_bar, clock, functions["next_state"], functions.get("clear"),
                functions.get("preset"), nodes)


def output_function(text, flop):
    """An output's Liberty function over the inputs and the stored bit, with IQN read as not IQ."""
    return logic.parse(re.sub(rf"\b{re.escape(flop.state_bar)}\b", f"(!{flop.state})", text))


def static_states(inputs, flop):
    """Every level of the inputs and the stored bit that a flop can hold still."""
    names = list(inputs) + [flop.state]
    found = []
    for levels in product((False, True), repeat=len(names)):
        side = tuple(zip(names, levels))
        if flop.valid(dict(side)):
            found.append(side)
    return found


# the states of the characterisation

@dataclass(frozen=True, order=True)
class EventState:
    """The input edges of one pin that switch one output, written as one timing group.

    starts are the levels (inputs and the stored bit) before each edge; the pin rises from a start
    where it is low. side is what the group's when names: the other inputs, for a clear or preset
    state, and nothing for the clock's edges, whose data decides the output's edge.
    """
    pin: str
    output: str
    kind: str
    sense: str
    side: Side
    starts: tuple

    @property
    def when(self):
        return logic.when(self.side)

    @property
    def sdf_cond(self):
        return logic.sdf_cond(self.side)


@dataclass(frozen=True, order=True)
class StoredHidden:
    """Edges of one pin that leave every output still, from one level of the other inputs and the
    stored bit; edges holds True for the rising edge and False for the falling one where that edge
    is hidden. An edge that switches an output is timed in an EventState, and one that starts from
    a state the flop cannot hold is not run."""
    pin: str
    side: Side
    edges: tuple
    when: str
    sdf_cond: str


def _edges(cell):
    """(pin, before, after) of every input edge from every static state."""
    for side in cell.static_states():
        before = dict(side)
        for pin in cell.inputs:
            yield pin, before, cell.storage.after(before, pin, not before[pin])


def _moves(cell, before, after):
    return {output: (function.evaluate(before), function.evaluate(after))
            for output, function in cell.functions.items()}


def event_states(cell):
    """Every EventState of a flop cell, in input and output order."""
    flop = cell.storage
    found = {}
    for pin, before, after in _edges(cell):
        rising = after[pin]
        for output, (old, new) in _moves(cell, before, after).items():
            if old == new:
                continue
            sense = POSITIVE_UNATE if new == rising else NEGATIVE_UNATE
            if pin == flop.clock:
                if not rising:
                    raise FlopError(f"{cell.name}: {output} switches on the falling edge of {pin}")
                kind, side = RISING_EDGE, ()
            else:
                kind = PRESET if new else CLEAR
                side = tuple((name, before[name]) for name in cell.inputs if name != pin)
            start = tuple((name, before[name]) for name in cell.inputs + [flop.state])
            found.setdefault((pin, output, kind, side), {}).setdefault(sense, []).append(start)
    states = []
    for (pin, output, kind, side), by_sense in found.items():
        # a clock edge is rising_edge whatever the data does, so its sense is the data's
        sense = next(iter(by_sense)) if len(by_sense) == 1 else "non_unate"
        starts = tuple(start for group in by_sense.values() for start in group)
        states.append(EventState(pin, output, kind, sense, side, starts))
    order = {pin: k for k, pin in enumerate(cell.inputs)}
    outputs = {output: k for k, output in enumerate(cell.outputs)}
    return sorted(states, key=lambda s: (order[s.pin], outputs[s.output], s.side))


def hidden_states(cell):
    """Every StoredHidden of a flop cell."""
    flop = cell.storage
    found = {}
    for pin, before, after in _edges(cell):
        moves = _moves(cell, before, after)
        if any(old != new for old, new in moves.values()):
            continue
        side = tuple((name, before[name]) for name in cell.inputs + [flop.state] if name != pin)
        found.setdefault((pin, side), set()).add(after[pin])
    states = []
    for (pin, side), edges in found.items():
        levels = dict(side)
        when_levels = [(name, levels[name]) for name in cell.inputs if name != pin]
        when_levels += [(output, function.evaluate(levels)) for output, function in cell.functions.items()]
        states.append(StoredHidden(pin, side, tuple(sorted(edges, reverse=True)), logic.when(when_levels),
                                   logic.sdf_cond(when_levels)))
    order = {pin: k for k, pin in enumerate(cell.inputs)}
    return sorted(states, key=lambda s: (order[s.pin], s.side))


def when_state(cell, levels):
    """A static state's when: every input, then every output's level."""
    pairs = [(pin, levels[pin]) for pin in cell.inputs]
    pairs += [(output, function.evaluate(levels)) for output, function in cell.functions.items()]
    return logic.when(pairs)

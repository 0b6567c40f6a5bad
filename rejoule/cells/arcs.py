from collections.abc import Iterable, Mapping
from dataclasses import dataclass
from itertools import product

import numpy as np

from ..liberty.writer import NEGATIVE_UNATE, NON_UNATE, POSITIVE_UNATE
from . import logic
from .logic import Function


Side = tuple[tuple[str, bool], ...]


class Sided:
    """The when and sdf_cond of a state's side levels."""

    @property
    def when(self) -> str:
        return logic.when(self.side)

    @property
    def sdf_cond(self) -> str:
        return logic.sdf_cond(self.side)


@dataclass(frozen=True, order=True)
class ArcState(Sided):
    pin: str
    output: str
    side: Side
    sense: str

    def __post_init__(self):
        if self.sense not in (POSITIVE_UNATE, NEGATIVE_UNATE):
            raise ValueError(f"arc {self.pin} -> {self.output} has a bad sense {self.sense!r}")

    @property
    def input_rise_gives(self) -> str:
        return "rise" if self.sense == POSITIVE_UNATE else "fall"


@dataclass(frozen=True, order=True)
class HiddenState(Sided):
    pin: str
    side: Side

    edges = (True, False)     # both edges of the pin leave the output still


@dataclass(frozen=True, order=True)
class ThreeStateState(Sided):
    """A pin and side state under which the pin enables and disables a three-state output.

    enable is the pin's level that enables the output, and driven is the level the output is then
    driven to.
    """
    pin: str
    output: str
    side: Side
    enable: bool
    driven: bool

    @property
    def enable_sense(self) -> str:
        return POSITIVE_UNATE if self.enable else NEGATIVE_UNATE

    @property
    def disable_sense(self) -> str:
        return NEGATIVE_UNATE if self.enable else POSITIVE_UNATE


def arc_states(inputs: Iterable[str], output: str, function: Function | str,
               three_state: Function | str | None = None) -> list[ArcState]:
    """Every side state that lets each pin switch the output, pins in the order given.

    Where the output has a three_state condition, the output must be enabled at both levels of
    the pin.
    """
    inputs, function = _checked(inputs, function)
    if output in inputs:
        raise ValueError(f"output {output} is also listed as an input in {inputs}")
    three_state = _checked(inputs, three_state)[1] if three_state is not None else None

    states = []
    for pin in inputs:
        for side in _sides(pin, inputs):
            if three_state is not None and any(_outputs(three_state, pin, side)):
                continue
            low, high = _outputs(function, pin, side)
            if low != high:
                sense = POSITIVE_UNATE if high else NEGATIVE_UNATE
                states.append(ArcState(pin, output, side, sense))
    return states


def three_state_states(inputs: Iterable[str], output: str, function: Function | str,
                       three_state: Function | str) -> list[ThreeStateState]:
    """Every side state under which a pin enables the output at one level and disables it at the
    other; the function must not change with the pin there."""
    inputs, function = _checked(inputs, function)
    three_state = _checked(inputs, three_state)[1]
    states = []
    for pin in inputs:
        for side in _sides(pin, inputs):
            low, high = _outputs(three_state, pin, side)
            if low == high:
                continue
            driven_low, driven_high = _outputs(function, pin, side)
            if driven_low != driven_high:
                raise ValueError(f'{pin} both enables {output} and changes "{function.text}" under '
                                 f"{logic.when(side) or 'every side state'}")
            states.append(ThreeStateState(pin, output, side, enable=low, driven=driven_low))
    return states


def timing_sense(states: Iterable[ArcState]) -> str:
    states = list(states)
    if not states:
        raise ValueError("no arc states to take a timing sense from")

    arcs = {(state.pin, state.output) for state in states}
    if len(arcs) > 1:
        raise ValueError(f"arc states belong to more than one arc: {sorted(arcs)}")

    senses = {state.sense for state in states}
    return senses.pop() if len(senses) == 1 else NON_UNATE


def hidden_states(inputs: Iterable[str], function: Function | str,
                  three_state: Function | str | None = None) -> list[HiddenState]:
    """Every side state under which a pin toggles and the output holds: it keeps its level, or,
    where it has a three_state condition, stays disabled."""
    inputs, function = _checked(inputs, function)
    three_state = _checked(inputs, three_state)[1] if three_state is not None else None
    states = []
    for pin in inputs:
        for side in _sides(pin, inputs):
            if three_state is not None:
                disabled = _outputs(three_state, pin, side)
                if all(disabled):
                    states.append(HiddenState(pin, side))
                    continue
                if any(disabled):
                    continue
            low, high = _outputs(function, pin, side)
            if low == high:
                states.append(HiddenState(pin, side))
    return states


def quiet_side(pin: str, inputs: Iterable[str], function: Function | str) -> Side | None:
    """First side state under which the pin does not switch the output, None if there is none."""
    inputs, function = _checked(inputs, function)
    if pin not in inputs:
        raise ValueError(f"pin {pin} is not among the inputs {inputs}")

    for side in _sides(pin, inputs):
        low, high = _outputs(function, pin, side)
        if low == high:
            return side
    return None


def input_states(inputs: Iterable[str]) -> list[Side]:
    inputs = _pin_list(inputs)
    return [tuple(zip(inputs, levels)) for levels in product((False, True), repeat=len(inputs))]


def _pin_list(inputs: Iterable[str]) -> tuple[str, ...]:
    if isinstance(inputs, str):
        raise ValueError(f"inputs must be a list of pin names, not the string {inputs!r}")
    inputs = tuple(inputs)
    repeated = sorted({pin for pin in inputs if inputs.count(pin) > 1})
    if repeated:
        raise ValueError(f"input pins {repeated} are listed more than once in {inputs}")
    return inputs


def _checked(inputs, function) -> tuple[tuple[str, ...], Function]:
    inputs = _pin_list(inputs)
    if isinstance(function, str):
        function = logic.parse(function)
    unknown = [name for name in function.inputs if name not in inputs]
    if unknown:
        raise ValueError(
            f'function "{function.text}" uses {unknown}, which are not inputs in {inputs}'
        )
    return inputs, function


def _sides(pin: str, inputs: tuple[str, ...]):
    others = [name for name in inputs if name != pin]
    for levels in product((False, True), repeat=len(others)):
        yield tuple(zip(others, levels))


def _outputs(function: Function, pin: str, side: Side) -> tuple[bool, bool]:
    levels = dict(side)
    levels[pin] = False
    low = function.evaluate(levels)
    levels[pin] = True
    return low, function.evaluate(levels)

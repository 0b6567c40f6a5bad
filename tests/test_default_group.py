import bisect

import numpy as np
import pytest

from rejoule.cells import characterise
from rejoule.cells.cell import load_cell
from rejoule.liberty import kit, tables, writer

DECK = "second_b1_fall_a21oi_1.sp"
CELL = "sg13g2_a21oi_1"

# point of the direct runs and its grid neighbours (ns, pF)
SLEW = 1.8371
LOAD = 0.0094
SLEWS = [1.263, 1.8852]
LOADS = [0.0066, 0.0122]

# deck names of the side states of B1
STATES = {"a1_not_a2": "A1&!A2", "not_a1_a2": "!A1&A2", "not_a1_not_a2": "!A1&!A2"}

# delay and transition bound of the project
SHARE = 0.05
FLOOR = 2e-12

# The check against the fastest-transition state only separates the two when their direct runs
# are more than 10% apart, taken on the smaller of the two.
APART = 0.10


@pytest.fixture(scope="module")
def b1_groups(tmp_path_factory):
    """The B1 to Y groups of a characterisation cut down to the grid cell around the point."""
    cell = load_cell(CELL, kit.corner("typ_1p20V_25C"))
    for axis, value, neighbours in ((cell.slews, SLEW, SLEWS), (cell.loads, LOAD, LOADS)):
        assert set(neighbours) <= set(axis), f"{neighbours} are not all in the full axis {axis}"
        index = bisect.bisect_right(axis, value)
        assert axis[index - 1:index + 1] == neighbours, (
            f"{value} lies between {axis[index - 1:index + 1]} of the full axis, not {neighbours}")
    cell.slews = SLEWS
    cell.loads = LOADS
    (data,), _ = characterise.characterise([cell], 2, tmp_path_factory.mktemp("build"))
    assert not data.misses, data.misses
    entries = writer.arc_groups(data)["B1", "Y"]
    assert sorted(entry["when"] for entry in entries) == sorted(["", *STATES.values()]), entries
    return entries


@pytest.fixture(scope="module")
def direct(deck_figures, tmp_path_factory):
    """Delay and fall transition (s) of each side state from the deck, keyed by its when."""
    values = deck_figures(DECK, tmp_path_factory.mktemp("second"))["second"]
    names = [f"{figure}_{state}" for state in STATES for figure in ("delay", "transition")]
    assert sorted(values) == sorted(names), f"{DECK} printed {values}"
    assert all(value > 0 for value in values.values()), values
    return {when: (values[f"delay_{state}"], values[f"transition_{state}"]) for state, when in STATES.items()}


def within(ours, second):
    return abs(ours - second) <= max(SHARE * abs(second), FLOOR)


def at_point(entry, name):
    return tables.interpolate(entry["tables"][name], SLEWS, SLEW, LOADS, LOAD)


def default_group(entries):
    (entry,) = [entry for entry in entries if not entry["when"]]
    return entry


def picoseconds(value):
    return f"{value * 1e12:.1f} ps"


def describe(direct):
    return ", ".join(f"{when} delay {picoseconds(delay)} fall_transition {picoseconds(transition)}"
                     for when, (delay, transition) in direct.items())


def test_default_fall_delay_second_opinion(b1_groups, direct):
    group = default_group(b1_groups)
    ours = at_point(group, "cell_fall")
    swapped = at_point(group, "cell_rise")
    slowest = max(direct, key=lambda when: direct[when][0])
    second = direct[slowest][0]
    numbers = (f"group without when: cell_fall {picoseconds(ours)}, cell_rise {picoseconds(swapped)} at "
               f"{SLEW} ns and {LOAD} pF; direct runs: {describe(direct)}; slowest {slowest}")

    assert within(ours, second), numbers
    assert not within(2 * ours, second), numbers
    assert not within(swapped, second), numbers


def test_default_fall_transition_second_opinion(b1_groups, direct):
    group = default_group(b1_groups)
    ours = at_point(group, "fall_transition")
    swapped = at_point(group, "rise_transition")
    states = {entry["when"]: at_point(entry, "fall_transition") for entry in b1_groups if entry["when"]}
    slowest = max(direct, key=lambda when: direct[when][0])
    fastest = min(direct, key=lambda when: direct[when][1])
    second, quick = direct[slowest][1], direct[fastest][1]
    numbers = (f"group without when: fall_transition {picoseconds(ours)}, rise_transition "
               f"{picoseconds(swapped)} at {SLEW} ns and {LOAD} pF; when groups: "
               + ", ".join(f"{when} {picoseconds(value)}" for when, value in states.items())
               + f"; direct runs: {describe(direct)}; slowest by delay {slowest}, fastest transition {fastest}")

    assert abs(second - quick) > APART * min(second, quick), numbers
    assert within(ours, second), numbers
    assert not within(ours, quick), numbers
    assert not within(2 * ours, second), numbers
    assert not within(swapped, second), numbers


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_default_transition_not_below_slowest(b1_groups, edge):
    group = default_group(b1_groups)
    states = [entry for entry in b1_groups if entry["when"]]
    delays = np.array([entry["tables"][f"cell_{edge}"] for entry in states])
    transitions = np.array([entry["tables"][f"{edge}_transition"] for entry in states])
    written = np.asarray(group["tables"][f"{edge}_transition"])

    below = []
    for i, j in np.ndindex(written.shape):
        slowest = int(np.argmax(delays[:, i, j]))
        if written[i, j] < transitions[slowest, i, j]:
            below.append(f"{SLEWS[i]} ns {LOADS[j]} pF: {picoseconds(written[i, j])} below "
                         f"{states[slowest]['when']} {picoseconds(transitions[slowest, i, j])}")
    assert not below, f"{edge}_transition of the group without when: " + "; ".join(below)

import numpy as np
import pytest

from rejoule.cells.arcs import (
    ArcState,
    HiddenState,
    arc_states,
    hidden_states,
    input_states,
    quiet_side,
    timing_sense,
)
from rejoule.cells.logic import LogicError, parse
from rejoule.liberty.tables import slowest

A21OI = ("A1", "A2", "B1")
A21OI_Y = "!((A1*A2)+B1)"
MUX2 = ("A0", "A1", "S")
MUX2_X = "(A0*!S)+(A1*S)"


def sides(states, pin):
    return [state.side for state in states if state.pin == pin]


def test_a21oi_arc_states():
    states = arc_states(A21OI, "Y", A21OI_Y)

    assert sides(states, "A1") == [(("A2", True), ("B1", False))]
    assert sides(states, "A2") == [(("A1", True), ("B1", False))]
    assert sides(states, "B1") == [
        (("A1", False), ("A2", False)),
        (("A1", False), ("A2", True)),
        (("A1", True), ("A2", False)),
    ]

    for pin in A21OI:
        assert timing_sense(state for state in states if state.pin == pin) == "negative_unate"

    first = states[0]
    assert first == ArcState("A1", "Y", (("A2", True), ("B1", False)), "negative_unate")
    assert first.when == "A2&!B1"
    assert first.sdf_cond == "(A2 == 1'b1 && B1 == 1'b0)"
    assert first.input_rise_gives == "fall"


def test_a21oi_hidden_states():
    assert hidden_states(A21OI, parse(A21OI_Y)) == [
        HiddenState("A1", (("A2", False), ("B1", False))),
        HiddenState("A1", (("A2", False), ("B1", True))),
        HiddenState("A1", (("A2", True), ("B1", True))),
        HiddenState("A2", (("A1", False), ("B1", False))),
        HiddenState("A2", (("A1", False), ("B1", True))),
        HiddenState("A2", (("A1", True), ("B1", True))),
        HiddenState("B1", (("A1", True), ("A2", True))),
    ]
    assert quiet_side("A1", A21OI, A21OI_Y) == (("A2", False), ("B1", False))
    assert quiet_side("B1", A21OI, A21OI_Y) == (("A1", True), ("A2", True))


def test_buf():
    states = arc_states(["A"], "X", "A")
    assert states == [ArcState("A", "X", (), "positive_unate")]
    assert states[0].when == ""
    assert states[0].sdf_cond == ""
    assert states[0].input_rise_gives == "rise"
    assert timing_sense(states) == "positive_unate"

    assert hidden_states(["A"], "A") == []
    assert quiet_side("A", ["A"], "A") is None


def test_xor2():
    states = arc_states(["A", "B"], "X", "(A^B)")
    assert sides(states, "A") == [(("B", False),), (("B", True),)]
    senses = [state.sense for state in states if state.pin == "A"]
    assert senses == ["positive_unate", "negative_unate"]
    assert timing_sense(state for state in states if state.pin == "A") == "non_unate"
    assert timing_sense(state for state in states if state.pin == "B") == "non_unate"

    assert hidden_states(["A", "B"], "(A^B)") == []
    assert quiet_side("A", ["A", "B"], "(A^B)") is None
    assert quiet_side("B", ["A", "B"], "(A^B)") is None


def test_mux2():
    states = arc_states(MUX2, "X", MUX2_X)
    assert sides(states, "A0") == [(("A1", False), ("S", False)), (("A1", True), ("S", False))]
    assert timing_sense(state for state in states if state.pin == "A0") == "positive_unate"
    assert sides(states, "S") == [(("A0", False), ("A1", True)), (("A0", True), ("A1", False))]
    assert timing_sense(state for state in states if state.pin == "S") == "non_unate"

    hidden = hidden_states(MUX2, MUX2_X)
    assert [state.side for state in hidden if state.pin == "A0"] == [
        (("A1", False), ("S", True)),
        (("A1", True), ("S", True)),
    ]
    assert quiet_side("A0", MUX2, MUX2_X) == (("A1", False), ("S", True))


def test_input_states():
    states = input_states(A21OI)
    assert len(states) == 8
    assert states[0] == (("A1", False), ("A2", False), ("B1", False))
    assert states[1] == (("A1", False), ("A2", False), ("B1", True))
    assert states[-1] == (("A1", True), ("A2", True), ("B1", True))
    assert input_states([]) == [()]


def test_inconsistent_pins():
    with pytest.raises(ValueError, match=r"uses \['B1'\]"):
        arc_states(["A1", "A2"], "Y", A21OI_Y)
    with pytest.raises(ValueError, match="more than once"):
        hidden_states(["A1", "A2", "A2", "B1"], A21OI_Y)
    with pytest.raises(ValueError, match="also listed as an input"):
        arc_states(A21OI, "B1", A21OI_Y)
    with pytest.raises(ValueError, match="not among the inputs"):
        quiet_side("C1", A21OI, A21OI_Y)
    with pytest.raises(LogicError, match="never closed"):
        arc_states(A21OI, "Y", "!((A1*A2)+B1")


def test_timing_sense_rejects():
    with pytest.raises(ValueError, match="no arc states"):
        timing_sense([])
    with pytest.raises(ValueError, match="more than one arc"):
        timing_sense(arc_states(A21OI, "Y", A21OI_Y))
    with pytest.raises(ValueError, match="bad sense"):
        ArcState("A", "X", (), "unate")


def test_slowest_both_orders():
    first, second = arc_states(["A", "B"], "X", "(A^B)")[:2]
    delay = {first: np.array([[3.0, 1.0], [5.0, 2.0]]), second: np.array([[2.0, 4.0], [1.0, 6.0]])}
    slew = {
        first: np.array([[30.0, 10.0], [50.0, 20.0]]),
        second: np.array([[20.0, 40.0], [10.0, 60.0]]),
    }

    worst, worst_slew, chosen = slowest(delay, slew)
    np.testing.assert_array_equal(worst, [[3.0, 4.0], [5.0, 6.0]])
    np.testing.assert_array_equal(worst_slew, [[30.0, 40.0], [50.0, 60.0]])
    assert chosen.tolist() == [[first, second], [first, second]]

    swapped = slowest(dict(reversed(delay.items())), dict(reversed(slew.items())))
    np.testing.assert_array_equal(swapped[0], worst)
    np.testing.assert_array_equal(swapped[1], worst_slew)
    assert swapped[2].tolist() == chosen.tolist()


def test_slowest_tie_goes_to_first():
    delay = {"low": np.array([1.0, 2.0]), "high": np.array([1.0, 2.0])}
    slew = {"low": np.array([10.0, 20.0]), "high": np.array([11.0, 21.0])}
    _, worst_slew, chosen = slowest(delay, slew)
    assert chosen.tolist() == ["low", "low"]
    np.testing.assert_array_equal(worst_slew, [10.0, 20.0])


def test_slowest_rejects():
    good = np.array([1.0, 2.0])
    with pytest.raises(ValueError, match="no states"):
        slowest({}, {})
    with pytest.raises(ValueError, match="do not match"):
        slowest({"a": good, "b": np.array([1.0, 2.0, 3.0])}, {"a": good, "b": good})
    with pytest.raises(ValueError, match="do not match"):
        slowest({"a": good}, {"a": np.array([[1.0, 2.0]])})
    with pytest.raises(ValueError, match="delay table holds NaN"):
        slowest({"a": good, "b": np.array([np.nan, 1.0])}, {"a": good, "b": good})
    with pytest.raises(ValueError, match="slew table holds NaN"):
        slowest({"a": good}, {"a": np.array([1.0, np.nan])})
    with pytest.raises(ValueError, match="different states"):
        slowest({"a": good, "b": good}, {"a": good, "c": good})

from itertools import product

import pytest

from rejoule.cells.logic import LogicError, parse, sdf_cond, when


def truth_table(text, names):
    function = parse(text)
    rows = product((False, True), repeat=len(names))
    return [function.evaluate(dict(zip(names, row))) for row in rows]


def reference(rule, count):
    return [rule(*row) for row in product((False, True), repeat=count)]


def test_kit_functions():
    a21oi = parse("!((A1*A2)+B1)")
    assert a21oi.text == "!((A1*A2)+B1)"
    assert a21oi.inputs == ("A1", "A2", "B1")
    assert truth_table("!((A1*A2)+B1)", ["A1", "A2", "B1"]) == reference(
        lambda a1, a2, b1: not ((a1 and a2) or b1), 3
    )

    assert parse("A").inputs == ("A",)
    assert truth_table("A", ["A"]) == [False, True]
    assert truth_table("(A*B)+(C*D)", ["A", "B", "C", "D"]) == reference(
        lambda a, b, c, d: (a and b) or (c and d), 4
    )
    assert truth_table("!(A^B)", ["A", "B"]) == [True, False, False, True]


def test_inputs_in_order_of_first_appearance():
    assert parse("(!S*A0)+(S*A1)").inputs == ("S", "A0", "A1")
    assert parse("0").inputs == ()


def test_operator_spellings():
    both = [False, False, False, True]
    assert truth_table("A*B", ["A", "B"]) == both
    assert truth_table("A&B", ["A", "B"]) == both
    assert truth_table("A B", ["A", "B"]) == both
    assert truth_table("(A)(B)", ["A", "B"]) == both

    either = [False, True, True, True]
    assert truth_table("A+B", ["A", "B"]) == either
    assert truth_table("A|B", ["A", "B"]) == either

    assert truth_table("!A", ["A"]) == [True, False]
    assert truth_table("A'", ["A"]) == [True, False]
    assert truth_table("(A+B)'", ["A", "B"]) == [True, False, False, False]
    assert truth_table("A''", ["A"]) == [False, True]

    assert parse("0").evaluate({}) is False
    assert parse("1").evaluate({}) is True


def test_precedence():
    names = ["A", "B", "C"]
    assert truth_table("A+B*C", names) == reference(lambda a, b, c: a or (b and c), 3)
    assert truth_table("A*B^C", names) == reference(lambda a, b, c: a and (b != c), 3)
    assert truth_table("A^B+C", names) == reference(lambda a, b, c: (a != b) or c, 3)
    assert truth_table("!A*B", ["A", "B"]) == reference(lambda a, b: (not a) and b, 2)
    assert truth_table("A B'+C", names) == reference(lambda a, b, c: (a and not b) or c, 3)


@pytest.mark.parametrize(
    "text, words",
    [
        ("(A*B", ['"(" is never closed', "column 1"]),
        ("!((A1*A2)+B1", ['"(" is never closed', "column 2"]),
        ("A*B)", ['")" has no opening', "column 4"]),
        ("A#B", ['unknown character "#"', "column 2"]),
        ("", ["is empty"]),
        ("   ", ["is empty"]),
        ("A*", ['operator "*" has no right operand', "column 2"]),
        ("A+!", ['operator "!" has no right operand', "column 3"]),
        ("+A", ['operator "+" has no left operand', "column 1"]),
        ("A^^B", ['operator "^" has no right operand', "column 2"]),
        ("()", ["empty parentheses", "column 2"]),
        ("A*2", ['bad constant "2"', "column 3"]),
    ],
)
def test_garbled(text, words):
    with pytest.raises(LogicError) as caught:
        parse(text)
    message = str(caught.value)
    assert f'"{text}"' in message
    for word in words:
        assert word in message


def test_missing_input():
    with pytest.raises(LogicError, match="must be a string"):
        parse(None)

    with pytest.raises(LogicError, match="needs a value for A2"):
        parse("A1*A2").evaluate({"A1": True})


def test_bad_level():
    with pytest.raises(LogicError, match="level of A"):
        parse("A").evaluate({"A": "0"})
    with pytest.raises(LogicError, match="level of A"):
        parse("A").evaluate({"A": 2})


def test_when_and_sdf_cond():
    assignment = {"A1": True, "A2": False}
    assert when(assignment) == "A1&!A2"
    assert sdf_cond(assignment) == "(A1 == 1'b1 && A2 == 1'b0)"

    swapped = (("A2", False), ("A1", True))
    assert when(swapped) == "!A2&A1"
    assert sdf_cond(swapped) == "(A2 == 1'b0 && A1 == 1'b1)"

    assert when({}) == ""
    assert sdf_cond(()) == ""


def test_when_garbled_assignment():
    with pytest.raises(LogicError, match="level of A1"):
        when({"A1": 2})
    with pytest.raises(LogicError, match="bad pin"):
        sdf_cond({"A 1": True})
    with pytest.raises(LogicError, match="not a"):
        when(["A1"])

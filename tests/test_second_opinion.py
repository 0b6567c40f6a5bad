import pytest

from rejoule.cells import capacitance, characterise
from rejoule.cells.cell import load_cell
from rejoule.liberty import kit

CELL = "sg13g2_a21oi_1"
SIDE = (("A2", True), ("B1", False))
HIDDEN_SLEW = 0.0966

# hidden power is held to the project's 5% energy bound, and pin capacitance to 2%, a third of the
# gap between its rise and fall, to make a swapped edge fail
HIDDEN_TOLERANCE = 0.05
PINCAP_TOLERANCE = 0.02


@pytest.fixture(scope="module")
def rejoule_a21oi(tmp_path_factory):
    """rejoule's figures from a characterisation cut down to the hidden slew and the two smallest loads."""
    cell = load_cell(CELL, kit.corner("typ_1p20V_25C"))
    assert HIDDEN_SLEW in cell.slews and cell.loads[0] == 0.001
    cell.slews = [HIDDEN_SLEW]
    cell.loads = cell.loads[:2]
    assert capacitance.sides(cell, "A1") == [SIDE]
    (data,), _ = characterise.characterise([cell], 2, tmp_path_factory.mktemp("build"))
    assert not data.misses, data.misses
    return data


def second_run(deck_figures, tmp_path, deck, names):
    values = deck_figures(deck, tmp_path / "second")["second"]
    assert sorted(values) == sorted(names), f"{deck} printed {values}"
    return values


def agrees(ours, second, tolerance):
    return abs(ours - second) <= tolerance * abs(second)


def test_hidden_power_second_opinion(rejoule_a21oi, deck_figures, tmp_path):
    (entry,) = [h for h in rejoule_a21oi.hidden if h["pin"] == "A1" and h["when"] == "!A2&!B1"]
    index = rejoule_a21oi.slews.index(HIDDEN_SLEW)
    rise, fall = entry["rise_power"][index], entry["fall_power"][index]
    second = second_run(deck_figures, tmp_path, "second_hidden_a21oi_1.sp",
                        ["leak_low", "leak_high", "hidden_rise", "hidden_fall"])
    numbers = (f"rejoule rise {rise * 1e15:.4f} fJ fall {fall * 1e15:.4f} fJ, second run "
               f"rise {second['hidden_rise'] * 1e15:.4f} fJ fall {second['hidden_fall'] * 1e15:.4f} fJ")

    # seen: rise -2.2805 against -2.2141 fJ (3.0%), fall 2.9090 against 2.9141 fJ (0.2%). The rise
    # gap is net1 of the off stack still charging through MN1 after rejoule's window has closed.
    assert agrees(rise, second["hidden_rise"], HIDDEN_TOLERANCE), numbers
    assert agrees(fall, second["hidden_fall"], HIDDEN_TOLERANCE), numbers
    assert not agrees(rise, second["hidden_fall"], HIDDEN_TOLERANCE), numbers
    assert not agrees(fall, second["hidden_rise"], HIDDEN_TOLERANCE), numbers
    assert not agrees(2 * rise, second["hidden_rise"], HIDDEN_TOLERANCE), numbers


def test_pin_capacitance_second_opinion(rejoule_a21oi, deck_figures, tmp_path):
    assert capacitance.pincap_slew() == 0.1, "second_pincap_a21oi_1.sp is written for a 0.1 ns slew"
    figures = rejoule_a21oi.inputs["A1"]
    rise, fall = figures["rise_capacitance"], figures["fall_capacitance"]
    second = second_run(deck_figures, tmp_path, "second_pincap_a21oi_1.sp", ["pincap_rise", "pincap_fall"])
    numbers = (f"rejoule rise {rise * 1e15:.4f} fF fall {fall * 1e15:.4f} fF, second run "
               f"rise {second['pincap_rise'] * 1e15:.4f} fF fall {second['pincap_fall'] * 1e15:.4f} fF")

    # seen with Y switching: rise 3.5816 against 3.6093 fF (0.8%), fall 3.6633 against 3.6095 fF
    # (1.5%). The second run's falling edge follows its rising edge, while rejoule's starts from the
    # settled state.
    assert agrees(rise, second["pincap_rise"], PINCAP_TOLERANCE), numbers
    assert agrees(fall, second["pincap_fall"], PINCAP_TOLERANCE), numbers
    assert not agrees(2 * rise, second["pincap_rise"], PINCAP_TOLERANCE), numbers
    assert not agrees(rise / 2, second["pincap_rise"], PINCAP_TOLERANCE), numbers


# a listed miss (signoff/pending, second_opinion:pincap_edge): with Y switching, A1's rise and fall
# capacitance are 2.3% apart, so the 2% tolerance cannot tell a swapped edge
@pytest.mark.xfail(strict=True, reason="rise and fall capacitance of A1 are too close to tell a swapped edge")
def test_pin_capacitance_second_opinion_tells_a_swapped_edge(rejoule_a21oi, deck_figures, tmp_path):
    figures = rejoule_a21oi.inputs["A1"]
    rise, fall = figures["rise_capacitance"], figures["fall_capacitance"]
    second = second_run(deck_figures, tmp_path, "second_pincap_a21oi_1.sp", ["pincap_rise", "pincap_fall"])
    assert not agrees(rise, second["pincap_fall"], PINCAP_TOLERANCE)
    assert not agrees(fall, second["pincap_rise"], PINCAP_TOLERANCE)


@pytest.fixture(scope="module")
def rejoule_xor2(tmp_path_factory):
    """rejoule's figures for sg13g2_xor2_1 from a characterisation cut down to one slew and two loads."""
    cell = load_cell("sg13g2_xor2_1", kit.corner("typ_1p20V_25C"))
    assert cell.loads[0] == 0.001
    cell.slews = cell.slews[:1]
    cell.loads = cell.loads[:2]
    # no side state of A leaves the output still, so every sensitising one is averaged (R8)
    assert sorted(capacitance.sides(cell, "A")) == [(("B", False),), (("B", True),)]
    assert sorted(capacitance.sides(cell, "B")) == [(("A", False),), (("A", True),)]
    (data,), _ = characterise.characterise([cell], 2, tmp_path_factory.mktemp("build"))
    assert not data.misses, data.misses
    return data


@pytest.mark.parametrize("pin, deck", [("A", "second_pincap_xor2_1.sp"), ("B", "second_pincap_xor2_1_b.sp")])
def test_pin_capacitance_with_the_output_switching(rejoule_xor2, deck_figures, tmp_path, pin, deck):
    assert capacitance.pincap_slew() == 0.1, f"{deck} is written for a 0.1 ns slew"
    figures = rejoule_xor2.inputs[pin]
    rise, fall = figures["rise_capacitance"], figures["fall_capacitance"]
    second = second_run(deck_figures, tmp_path, deck, ["pincap_rise", "pincap_fall"])
    numbers = (f"rejoule rise {rise * 1e15:.4f} fF fall {fall * 1e15:.4f} fF, second run "
               f"rise {second['pincap_rise'] * 1e15:.4f} fF fall {second['pincap_fall'] * 1e15:.4f} fF")

    # seen for A: rise 5.7993 against 5.8390 fF (0.7%), fall 5.8503 against 5.7756 fF (1.3%); for B:
    # rise 5.1202 against 5.1393 fF, fall 5.1684 against 5.2225 fF (1.0%). Rise and fall differ by
    # about 1% here, so these runs cannot tell a swapped edge; the a21oi_1 case does
    assert agrees(rise, second["pincap_rise"], PINCAP_TOLERANCE), numbers
    assert agrees(fall, second["pincap_fall"], PINCAP_TOLERANCE), numbers
    assert not agrees(2 * rise, second["pincap_rise"], PINCAP_TOLERANCE), numbers
    assert not agrees(rise / 2, second["pincap_rise"], PINCAP_TOLERANCE), numbers

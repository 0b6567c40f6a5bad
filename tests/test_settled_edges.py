import pytest

from rejoule.cells import characterise
from rejoule.cells.cell import load_cell
from rejoule.liberty import kit

CELL = "sg13g2_a21oi_1"
PIN = "B1"
WHEN = "A1&A2"
SLEW = 0.0186

# energy bound of the project, 5% or 0.2 fJ, whichever is larger
RELATIVE = 0.05
ABSOLUTE = 0.2e-15

# the project's flatness bound on the drift of an energy over the 0.2 ns after its window, and the
# same 0.01 fJ for two runs of one edge that differ only in step control
FLAT = 0.01e-15
SETTLED_BAND = 1e-3      # V from the .op that a node must reach before the falling edge


@pytest.fixture(scope="module")
def rejoule_b1(tmp_path_factory):
    """rejoule's hidden energies of B1 under A1&A2 at the fastest slew, from a cut-down run."""
    cell = load_cell(CELL, kit.corner("typ_1p20V_25C"))
    assert cell.slews[0] == SLEW and cell.loads[0] == 0.001
    cell.slews = [SLEW]
    cell.loads = cell.loads[:2]
    (data,), _ = characterise.characterise([cell], 2, tmp_path_factory.mktemp("build"))
    assert not data.misses, data.misses
    (entry,) = [h for h in data.hidden if h["pin"] == PIN and h["when"] == WHEN]
    index = data.slews.index(SLEW)
    return entry["rise_power"][index], entry["fall_power"][index]


def deck_values(deck_figures, folder, deck, names, drifts):
    values = deck_figures(deck, folder)
    assert sorted(values["second"]) == sorted(names), f"{deck} printed {values}"
    assert sorted(values["flat"]) == sorted(drifts), f"{deck} printed {values}"
    return values["second"], values["flat"]


@pytest.fixture(scope="module")
def settled(deck_figures, tmp_path_factory):
    return deck_values(deck_figures, tmp_path_factory.mktemp("settled"), "second_settled_b1_a21oi_1.sp",
                       ["leak_low", "leak_high", "hidden_rise", "hidden_fall"],
                       ["hidden_rise", "hidden_fall"])


@pytest.fixture(scope="module")
def history(deck_figures, tmp_path_factory):
    return deck_values(deck_figures, tmp_path_factory.mktemp("history"), "history_b1_a21oi_1.sp",
                       ["leak_low", "leak_high", "net2_op_high", "net2_before_2ns", "net2_before_long",
                        "node_error_long", "fall_2ns", "fall_2ns_grid", "fall_long"],
                       ["fall_long"])


def agrees(ours, second):
    return abs(ours - second) <= max(RELATIVE * abs(second), ABSOLUTE)


def fj(value):
    return f"{value * 1e15:.4f} fJ"


def test_settled_edges_second_opinion(rejoule_b1, settled):
    rise, fall = rejoule_b1
    second, drift = settled
    second_rise, second_fall = second["hidden_rise"], second["hidden_fall"]
    numbers = (f"rejoule rise {fj(rise)} fall {fj(fall)} sum {fj(rise + fall)}, settled edges "
               f"rise {fj(second_rise)} fall {fj(second_fall)} sum {fj(second_rise + second_fall)}")

    assert abs(drift["hidden_rise"]) < FLAT and abs(drift["hidden_fall"]) < FLAT, drift

    # seen: rise -0.4634 against -0.4629 fJ, fall 1.1649 against 1.2207 fJ, sum 0.7015 against
    # 0.7577 fJ. The gap is net2 still creeping between rejoule's close and the deck's fixed 5 ns.
    # Back-to-back edges gave a fall of 0.4630 fJ and a sum of -0.0004 fJ, because the falling
    # edge started where the rising edge had left net2 (0.47 V instead of 1.17 V).
    assert agrees(rise + fall, second_rise + second_fall), numbers
    assert agrees(rise, second_rise), numbers
    assert agrees(fall, second_fall), numbers

    # every settled figure is larger than 0.2 fJ, so each fails at twice its value. A swapped edge
    # leaves the sum as it is, so the sum has no swapped-edge check.
    assert not agrees(rise, second_fall), numbers
    assert not agrees(fall, second_rise), numbers
    assert not agrees(2 * rise, second_rise), numbers
    assert not agrees(2 * fall, second_fall), numbers
    assert not agrees(2 * (rise + fall), second_rise + second_fall), numbers


def test_hold_history(history, settled):
    values, drift = history
    numbers = (f"fall after 2 ns {fj(values['fall_2ns'])} (with the long run's step control "
               f"{fj(values['fall_2ns_grid'])}), after the long hold {fj(values['fall_long'])}, "
               f"settled {fj(settled[0]['hidden_fall'])}; net2 before the edge "
               f"{values['net2_before_2ns']:.4f} V and {values['net2_before_long']:.6f} V, "
               f".op {values['net2_op_high']:.6f} V")

    assert values["node_error_long"] < SETTLED_BAND, numbers
    assert abs(drift["fall_long"]) < FLAT, numbers
    assert abs(values["fall_2ns_grid"] - values["fall_2ns"]) < FLAT, numbers
    assert abs(values["fall_long"] - settled[0]["hidden_fall"]) < FLAT, numbers

    # seen: 0.4630 fJ after 2 ns against 1.2210 fJ after 200 us
    assert abs(values["fall_2ns"] - values["fall_long"]) > ABSOLUTE, numbers


def test_fall_power_after_long_hold(rejoule_b1, history):
    rise, fall = rejoule_b1
    values, _ = history
    numbers = (f"rejoule fall {fj(fall)}, after a 2 ns hold {fj(values['fall_2ns'])}, "
               f"after the long hold {fj(values['fall_long'])}")

    # seen: 1.1649 fJ; back-to-back edges gave 0.4630 fJ, which matches the 2 ns hold
    assert agrees(fall, values["fall_long"]), numbers
    assert not agrees(fall, values["fall_2ns"]), numbers
    assert not agrees(2 * fall, values["fall_long"]), numbers
    assert not agrees(rise, values["fall_long"]), numbers

import math

import pytest

from rejoule.cells import arcs
from rejoule.cells.cell import load_cell
from rejoule.checks import invariants
from rejoule.checks.invariants import InvariantError, load_check, rc_energy_check
from rejoule.liberty import kit

CAP = invariants.RC_CAP
VDD = invariants.RC_VDD
CV2 = CAP * VDD ** 2

LOW = 0.001e-12
HIGH = 0.3e-12
SWING = (HIGH - LOW) * VDD ** 2


# rc invariant

def test_rc_energy_simulated(tmp_path):
    energies = invariants.rc_energies(tmp_path / "build", jobs=2)
    listing = ", ".join(f"{r:g} ohm {e / CV2 - 1:+.4%}" for r, e in energies.items())

    assert sorted(energies) == sorted(invariants.RESISTANCES), listing
    worst, resistance = rc_energy_check(energies, CAP, VDD)
    assert abs(worst) <= invariants.RC_LIMIT, listing


@pytest.mark.parametrize("ratio, passes", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_rc_check_limit(ratio, passes):
    energies = {10.0: CV2, 1e3: ratio * CV2, 1e6: CV2}
    if passes:
        assert rc_energy_check(energies, CAP, VDD) == (pytest.approx(ratio - 1), 1e3)
    else:
        with pytest.raises(InvariantError, match="at 1000 ohm"):
            rc_energy_check(energies, CAP, VDD)


def test_rc_check_picks_worst_in_both_orders():
    assert rc_energy_check({10.0: 1.002 * CV2, 1e6: 0.995 * CV2}, CAP, VDD) == (pytest.approx(-0.005), 1e6)
    assert rc_energy_check({10.0: 0.995 * CV2, 1e6: 1.002 * CV2}, CAP, VDD) == (pytest.approx(-0.005), 10.0)
    assert rc_energy_check({1e6: 1.004 * CV2, 10.0: 0.998 * CV2}, CAP, VDD) == (pytest.approx(0.004), 1e6)


@pytest.mark.parametrize("energies, message", [
    ({}, "no resistances"),
    ({10.0: CV2, 1e3: math.nan}, "1000 ohm is nan"),
    ({10.0: None}, "not a number"),
    ({10.0: "28.8f"}, "not a number"),
])
def test_rc_check_rejects_bad_input(energies, message):
    with pytest.raises(InvariantError, match=message):
        rc_energy_check(energies, CAP, VDD)


def test_rc_check_rejects_bad_capacitance():
    with pytest.raises(InvariantError, match="capacitance is nan"):
        rc_energy_check({10.0: CV2}, math.nan, VDD)


# load invariant

def test_load_invariant_buf_8(tmp_path):
    cell = load_cell("sg13g2_buf_8", kit.corner("typ_1p20V_25C"))
    (state,) = arcs.arc_states(cell.inputs, "X", cell.functions["X"])
    rise_powers, supplies = invariants.arc_load_energies(cell, state, 0.0186e-9, [LOW, HIGH], 2, tmp_path / "build")
    numbers = (f"rise_power {rise_powers[LOW] * 1e15:.3f} and {rise_powers[HIGH] * 1e15:.3f} fJ, "
               f"supply {supplies[LOW] * 1e15:.3f} and {supplies[HIGH] * 1e15:.3f} fJ")

    shift, error = load_check(rise_powers, supplies, VDD)
    assert abs(shift) < invariants.LOAD_LIMIT, numbers
    assert abs(error) <= invariants.LOAD_LIMIT, numbers


def loads_case(shift, supply_ratio, reverse=False):
    rise = {LOW: 20e-15, HIGH: 20e-15 + shift * SWING}
    supply = {LOW: 22e-15, HIGH: 22e-15 + supply_ratio * SWING}
    if reverse:
        rise, supply = dict(reversed(rise.items())), dict(reversed(supply.items()))
    return rise, supply


@pytest.mark.parametrize("shift, supply_ratio, failure", [
    (0.0499, 1.0, None),
    (0.0501, 1.0, "rise_power moves by \\+5.01%"),
    (-0.0501, 1.0, "rise_power moves by -5.01%"),
    (0.0, 1.0499, None),
    (0.0, 1.0501, "misses dC VDD\\^2 by \\+5.01%"),
    (0.0, 0.9499, "misses dC VDD\\^2 by -5.01%"),
    (1.0, 1.0, "rise_power moves by \\+100.00%"),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_load_check_limits(shift, supply_ratio, failure, reverse):
    rise, supply = loads_case(shift, supply_ratio, reverse)
    if failure is None:
        assert load_check(rise, supply, VDD) == (pytest.approx(shift), pytest.approx(supply_ratio - 1))
    else:
        with pytest.raises(InvariantError, match=failure):
            load_check(rise, supply, VDD)


def test_load_check_is_independent_of_load_order():
    rise = {HIGH: 23e-15, LOW: 21e-15}
    supply = {HIGH: 22e-15 + 1.01 * SWING, LOW: 22e-15}
    shift, error = load_check(rise, supply, VDD)
    assert shift == pytest.approx(2e-15 / SWING)
    assert error == pytest.approx(0.01)

    # a rise_power that falls with load is judged by its size
    shift, _ = load_check({HIGH: 21e-15, LOW: 23e-15}, supply, VDD)
    assert shift == pytest.approx(-2e-15 / SWING)


@pytest.mark.parametrize("rise, supply, message", [
    ({LOW: 20e-15}, {LOW: 22e-15}, "exactly two loads, got 1"),
    ({LOW: 20e-15, HIGH: 21e-15, 0.1e-12: 20e-15}, {LOW: 22e-15, HIGH: 450e-15}, "exactly two loads, got 3"),
    ({LOW: 20e-15, HIGH: 21e-15}, {LOW: 22e-15, 0.2e-12: 450e-15}, "supply energies are at"),
    ({LOW: 20e-15, HIGH: math.nan}, {LOW: 22e-15, HIGH: 450e-15}, "rise_power at 3e-13 F is nan"),
    ({LOW: 20e-15, HIGH: 21e-15}, {LOW: None, HIGH: 450e-15}, "not a number"),
    ({}, {}, "exactly two loads, got 0"),
])
def test_load_check_rejects_bad_input(rise, supply, message):
    with pytest.raises(InvariantError, match=message):
        load_check(rise, supply, VDD)

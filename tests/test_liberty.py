import copy

import numpy as np
import pytest
from liberty.parser import parse_liberty

from rejoule.cells.characterise import CellData
from rejoule.liberty import kit, writer

SLEWS = [0.02, 0.1, 0.5]
LOADS = [0.001, 0.3]
NS, FJ = 1e-9, 1e-15


def table(base, scale=NS):
    return (np.array([[1.0, 2.0], [3.0, 4.0], [5.0, 6.0]]) * base * scale).tolist()


def state(pin, side, delay, energy, sense="negative_unate"):
    when = "&".join(name if level else f"!{name}" for name, level in side)
    return {"pin": pin, "output": "Y", "side": [list(s) for s in side], "when": when,
            "sdf_cond": "(" + " && ".join(f"{n} == 1'b{int(v)}" for n, v in side) + ")", "sense": sense,
            "tables": {"cell_rise": table(delay), "rise_transition": table(delay / 2),
                       "cell_fall": table(delay), "fall_transition": table(delay / 2),
                       "rise_power": table(energy, FJ), "fall_power": table(energy, FJ)}}


def cell_data():
    data = CellData("sg13g2_test_1", "typ_1p20V_25C", 1.2, 9.072, SLEWS, LOADS, {"Y": "!(A&B)"})
    data.inputs = {"A": {"rise_capacitance": 2e-15, "fall_capacitance": 3e-15},
                   "B": {"rise_capacitance": 2.5e-15, "fall_capacitance": 2.5e-15}}
    first = state("B", [("A", True)], 0.05, 4.0)
    second = state("B", [("A", False)], 0.05, 8.0)
    # the first state is slower on the first slew row, the second on the others
    second["tables"]["cell_rise"][0] = [v * 0.5 for v in second["tables"]["cell_rise"][0]]
    second["tables"]["cell_rise"][1] = [v * 2.0 for v in second["tables"]["cell_rise"][1]]
    second["tables"]["cell_rise"][2] = [v * 2.0 for v in second["tables"]["cell_rise"][2]]
    data.arcs = [state("A", [("B", True)], 0.04, 3.0), first, second]
    data.hidden = [{"pin": "A", "side": [["B", False]], "when": "!B",
                    "rise_power": [-1e-15, -0.5e-15, 0.2e-15], "fall_power": [2e-15, 2.5e-15, 3e-15]}]
    data.leakage = [{"when": "!A&!B", "value": 80e-12}, {"when": "!A&B", "value": 100e-12},
                    {"when": "A&!B", "value": 90e-12}, {"when": "A&B", "value": 70e-12}]
    return data


@pytest.fixture(scope="module")
def corner():
    return kit.corner("typ_1p20V_25C")


@pytest.fixture(scope="module")
def library(corner):
    text = writer.merge(writer.header(corner, SLEWS, LOADS), [writer.cell_group(cell_data())])
    return text, parse_liberty(text)


def groups(parent, kind, **attributes):
    found = []
    for group in parent.get_groups(kind):
        if all(str(group[key]).strip('"') == value for key, value in attributes.items()):
            found.append(group)
    return found


def test_header_keeps_the_shipped_units_and_thresholds(library, corner):
    _, lib = library
    assert lib.args[0] == "rejoule_sg13g2_typ_1p20V_25C"
    for name in ("time_unit", "leakage_power_unit", "slew_derate_from_library", "nom_voltage",
                 "slew_lower_threshold_pct_rise", "output_threshold_pct_fall"):
        assert str(lib[name]) == corner.header[name]
    assert [g.args[0] for g in lib.get_groups("operating_conditions")] == ["typ_1p20V_25C"]


def test_tables_read_back_in_library_units(library):
    _, lib = library
    cell = lib.get_group("cell", "sg13g2_test_1")
    output = groups(cell, "pin")[-1]
    timing = [t for t in output.get_groups("timing") if str(t["related_pin"]) == '"A"']
    assert len(timing) == 1 and "when" not in [a.name for a in timing[0].attributes]
    values = timing[0].get_groups("cell_rise")[0].get_array("values")
    assert values == pytest.approx(np.array(table(0.04)) / NS)
    power = [p for p in output.get_groups("internal_power") if str(p["related_pin"]) == '"A"'][0]
    assert power.get_groups("rise_power")[0].get_array("values") == pytest.approx(np.array(table(3.0, FJ)) * 1e12)
    assert float(cell["area"]) == 9.072
    assert float(cell["cell_leakage_power"]) == pytest.approx(85.0)


def test_pin_with_several_states_gets_when_groups_and_a_slowest_default(library):
    _, lib = library
    output = groups(lib.get_group("cell", "sg13g2_test_1"), "pin")[-1]
    timing = [t for t in output.get_groups("timing") if str(t["related_pin"]) == '"B"']
    whens = sorted(str(t["when"]).strip('"') for t in timing if "when" in [a.name for a in t.attributes])
    assert whens == ["!A", "A"]
    default = [t for t in timing if "when" not in [a.name for a in t.attributes]][0]
    rise = default.get_groups("cell_rise")[0].get_array("values")
    first, second = np.array(table(0.05)) / NS, np.array(table(0.05)) / NS
    second[0] *= 0.5
    second[1:] *= 2.0
    assert rise == pytest.approx(np.maximum(first, second))
    power = [p for p in output.get_groups("internal_power")
             if str(p["related_pin"]) == '"B"' and "when" not in [a.name for a in p.attributes]][0]
    assert power.get_groups("fall_power")[0].get_array("values") == pytest.approx(np.array(table(6.0, FJ)) * 1e12)


def test_hidden_power_and_leakage_states(library):
    _, lib = library
    cell = lib.get_group("cell", "sg13g2_test_1")
    pin_a = [p for p in cell.get_groups("pin") if p.args[0] == "A"][0]
    (hidden,) = pin_a.get_groups("internal_power")
    assert str(hidden["when"]) == '"!B"'
    assert hidden.get_groups("rise_power")[0].get_array("values")[0] == pytest.approx([-1e-3, -0.5e-3, 0.2e-3])
    leakage = {str(g["when"]).strip('"'): float(g["value"]) for g in cell.get_groups("leakage_power")}
    assert leakage == pytest.approx({"!A&!B": 80.0, "!A&B": 100.0, "A&!B": 90.0, "A&B": 70.0})
    assert float(pin_a["rise_capacitance"]) == pytest.approx(0.002)
    assert float(pin_a["capacitance"]) == pytest.approx(0.0025)


@pytest.mark.parametrize("rise, fall", [(-5.0, 4.9), (4.9, -5.0), (-2.0, 2.0)])
def test_rise_plus_fall_not_positive_stops_the_write(rise, fall):
    data = cell_data()
    broken = data.arcs[0]["tables"]
    broken["rise_power"][2][1] = rise * FJ
    broken["fall_power"][2][1] = fall * FJ
    with pytest.raises(writer.WriteError, match=r"arc A to Y: rise_power plus fall_power is .* at 0.5 ns and 0.3 pF"):
        writer.cell_group(data)


def test_positive_sum_rule_names_the_worst_point_in_both_orders():
    for worst, other in (((1, 0), (2, 1)), ((2, 1), (1, 0))):
        data = cell_data()
        tables = data.arcs[0]["tables"]
        tables["fall_power"] = [[1 * FJ] * len(LOADS) for _ in SLEWS]
        tables["rise_power"][worst[0]][worst[1]] = -9 * FJ
        tables["rise_power"][other[0]][other[1]] = -7 * FJ
        with pytest.raises(writer.WriteError, match=f"at {SLEWS[worst[0]]:g} ns and {LOADS[worst[1]]:g} pF"):
            writer.cell_group(data)


def test_negative_hidden_power_is_written():
    data = cell_data()
    data.hidden[0]["rise_power"] = [-3e-15] * 3
    assert "-0.003" in writer.cell_group(data)


def test_header_without_a_needed_attribute_stops(corner):
    broken = copy.copy(corner)
    broken.header = {k: v for k, v in corner.header.items() if k != "slew_derate_from_library"}
    with pytest.raises(writer.WriteError, match="slew_derate_from_library"):
        writer.header(broken, SLEWS, LOADS)


@pytest.mark.parametrize("where, mend, names", [
    ("arc", lambda d, v: d.arcs[1]["tables"]["fall_transition"][1].__setitem__(0, v),
     "sg13g2_test_1 at typ_1p20V_25C pin Y arc from B when A fall_transition holds"),
    ("power", lambda d, v: d.arcs[0]["tables"]["rise_power"][0].__setitem__(1, v),
     "sg13g2_test_1 at typ_1p20V_25C pin Y arc from A when B rise_power holds"),
    ("hidden", lambda d, v: d.hidden[0]["fall_power"].__setitem__(2, v),
     "sg13g2_test_1 at typ_1p20V_25C pin A internal_power when !B fall_power holds"),
    ("capacitance", lambda d, v: d.inputs["B"].__setitem__("rise_capacitance", v),
     "sg13g2_test_1 at typ_1p20V_25C pin B rise_capacitance holds"),
    ("leakage", lambda d, v: d.leakage[2].__setitem__("value", v),
     "sg13g2_test_1 at typ_1p20V_25C leakage_power when A&!B holds"),
])
@pytest.mark.parametrize("value", [float("nan"), float("inf"), -float("inf")])
def test_writer_refuses_a_number_that_is_not_finite(where, mend, names, value):
    data = cell_data()
    mend(data, value)
    with pytest.raises(writer.WriteError, match=rf"^{names} {value}, not a finite number"):
        writer.cell_group(data)


def test_writer_refuses_a_pin_without_capacitance_or_a_cell_without_leakage():
    data = cell_data()
    data.pins = ["A", "B"]
    del data.inputs["A"]
    with pytest.raises(writer.WriteError, match="pins A have no capacitance"):
        writer.cell_group(data)
    data = cell_data()
    data.leakage = []
    with pytest.raises(writer.WriteError, match="no leakage state to write"):
        writer.cell_group(data)


def test_default_transition_is_the_largest_of_the_states():
    # the two states of B swap which is slower in delay between the first and the other slew rows;
    # the transition of the group without when follows neither but the larger of the two
    data = cell_data()
    first, second = data.arcs[1], data.arcs[2]
    first["tables"]["rise_transition"] = table(0.030)
    second["tables"]["rise_transition"] = table(0.020)
    second["tables"]["rise_transition"][0] = [v * 2.0 for v in second["tables"]["rise_transition"][0]]
    ((*_, default),) = [entries for (pin, _), entries in writer.arc_groups(data).items() if pin == "B"]
    expected = np.maximum(np.asarray(first["tables"]["rise_transition"]),
                          np.asarray(second["tables"]["rise_transition"]))
    assert np.asarray(default["tables"]["rise_transition"]) == pytest.approx(expected)
    assert np.asarray(default["tables"]["cell_rise"])[0] == pytest.approx(np.asarray(first["tables"]["cell_rise"])[0])
    assert np.asarray(default["tables"]["cell_rise"])[2] == pytest.approx(np.asarray(second["tables"]["cell_rise"])[2])


# three-state output

def three_state_data():
    data = CellData("sg13g2_ebufn_2", "typ_1p20V_25C", 1.2, 18.144, SLEWS, LOADS, {"Z": "A"}, ["A", "TE_B"],
                    three_states={"Z": "TE_B"})
    data.inputs = {"A": {"rise_capacitance": 3e-15, "fall_capacitance": 3e-15},
                   "TE_B": {"rise_capacitance": 6e-15, "fall_capacitance": 6e-15}}
    data.outputs = {"Z": {"rise_capacitance": 5e-15, "fall_capacitance": 4e-15}}
    arc = state("A", [("TE_B", False)], 0.05, 10.0, "positive_unate")
    arc["output"] = "Z"
    data.arcs = [arc]

    def three(driven, enable_delay, disable_delay, enable_energy, disable_energy):
        edge, other = ("rise", "fall") if driven else ("fall", "rise")
        return {"pin": "TE_B", "output": "Z", "side": [["A", driven]], "when": "A" if driven else "!A",
                "enable": False, "driven": driven,
                "enable_tables": {f"cell_{edge}": table(enable_delay), f"{edge}_transition": table(enable_delay / 2),
                                  f"{edge}_power": table(enable_energy, FJ)},
                "disable_tables": {f"cell_{other}": table(disable_delay), f"{other}_transition": table(disable_delay * 4),
                                   f"{other}_power": table(disable_energy, FJ)}}

    data.three_state_arcs = [three(False, 0.06, 0.03, 16.0, -4.0), three(True, 0.05, 0.02, 10.0, -3.0)]
    data.leakage = [{"when": w, "value": 100e-12} for w in ("!A&!TE_B", "!A&TE_B", "A&!TE_B", "A&TE_B")]
    return data


def _z_groups(text):
    library = parse_liberty(text)
    cell = library.get_groups("cell")[0]
    return next(pin for pin in cell.get_groups("pin") if str(pin.args[0]).strip('"') == "Z")


def test_three_state_output_is_written_for_opensta():
    data = three_state_data()
    pin = _z_groups("library (test) {\n" + writer.cell_group(data) + "}\n")
    assert str(pin.get("three_state")).strip('"') == "TE_B"
    assert float(pin.get("rise_capacitance")) == pytest.approx(0.005)
    types = [str(t.get("timing_type")) for t in pin.get_groups("timing")]
    assert types == ["combinational", "three_state_enable", "three_state_disable"]
    enable, disable = pin.get_groups("timing")[1:]
    assert str(enable.get("timing_sense")) == "negative_unate" and str(disable.get("timing_sense")) == "positive_unate"
    # rise tables read the total capacitance with Z's rise capacitance in it, fall tables its fall capacitance
    rise = [float(v) for v in np.ravel(enable.get_groups("cell_rise")[0].get_array("index_2"))]
    fall = [float(v) for v in np.ravel(enable.get_groups("cell_fall")[0].get_array("index_2"))]
    assert rise == pytest.approx([0.006, 0.305]) and fall == pytest.approx([0.005, 0.304])
    # the enable's rise is the state A high, the disable's rise the 0 to Z edge of the state A low
    enable_rise = np.asarray(enable.get_groups("cell_rise")[0].get_array("values"), dtype=float)
    disable_rise = np.asarray(disable.get_groups("cell_rise")[0].get_array("values"), dtype=float)
    assert enable_rise[0, 0] == pytest.approx(0.05) and disable_rise[0, 0] == pytest.approx(0.03)
    whens = [str(p.get("when")).strip('"') if p.get("when") else "" for p in pin.get_groups("internal_power")
             if str(p.get("related_pin")).strip('"') == "TE_B"]
    assert whens == ["A", "!A", ""]


@pytest.mark.parametrize("first", [True, False])
def test_three_state_energy_not_positive_stops_the_write(first):
    data = three_state_data()
    # the disable energy of one state outweighs its enable, in either state
    state_ = data.three_state_arcs[0 if first else 1]
    name = next(k for k in state_["disable_tables"] if k.endswith("_power"))
    state_["disable_tables"][name] = table(-30.0, FJ)
    with pytest.raises(writer.WriteError, match="arc TE_B to Z when"):
        writer.cell_group(data)


# the positive-sum rule on a total-capacitance axis (design review H1)

EINVN_Z = 5.07e-15          # F, sg13g2_einvn_2 Z rise capacitance at typ_1p20V_25C
EINVN_SUM = -2.902          # fJ, its A to Z rise plus fall at 0.0576 ns and 0.001 pF external


def einvn_data(total):
    """A three-state inverter's A to Z whose rise plus fall is total fJ at the last slew and first load."""
    data = three_state_data()
    data.outputs = {"Z": {"rise_capacitance": EINVN_Z, "fall_capacitance": 5.0e-15}}
    tables = data.arcs[0]["tables"]
    tables["rise_power"][2][0] = (total - 1.0) * FJ
    tables["fall_power"][2][0] = 1.0 * FJ
    return data


def test_three_state_sum_counts_the_outputs_own_energy():
    # einvn_2 has no internal stage: -2.902 fJ plus Z's own 7.30 fJ is 4.40 fJ a cycle from the supply
    own = EINVN_Z * 1.2 ** 2 / FJ
    assert own == pytest.approx(7.30, abs=0.005)
    writer.cell_group(einvn_data(EINVN_SUM))
    writer.cell_group(einvn_data(-own + 0.001))
    with pytest.raises(writer.WriteError, match=r"arc A to Z: rise_power plus fall_power plus Z's own C VDD\^2 "
                                                r"\(7\.301 fJ\) is -0\.001 fJ at 0\.5 ns and 0\.001 pF, not positive"):
        writer.cell_group(einvn_data(-own - 0.001))


def test_external_load_axis_keeps_the_plain_sum():
    # an output without a three_state has no own capacitance taken off its index
    data = cell_data()
    tables = data.arcs[0]["tables"]
    tables["rise_power"][2][0] = -1.001 * FJ
    tables["fall_power"][2][0] = 1.0 * FJ
    with pytest.raises(writer.WriteError, match=r"rise_power plus fall_power is -0\.001 fJ"):
        writer.cell_group(data)


def test_turned_supply_sign_is_still_refused_on_a_three_state_output():
    # energies of einvn_2's point from its supply: E_rise + E_fall less the total capacitance's
    # C VDD^2 is the written -2.902 fJ; with the supply's sign turned the rise and fall become
    # -E_rise less that C VDD^2 and -E_fall, and Z's own 7.30 fJ does not make up for it
    vdd2 = 1.2 ** 2
    total_load = (0.001e-12 + EINVN_Z) * vdd2 / FJ
    supply = EINVN_SUM + total_load
    data = einvn_data(-supply - total_load)
    with pytest.raises(writer.WriteError, match="arc A to Z: rise_power plus fall_power plus Z's own"):
        writer.cell_group(data)

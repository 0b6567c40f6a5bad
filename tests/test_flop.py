from pathlib import Path

import numpy as np
import pytest

from rejoule.cells import clocked, flop
from rejoule.cells.cell import driven_nodes, load_cell
from rejoule.cells.characterise import CellData, ff_group
from rejoule.cells.flop import FlopError
from rejoule.cells.edges import check_start
from rejoule.cells.states import OpState, wrong_state
from rejoule.checks.bench import read_library
from rejoule.liberty import kit, writer
from rejoule.spice.measure import MeasureError
from rejoule.spice.raw import Plot

CASES = Path(__file__).parent / "cases"
STORAGE = CASES / "flop_storage.toml"
INPUTS = ["CLK", "D", "RESET_B"]
DFRBP = {"state": ("IQ", "IQN"), "next_state": "D", "clocked_on": "CLK", "clear": "!RESET_B"}


@pytest.fixture(scope="module")
def cell():
    return load_cell("sg13g2_dfrbp_1", kit.corner("typ_1p20V_25C"))


@pytest.fixture(scope="module")
def storage():
    return flop.read("flop_good", DFRBP, INPUTS, path=STORAGE)


def levels(clk, d, reset_b, iq):
    return {"CLK": bool(clk), "D": bool(d), "RESET_B": bool(reset_b), "IQ": bool(iq)}


def start(clk, d, reset_b, iq):
    return tuple(levels(clk, d, reset_b, iq).items())


def line_of(path, text):
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if text in line:
            return number
    raise AssertionError(f"{text!r} not in {path}")


# reading the ff group and its nodes

def test_read_gives_the_nodes_in_lower_case(storage):
    assert storage.state == "IQ" and storage.state_bar == "IQN"
    assert storage.clock == "CLK"
    assert storage.next_state.text == "D"
    assert storage.clear.text == "!RESET_B"
    assert storage.preset is None
    assert storage.nodes == {"master": "net4", "master_bar": "net6", "slave": "net5", "slave_bar": "net2"}


def test_loaded_cell_reads_the_shipped_storage(cell):
    assert cell.inputs == INPUTS
    assert cell.outputs == ["Q", "Q_N"]
    assert cell.storage.nodes == {"master": "net4", "master_bar": "net6", "slave": "net5", "slave_bar": "net2"}
    assert cell.function_text == {"Q": "IQ", "Q_N": "IQN"}
    assert cell.functions["Q_N"].evaluate({"IQ": True}) is False


@pytest.mark.parametrize("name, path, message", [
    ("flop_absent", STORAGE, "no [flop_absent] gives the master and slave nodes"),
    ("flop_missing_role", STORAGE, "it lacks slave_bar"),
    ("flop_unknown_role", STORAGE, "scan is not a role"),
    ("flop_garbled_name", STORAGE, "master = 'xdut.net4' is not a net name"),
    ("flop_number", STORAGE, "master_bar = 6 is not a net name"),
    ("flop_good", CASES / "flop_storage_garbled.toml", "flop_storage_garbled.toml: "),
    ("flop_good", CASES / "flop_storage_missing.toml", "flop_storage_missing.toml: "),
])
def test_read_refuses_a_bad_storage_file(name, path, message):
    with pytest.raises(FlopError) as caught:
        flop.read(name, DFRBP, INPUTS, path=path)
    assert message in str(caught.value)
    assert str(path) in str(caught.value)


def test_read_refuses_a_cell_entry_that_is_not_a_table():
    with pytest.raises(FlopError, match="flop_good = 4 is not a table"):
        flop.read("flop_good", DFRBP, INPUTS, path=CASES / "flop_storage_flat.toml")


@pytest.mark.parametrize("clocked_on, message", [
    ("!CLK", 'clocked_on "!CLK" is not one input pin'),
    ("CLK&D", 'clocked_on "CLK&D" is not one input pin'),
    ("CLK2", "uses ['CLK2'], not input pins"),
])
def test_read_refuses_a_clock_that_is_not_one_pin(clocked_on, message):
    with pytest.raises(FlopError) as caught:
        flop.read("flop_good", {**DFRBP, "clocked_on": clocked_on}, INPUTS, path=STORAGE)
    assert message in str(caught.value)


def test_read_refuses_clear_preset_var():
    ff = {**DFRBP, "preset": "!SET_B", "clear_preset_var1": "L", "clear_preset_var2": "H"}
    with pytest.raises(FlopError, match="clear_preset_var is not built"):
        flop.read("flop_good", ff, INPUTS + ["SET_B"], path=STORAGE)


def test_kit_reads_the_ff_group():
    path = CASES / "flop_cells.lib"
    logic = kit.cell_logic(path, "flop_dfrbp")
    assert logic.ff == DFRBP
    assert logic.functions == {"Q": "IQ", "Q_N": "IQN"}
    assert kit.cell_logic(path, "flop_inv").ff is None


@pytest.mark.parametrize("name, message", [
    ("flop_one_variable", "does not name two state variables"),
    ("flop_no_next_state", "has no next_state"),
])
def test_kit_refuses_a_garbled_ff_group(name, message):
    path = CASES / "flop_cells.lib"
    line = line_of(path, f"cell ({name})") + 1
    with pytest.raises(kit.KitError) as caught:
        kit.cell_logic(path, name)
    assert f"flop_cells.lib:{line}: " in str(caught.value)
    assert message in str(caught.value)


# states and edges of the stored bit

def test_static_states(cell):
    states = [dict(side) for side in cell.static_states()]
    assert len(states) == 12
    assert len({tuple(s.items()) for s in states}) == 12
    assert all(list(s) == INPUTS + ["IQ"] for s in states)
    assert not [s for s in states if not s["RESET_B"] and s["IQ"]]
    assert sum(not s["RESET_B"] for s in states) == 4


@pytest.mark.parametrize("d, iq", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_rising_clock_stores_d(storage, d, iq):
    after = storage.after(levels(0, d, 1, iq), "CLK", True)
    assert after == levels(1, d, 1, d)


@pytest.mark.parametrize("d, iq", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_falling_clock_and_moving_d_keep_the_bit(storage, d, iq):
    assert storage.after(levels(1, d, 1, iq), "CLK", False) == levels(0, d, 1, iq)
    for clk in (0, 1):
        assert storage.after(levels(clk, d, 1, iq), "D", not d) == levels(clk, not d, 1, iq)


@pytest.mark.parametrize("clk, d", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_falling_reset_clears_the_bit(storage, clk, d):
    assert storage.after(levels(clk, d, 1, 1), "RESET_B", False) == levels(clk, d, 0, 0)
    assert storage.after(levels(clk, d, 0, 0), "RESET_B", True) == levels(clk, d, 1, 0)


def test_clock_under_clear_keeps_the_bit_low(storage):
    assert storage.after(levels(0, 1, 0, 0), "CLK", True) == levels(1, 1, 0, 0)


@pytest.mark.parametrize("pin, rising", [("CLK", True), ("CLK", False), ("D", True), ("RESET_B", True)])
def test_edge_to_the_level_a_pin_has_is_refused(storage, pin, rising):
    state = levels(1, 1, 1, 1) if rising else levels(0, 1, 1, 1)
    with pytest.raises(FlopError, match=f"{pin} is already {'high' if rising else 'low'}"):
        storage.after(state, pin, rising)


def test_master_follows_d_while_the_clock_is_low(storage):
    for d in (0, 1):
        for iq in (0, 1):
            assert storage.master(levels(0, d, 1, iq)) is bool(d)
            assert storage.master(levels(1, d, 1, iq)) is bool(iq)
            assert storage.master(levels(0, d, 0, 0)) is False
            assert storage.master(levels(1, d, 0, 0)) is False


def test_node_levels_give_complements(storage):
    assert storage.node_levels(levels(0, 1, 1, 0)) == {"net4": True, "net6": False, "net5": False, "net2": True}
    assert storage.node_levels(levels(1, 0, 1, 1)) == {"net4": True, "net6": False, "net5": True, "net2": False}
    assert storage.node_levels(levels(0, 1, 0, 0)) == {"net4": False, "net6": True, "net5": False, "net2": True}


def test_driven_nodes_hold_the_storage_levels(cell):
    for side in cell.static_states():
        state = dict(side)
        driven = driven_nodes(cell, state)
        nodes = cell.storage.node_levels(state)
        assert {net: driven.get(net) for net in nodes} == nodes
        assert driven["q"] is state["IQ"]
        assert driven["q_n"] is not state["IQ"]


# timing and hidden states

def test_clock_events(cell):
    states = [s for s in cell.event_states() if s.pin == "CLK"]
    assert [s.output for s in states] == ["Q", "Q_N"]
    for state in states:
        assert state.kind == "rising_edge"
        assert state.sense == "non_unate"
        assert state.side == () and state.when == "" and state.sdf_cond == ""
        assert set(state.starts) == {start(0, 1, 1, 0), start(0, 0, 1, 1)}


def test_reset_events(cell):
    states = [s for s in cell.event_states() if s.pin == "RESET_B"]
    sides = [(("CLK", clk), ("D", d)) for clk in (False, True) for d in (False, True)]
    clears = [s for s in states if s.output == "Q"]
    presets = [s for s in states if s.output == "Q_N"]
    assert [s.side for s in clears] == sides
    assert [s.side for s in presets] == sides
    assert {(s.kind, s.sense) for s in clears} == {("clear", "positive_unate")}

    # the arc to Q_N must be written as preset, because OpenSTA drops it when written as clear
    assert {(s.kind, s.sense) for s in presets} == {("preset", "negative_unate")}

    for state in clears + presets:
        side = dict(state.side)
        assert state.starts == (start(side["CLK"], side["D"], 1, 1),)
    assert clears[1].when == "!CLK&D"
    assert clears[1].sdf_cond == "(CLK == 1'b0 && D == 1'b1)"
    assert len(cell.event_states()) == 10


def test_clock_hidden_states(cell):
    hidden = {s.side: s for s in flop.hidden_states(cell) if s.pin == "CLK"}
    assert len(hidden) == 6
    for (_, d), (_, reset_b), (_, iq) in hidden:
        expected = (False,) if reset_b and d != iq else (True, False)
        assert hidden[("D", d), ("RESET_B", reset_b), ("IQ", iq)].edges == expected
    assert hidden[("D", True), ("RESET_B", True), ("IQ", True)].when == "D&RESET_B&Q&!Q_N"
    assert hidden[("D", True), ("RESET_B", True), ("IQ", False)].when == "D&RESET_B&!Q&Q_N"
    assert hidden[("D", False), ("RESET_B", False), ("IQ", False)].sdf_cond == \
        "(D == 1'b0 && RESET_B == 1'b0 && Q == 1'b0 && Q_N == 1'b1)"


def test_data_and_reset_hidden_states(cell):
    hidden = flop.hidden_states(cell)
    data = [s for s in hidden if s.pin == "D"]
    resets = [s for s in hidden if s.pin == "RESET_B"]
    assert len(data) == 6 and all(s.edges == (True, False) for s in data)
    assert len(resets) == 4 and all(s.edges == (True, False) for s in resets)
    assert all(dict(s.side)["IQ"] is False and s.when.endswith("!Q&Q_N") for s in resets)
    assert [s.when for s in resets] == ["!CLK&!D&!Q&Q_N", "!CLK&D&!Q&Q_N", "CLK&!D&!Q&Q_N", "CLK&D&!Q&Q_N"]
    assert "CLK&RESET_B&Q&!Q_N" in [s.when for s in data]


def test_when_state_names_the_outputs(cell):
    assert cell.when_state(levels(0, 1, 1, 1)) == "!CLK&D&RESET_B&Q&!Q_N"
    assert cell.when_state(levels(1, 0, 0, 0)) == "CLK&!D&!RESET_B&!Q&Q_N"


# sharing an event between Q and Q_N

def shares_add_up(q, q_n, event):
    """Whether the Q share at each load plus the Q_N share at each load gives the event there."""
    q, q_n = np.asarray(q), np.asarray(q_n)
    total = q[:, :, None] + q_n[:, None, :]
    return np.allclose(total, event, rtol=1e-12, atol=0)


def test_split_takes_half_the_first_column():
    energy = np.array([[1.0, 1.7, 2.9], [1.3, 2.2, 3.6]])
    half = clocked.split(energy, 2)
    assert half[:, 0] == pytest.approx([0.5, 0.65])
    assert half[0, 1:] == pytest.approx([1.2, 2.4])
    assert half[1, 1:] == pytest.approx([1.55, 2.95])
    assert half[:, 0] * 2 == pytest.approx(energy[:, 0])
    assert np.array_equal(clocked.split(energy, 1), energy)
    assert energy[0, 0] == 1.0


def test_split_shares_add_up_to_the_event_at_any_two_loads():
    loads = np.array([0.001, 0.02, 0.3])
    base = np.array([1.1, 1.4])

    # every output's stage draws from its own load alone, so the event is additive in the two loads
    both = base[:, None, None] + 3.0 * loads[None, :, None] + 5.0 * loads[None, None, :]
    q_table = both[:, :, 0]
    q_n_table = both[:, 0, :]
    assert len(np.unique(q_table)) == q_table.size
    assert shares_add_up(clocked.split(q_table, 2), clocked.split(q_n_table, 2), both)
    assert not shares_add_up(clocked.split(q_table, 1), clocked.split(q_n_table, 1), both)


# writing the Liberty cell

SLEWS = [0.02, 0.5]
LOADS = [0.001, 0.3]


def grid(offset, scale):
    return ((np.array([[1.0, 2.0], [3.0, 4.0]]) + offset) * scale).tolist()


def flop_data(storage):
    data = CellData("sg13g2_dfrbp_1", "typ_1p20V_25C", 1.2, 46.2672, SLEWS, LOADS, {"Q": "IQ", "Q_N": "IQN"},
                    pins=list(INPUTS), ff=ff_group(storage))
    data.inputs = {"CLK": {"rise_capacitance": 1.5e-15, "fall_capacitance": 1.6e-15},
                   "D": {"rise_capacitance": 1.1e-15, "fall_capacitance": 1.2e-15},
                   "RESET_B": {"rise_capacitance": 2.1e-15, "fall_capacitance": 2.2e-15}}
    data.leakage = [{"when": "!CLK&D&RESET_B&Q&!Q_N", "value": 95e-12}]
    clock_tables = {"cell_rise": grid(0.0, 1e-10), "rise_transition": grid(0.1, 1e-10),
                    "cell_fall": grid(0.2, 1e-10), "fall_transition": grid(0.3, 1e-10),
                    "rise_power": grid(0.4, 1e-15), "fall_power": grid(0.5, 1e-15)}
    clear_tables = {"cell_fall": grid(0.6, 1e-10), "fall_transition": grid(0.7, 1e-10),
                    "fall_power": grid(0.8, 1e-15)}
    data.arcs = [
        {"pin": "CLK", "output": "Q", "side": [], "when": "", "sdf_cond": "", "sense": "non_unate",
         "type": "rising_edge", "shares": {"rise": 2, "fall": 2}, "tables": clock_tables},
        {"pin": "RESET_B", "output": "Q", "side": [["CLK", False], ["D", True]], "when": "!CLK&D",
         "sdf_cond": "(CLK == 1'b0 && D == 1'b1)", "sense": "positive_unate", "type": "clear",
         "shares": {"fall": 2}, "tables": clear_tables},
    ]
    return data


def related(groups, pin):
    return [g for g in groups if str(g["related_pin"]).strip('"') == pin]


def test_ff_group_of_the_storage(storage):
    assert ff_group(storage) == {"state": ["IQ", "IQN"], "next_state": "D", "clocked_on": "CLK",
                                 "clear": "!RESET_B"}
    assert ff_group(None) is None


def test_cell_group_writes_clock_arcs_and_ff(storage, tmp_path):
    text = writer.cell_group(flop_data(storage))
    assert text.count("clock : true;") == 1
    assert text.index("clock : true;") < text.index("pin (D)")
    assert "timing_type : rising_edge;" in text
    assert "timing_type : clear;" in text
    assert "timing_type : combinational;" not in text
    assert '    ff (IQ, IQN) {\n      next_state : "D";\n      clocked_on : "CLK";\n      clear : "!RESET_B";\n    }' \
        in text

    corner = kit.corner("typ_1p20V_25C")
    path = tmp_path / "flop.lib"
    path.write_text(writer.merge(writer.header(corner, SLEWS, LOADS), [text]))
    (group,) = read_library(path).get_groups("cell")
    pins = {p.args[0]: p for p in group.get_groups("pin")}
    assert [name for name, pin in pins.items() if "clock" in [a.name for a in pin.attributes]] == ["CLK"]
    assert str(pins["CLK"]["clock"]) == "true"
    (ff,) = group.get_groups("ff")
    assert list(ff.args) == ["IQ", "IQN"]
    assert {name: str(ff[name]).strip('"') for name in ("next_state", "clocked_on", "clear")} == \
        {"next_state": "D", "clocked_on": "CLK", "clear": "!RESET_B"}

    clock = related(pins["Q"].get_groups("timing"), "CLK")[0]
    assert str(clock["timing_sense"]) == "non_unate"
    assert clock.get_groups("cell_fall")[0].get_array("values") == pytest.approx(np.array(grid(0.2, 0.1)))
    clear = related(pins["Q"].get_groups("timing"), "RESET_B")[0]
    assert str(clear["timing_type"]) == "clear" and str(clear["timing_sense"]) == "positive_unate"
    assert not clear.get_groups("cell_rise") and not clear.get_groups("rise_transition")

    power = related(pins["Q"].get_groups("internal_power"), "RESET_B")[0]
    assert np.array_equal(power.get_groups("rise_power")[0].get_array("values"), np.zeros((2, 2)))
    assert power.get_groups("fall_power")[0].get_array("values") == pytest.approx(np.array(grid(0.8, 1e-3)))
    clock_power = related(pins["Q"].get_groups("internal_power"), "CLK")[0]
    assert clock_power.get_groups("rise_power")[0].get_array("values") == pytest.approx(np.array(grid(0.4, 1e-3)))


def test_cell_without_ff_has_no_clock(storage):
    data = flop_data(storage)
    data.ff = None
    text = writer.cell_group(data)
    assert "clock : true;" not in text
    assert "ff (" not in text


# the state check after a .op

def op_at(cell, q, q_n, master):
    return OpState(levels(0, 1, 1, 1), 0.0, 0.0, {"q": q, "q_n": q_n, "xdut.net4": master})


@pytest.mark.parametrize("q, q_n, master, wrong", [
    (1.081, 0.119, 1.081, ""),
    (1.079, 0.0, 1.2, "q = 1.079 V"),
    (1.2, 0.121, 1.2, "q_n = 0.121 V"),
    (1.2, 0.0, 0.121, "xdut.net4 = 0.121 V"),
])
def test_wrong_state_just_inside_and_just_past(cell, q, q_n, master, wrong):
    # !CLK&D&RESET_B with IQ high: the master follows D high, Q high, Q_N low
    found = wrong_state(cell, op_at(cell, q, q_n, master))
    if wrong:
        assert wrong in found
    else:
        assert found == ""


def test_wrong_state_without_the_master_fails(cell):
    op = OpState(levels(0, 1, 1, 1), 0.0, 0.0, {"q": 1.2, "q_n": 0.0})
    assert wrong_state(cell, op) == "the DC run saved no voltage for xdut.net4"


def start_plot(q, q_n, master):
    data = {"v(q)": np.array([q]), "v(q_n)": np.array([q_n]), "v(xdut.net4)": np.array([master])}
    return Plot("", "", "tran", [], list(data), [], data, 1)


@pytest.mark.parametrize("master, fails", [(1.081, False), (1.079, True), (0.119, True)])
def test_check_start_holds_the_master_to_its_band(cell, master, fails):
    before = levels(0, 1, 1, 1)
    if fails:
        with pytest.raises(MeasureError, match=f"master node net4 starts at {master:.3f} V"):
            check_start(cell, start_plot(1.2, 0.0, master), before, {})
    else:
        check_start(cell, start_plot(1.2, 0.0, master), before, {})


def test_check_start_without_the_master_fails(cell):
    data = {"v(q)": np.array([1.2]), "v(q_n)": np.array([0.0])}
    with pytest.raises(MeasureError, match="saved no v\\(xdut.net4\\)"):
        check_start(cell, Plot("", "", "tran", [], list(data), [], data, 1), levels(0, 1, 1, 1), {})

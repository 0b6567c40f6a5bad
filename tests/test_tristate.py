import numpy as np
import pytest

from rejoule.cells import arcs, characterise, edges, states, tristate
from rejoule.cells.cell import CharacteriseError, load_cell
from rejoule.cells.schedule import schedule
from rejoule.cells.session import Session, renderer, run_edges
from rejoule.liberty import kit
from rejoule.spice import run
from rejoule.spice.measure import MeasureError
from rejoule.spice.raw import Plot

VDD = 1.2


@pytest.fixture(scope="module")
def ebufn(tmp_path_factory):
    """ebufn_2 at typ_1p20V_25C with its .op states, enable pilots and one grid point a state."""
    build = tmp_path_factory.mktemp("ebufn")
    cell = load_cell("sg13g2_ebufn_2", kit.corner("typ_1p20V_25C"))
    session = Session(2, build)
    data = {(cell.name, cell.corner.name): characterise.new_data(cell)}
    ops = states.leakage(session, [cell], data)[cell.name, cell.corner.name]
    expected = tristate.pilots(session, [cell], data)
    assert not data[cell.name, cell.corner.name].misses
    return cell, session, ops, expected, build


def _run(ebufn, grid, pull=None, monkeypatch=None):
    cell, session, ops, expected, _ = ebufn
    if pull is not None:
        monkeypatch.setattr(tristate, "PULL", pull)
    jobs = []
    for state in cell.three_state_states():
        points = tristate.points(cell, state, expected[cell.name, cell.corner.name, state], grid)
        jobs.append(("tristate", cell, state, renderer(tristate.tristate_deck, cell, state, "test"), points))
    results = run_edges(session, jobs, {(cell.name, cell.corner.name): ops}, "test")
    return [(job[2], job[4], result) for job, result in zip(jobs, results)]


def test_states_of_ebufn_2():
    cell = load_cell("sg13g2_ebufn_2", kit.corner("typ_1p20V_25C"))
    assert [(s.pin, s.side, s.enable, s.driven) for s in cell.three_state_states()] == [
        ("TE_B", (("A", False),), False, False), ("TE_B", (("A", True),), False, True)]
    assert [(s.pin, s.side) for s in cell.arc_states()] == [("A", (("TE_B", False),))]
    assert all(s.enable_sense == arcs.NEGATIVE_UNATE and s.disable_sense == arcs.POSITIVE_UNATE
               for s in cell.three_state_states())


def test_enable_edges_start_at_the_other_rail(ebufn):
    cell, _, ops, _, _ = ebufn
    for state, points, result in _run(ebufn, [(cell.slews[0], cell.loads[0])]):
        plot = result.plot(0)
        z = plot["v(z)"].real
        t = plot["time"].real
        other = 0.0 if state.driven else VDD
        # at the .op, and still when the input starts to move after the switch has opened
        assert abs(z[0] - other) < 0.01 * VDD, state
        assert abs(np.interp(tristate.LEAD, t, z) - other) < 0.01 * VDD, state
        delay, transition = tristate.enable_timing(cell, state, plot, points[0][2])
        assert 0 < delay < 200e-12 and 0 < transition < 200e-12


def test_enable_from_a_floating_output_is_refused(ebufn):
    cell, _, _, _, _ = ebufn
    state = cell.three_state_states()[1]
    # Z at its floating .op level with TE_B high, as if the hold switch had not closed
    plot = Plot("synthetic", "", "tran", [], ["time", "v(te_b)", "v(z)"], [], {
        "time": np.array([0.0, 1e-10, 2e-10]), "v(te_b)": np.array([VDD, VDD, 0.0]),
        "v(z)": np.array([1.08, 1.08, 1.2])}, 3, [], {})
    with pytest.raises(MeasureError, match="starts at 1.080 V"):
        tristate.enable_timing(cell, state, plot, schedule(20e-12, False, 50e-12))


def test_disable_energy_does_not_move_with_the_pull(ebufn, monkeypatch):
    cell = ebufn[0]
    grid = [(cell.slews[0], cell.loads[0])]
    found = {}
    for pull in (20e3, 40e3):
        for state, points, result in _run(ebufn, grid, pull, monkeypatch):
            enable, disable = tristate.measure_point(cell, state, result, points, 0, ebufn[2], 5e-15)
            found[pull, state.driven] = disable
    for driven in (False, True):
        name = "fall" if driven else "rise"
        energies = [found[pull, driven][f"{name}_power"] for pull in (20e3, 40e3)]
        delays = [found[pull, driven][f"cell_{name}"] for pull in (20e3, 40e3)]
        assert energies[0] == energies[1]
        # the timing run does see the pull, so the decks did change
        assert abs(delays[1] - delays[0]) > 2e-12


def test_disable_that_never_reaches_a_tenth_is_a_miss(ebufn):
    cell = ebufn[0]
    state = cell.three_state_states()[1]
    plan = schedule(20e-12, True, 50e-12)
    # TE_B rises, but Z stays near VDD: no crossing of 10% of the swing
    t = np.linspace(0.0, plan.stop, 50)
    plot = Plot("synthetic", "", "tran", [], ["time", "v(te_b)", "v(z)"], [], {
        "time": t, "v(te_b)": np.interp(t, [0, 1e-10, 1.3e-10], [0, 0, VDD]),
        "v(z)": np.full(t.size, 1.15)}, t.size, [], {})
    with pytest.raises(MeasureError, match="no falling crossing"):
        tristate.disable_timing(cell, state, plot, plan)


def released_plot(plan, z):
    t = np.linspace(0.0, plan.stop, 200)
    return Plot("synthetic", "", "tran", [], ["time", "v(te_b)", "v(z)"], [], {
        "time": t, "v(te_b)": np.interp(t, [0, 1e-10, 1.3e-10], [0, 0, VDD]), "v(z)": z(t)}, t.size, [], {})


@pytest.mark.parametrize("driven, level, step, released", [
    (True, VDD, -0.2399, True), (True, VDD, -0.2401, False), (False, 0.0, 0.2399, True), (False, 0.0, 0.2401, False)])
def test_released_output_has_no_edge_short_of_its_first_threshold(driven, level, step, released):
    cell = load_cell("sg13g2_ebufn_2", kit.corner("typ_1p20V_25C"))
    state = next(s for s in cell.three_state_states() if s.driven == driven)
    plan = schedule(20e-12, True, 50e-12)
    start, stop, _ = plan.window()
    # z moves towards the opposite rail by step after the edge and stays there
    plot = released_plot(plan, lambda t: level + step * (t > start + 1e-10))
    if released:
        assert tristate.released_transition(cell, state, plot, plan) == 0.0
    else:
        with pytest.raises(MeasureError, match="past the slew threshold of"):
            tristate.released_transition(cell, state, plot, plan)


def test_released_output_of_the_direct_runs(ebufn):
    # the disable's energy run, which leaves z floating, gives the transition that the tables hold
    for state, points, result in _run(ebufn, [(0.0186, 0.001), (2.5074, 0.6)]):
        for index in range(len(points) // 3):
            _, disable = tristate.measure_point(ebufn[0], state, result, points, index, ebufn[2], 5e-15)
            edge = "fall" if state.driven else "rise"
            assert disable[f"{edge}_transition"] == 0.0
            assert disable[f"cell_{edge}"] > 0


def test_failed_point_leaves_the_state_out(ebufn):
    cell, _, ops, _, _ = ebufn
    state = cell.three_state_states()[1]
    data = characterise.new_data(cell)
    data.outputs["Z"] = {"rise_capacitance": 5e-15, "fall_capacitance": 5e-15}

    class Failed:
        deck = type("Deck", (), {"name": "failed"})()

        def plot(self, point):
            raise run.RunError(f"point {point}: timestep too small")

    points = tristate.points(cell, state, ebufn[3][cell.name, cell.corner.name, state], [(cell.slews[0], cell.loads[0])])
    data.slews, data.loads = [cell.slews[0]], [cell.loads[0]]
    assert tristate.measure_state(cell, state, Failed(), points, ops, data) is None
    assert "1 of 1 points failed" in data.misses[0]["reason"]


def test_held_states_and_their_keys():
    cell = load_cell("sg13g2_ebufn_2", kit.corner("typ_1p20V_25C"))
    held = states.held_states(cell)
    assert [dict(side) for side in held] == [
        {"A": False, "TE_B": True, "Z": False}, {"A": False, "TE_B": True, "Z": True},
        {"A": True, "TE_B": True, "Z": False}, {"A": True, "TE_B": True, "Z": True}]
    state = cell.three_state_states()[0]
    assert edges.three_state_levels(state, "enable") == ({"Z": True}, {})
    assert edges.three_state_levels(state, "disable_energy") == ({}, {"Z": False})


def _held_data():
    data = characterise.CellData("sg13g2_ebufn_2", "typ_1p20V_25C", VDD, 18.1, [0.0186], [0.001], {"Z": "A"},
                                 ["A", "TE_B"], three_states={"Z": "TE_B"})
    data.leakage = [{"when": "!A&TE_B", "value": 129e-12}]
    data.held = [{"when": "!A&TE_B", "output": "Z", "level": False, "value": 185e-12, "current": -66e-12},
                 {"when": "!A&TE_B", "output": "Z", "level": True, "value": 105e-12, "current": 28e-12}]
    return data


def test_held_report_rows():
    text = tristate.held_report(_held_data(), "`a test`")
    assert "| !A&TE_B | Z | 129.00 | 185.00 | -66.00 | 105.00 | 28.00 |" in text


@pytest.mark.parametrize("change", ["drop_level", "drop_written", "empty"])
def test_held_report_refuses_a_missing_figure(change):
    data = _held_data()
    if change == "drop_level":
        data.held.pop()
    elif change == "drop_written":
        data.leakage = []
    else:
        data.held = []
    with pytest.raises(MeasureError):
        tristate.held_report(data, "`a test`")


@pytest.mark.parametrize("three_states, message", [({"Q": "TE_B"}, "not a CDL output"),
                                                    ({"Z": "EN"}, "uses \\['EN'\\], not CDL inputs")])
def test_garbled_three_state_is_refused(monkeypatch, three_states, message):
    real = kit.cell_logic

    def garbled(source, name):
        found = real(source, name)
        found.three_states = dict(three_states)
        return found

    monkeypatch.setattr(kit, "cell_logic", garbled)
    with pytest.raises(CharacteriseError, match=message):
        load_cell("sg13g2_ebufn_2", kit.corner("typ_1p20V_25C"))

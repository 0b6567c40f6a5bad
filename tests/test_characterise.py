from pathlib import Path

import pytest

from rejoule.cells import cell, characterise, logic, schedule, states
from rejoule.cells.cell import CharacteriseError, driven_nodes, insert, load_cell
from rejoule.cells.session import Session
from rejoule.liberty import kit, writer
from rejoule.spice import measure, run
from rejoule.studies import probe

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def a21oi():
    return load_cell("sg13g2_a21oi_1", kit.corner("typ_1p20V_25C"))


def test_cell_set_up(a21oi):
    assert a21oi.inputs == ["A1", "A2", "B1"] and a21oi.outputs == ["Y"]
    assert a21oi.internal == ["net1", "net2"]
    assert a21oi.slews[0] == 0.0186 and a21oi.loads[-1] == 0.3


def test_driven_nodes_leave_out_floating_and_weak_nets(a21oi):
    # A2 low opens the NMOS stack, so net1 floats between MN1 and MN2
    assert driven_nodes(a21oi, {"A1": True, "A2": False, "B1": False}) == {"y": True, "net2": True}
    # both stack devices on pull Y and net1 low; net2 only sees Y through a PMOS, a weak low
    assert driven_nodes(a21oi, {"A1": True, "A2": True, "B1": False}) == {"y": False, "net1": False}
    assert driven_nodes(a21oi, {"A1": False, "A2": False, "B1": True}) == {"y": False, "net2": True}


def test_truth_table_of_the_cdl_netlist(a21oi, tmp_path):
    data = {(a21oi.name, a21oi.corner.name): characterise.new_data(a21oi)}
    ops = states.leakage(Session(2, tmp_path / "build"), [a21oi], data)
    assert len(ops[a21oi.name, a21oi.corner.name]) == 8

    wrong = load_cell("sg13g2_a21oi_1", a21oi.corner)
    wrong.functions = {"Y": logic.parse("!((A1+A2)*B1)")}
    with pytest.raises(CharacteriseError, match="disagrees with the Liberty function.*A1&A2&!B1: Y = 0.000 V, function gives 1.2 V"):
        states.check_truth(wrong, ops[a21oi.name, a21oi.corner.name])


def test_axis_inserts():
    axis = [0.0186, 0.0966, 0.174]
    assert insert(axis, []) == axis
    assert insert(axis, [[1, 0.5]]) == [0.0186, 0.0576, 0.0966, 0.174]
    assert insert(axis, [[2, 0.25], [1, 0.5]]) == [0.0186, 0.0576, 0.0966, 0.11595, 0.174]


@pytest.mark.parametrize("entry", [[0, 0.5], [3, 0.5], [1, 0.0], [1, 1.0]])
def test_axis_inserts_outside_an_interval_fail(entry):
    with pytest.raises(CharacteriseError, match="outside an axis"):
        insert([0.0186, 0.0966, 0.174], [entry])


def test_step_follows_the_faster_of_ramp_and_transition():
    # a fast ramp sets the step
    assert schedule.schedule(18.6e-12, True, 1e-9).step == pytest.approx(18.6e-12 / 0.6 / 50, rel=1e-3)
    # a fast output sets it, on either edge
    assert schedule.schedule(2.5e-9, True, 50e-12).step == pytest.approx(1e-12)
    assert schedule.schedule(2.5e-9, False, 50e-12).step == pytest.approx(1e-12)
    # never above 20 ps
    assert schedule.schedule(2.5e-9, True, 3e-9).step == pytest.approx(20e-12)


def test_schedule_survives_six_digits():
    plan = schedule.schedule(0.0966e-9, False, 0.123456789e-9)
    run.spice_numbers([plan.stop, plan.step])
    open_at, stop, hold = plan.window()
    assert open_at < schedule.LEAD < stop and hold > schedule.HOLD_MIN


def test_schedule_has_room_for_every_hold():
    # a node that settles as late as one hold allows still has room for every hold
    expected = 0.2e-9
    plan = schedule.schedule(0.0966e-9, True, expected)
    latest = (schedule.LEAD + 0.0966e-9 / 0.6 + schedule.SETTLE_SPAN * expected
              + schedule.SETTLE_MARGIN - plan.hold - measure.STRETCH)
    assert latest + measure.HOLDS * plan.hold + measure.STRETCH <= plan.stop * (1 + 1e-12)
    quiet = schedule.quiet_schedule(0.0966e-9, False)
    latest = schedule.LEAD + 0.0966e-9 / 0.6 + schedule.QUIET_SPAN - quiet.hold - measure.STRETCH
    # the stop may equal the sum exactly, so a rounding error of the sum is let through
    assert latest + measure.HOLDS * quiet.hold + measure.STRETCH <= quiet.stop * (1 + 1e-12)


def test_probe_positions():
    axis = [0.0186, 0.0966, 0.174, 0.3294]
    assert probe.value(axis, 0) == 0.0186 and probe.value(axis, 3) == 0.3294
    assert probe.value(axis, 0.5) == pytest.approx(0.0576)
    assert probe.value(axis, 2.25) == pytest.approx(0.174 + 0.25 * (0.3294 - 0.174))
    assert probe.inserts([0, 0.5, 1, 2, 2.25, 3]) == [[1, 0.5], [3, 0.25]]
    # the probe's points and the built axes agree to the last digit
    assert insert(axis, probe.inserts([0, 0.5, 1, 2, 2.25, 3])) == [
        probe.value(axis, p) for p in (0, 0.5, 1, 2, 2.25, 3)]


def abort_render(aborts_always):
    """A render for Session.points whose points abort at 0.5 ns while their step is 1 ps or more."""
    def render(points, tag):
        bad = [0.5e-9 if plan.step >= 1e-12 or index in aborts_always else 10e-9
               for index, (_, _, plan) in enumerate(points)]
        text = (CASES / "session_abort.sp").read_text().format(
            points=len(points), tbads=run.spice_numbers(bad),
            steps=run.spice_numbers(p[2].step for p in points))
        return run.Deck(f"abort_{tag}", text, [p[2].stop for p in points])
    return render


def abort_points(count):
    return [(0.1e-9, 1e-15, schedule.Schedule(0.1e-9, True, 3e-9, 1e-12, gap=5e-12)) for _ in range(count)]


def test_aborted_point_is_repeated_with_a_smaller_step(tmp_path):
    session = Session(2, tmp_path / "build")
    (result,) = session.points([(abort_render(set()), abort_points(3))], "abort")
    assert result.failures == {}
    assert [float(result.plots[p]["time"][-1].real) for p in range(3)] == pytest.approx([3e-9] * 3)
    assert sum(t.simulated_points for t in session.tallies) == 6


def test_point_whose_repeat_aborts_stays_failed(tmp_path):
    session = Session(2, tmp_path / "build")
    (result,) = session.points([(abort_render({1}), abort_points(3))], "abort")
    assert list(result.failures) == [1]
    assert "repeated with a smaller step" in result.failures[1]
    assert result.failures[1].count("Timestep too small") == 2


def test_leakage_counts_the_high_inputs(a21oi, tmp_path):
    data = {(a21oi.name, a21oi.corner.name): characterise.new_data(a21oi)}
    ops = states.leakage(Session(2, tmp_path / "build"), [a21oi], data)[a21oi.name, a21oi.corner.name]
    every_high = ops[states.op_key({"A1": True, "A2": True, "B1": True})]
    every_low = ops[states.op_key({"A1": False, "A2": False, "B1": False})]
    # gate current from the three high inputs is most of this state's leakage
    assert every_high.power > 3 * 1.2 * every_high.current
    # low inputs deliver no power, so VDD's current alone gives it
    assert every_low.power == pytest.approx(1.2 * every_low.current, rel=1e-9)
    written = {entry["when"]: entry["value"] for entry in data[a21oi.name, a21oi.corner.name].leakage}
    assert written["A1&A2&B1"] == every_high.power


# index points of a cell's own

def test_own_inserts_apply_to_their_cell_alone():
    corner = kit.corner("typ_1p20V_25C")
    assert (len(load_cell("sg13g2_a21oi_1", corner).slews), len(load_cell("sg13g2_a21oi_1", corner).loads)) == (10, 10)
    ebufn = load_cell("sg13g2_ebufn_2", corner)
    assert (len(ebufn.slews), len(ebufn.loads)) == (13, 18)
    shared = cell.axes(([0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7], [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]))
    assert shared == cell.axes(([0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7], [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]), "nokit_cell")


def test_own_inserts_with_an_unknown_key_fail(tmp_path, monkeypatch):
    grid = tmp_path / "grid.toml"
    grid.write_text(cell.GRID.read_text() + "\n[cells.sg13g2_buf_8]\nslew_insert = [[1, 0.5]]\n")
    monkeypatch.setattr(cell, "GRID", grid)
    with pytest.raises(cell.CharacteriseError, match="slew_insert"):
        cell.axes(([0.1, 0.2], [1.0, 2.0]), "sg13g2_buf_8")


def test_header_has_templates_of_every_size_once():
    corner = kit.corner("typ_1p20V_25C")
    slews, loads = [0.1, 0.2, 0.3], [1.0, 2.0]
    text = writer.header(corner, slews, loads, [(slews, loads), ([0.1, 0.2, 0.25, 0.3], [1.0, 1.5, 2.0]),
                                                 ([0.1, 0.2, 0.25, 0.3], [1.0, 2.0])])
    for name in ("delay_3x2", "power_3x2", "hidden_3", "delay_4x3", "power_4x3", "hidden_4", "delay_4x2"):
        assert text.count(f"({name})") == 1, name
    assert text.index("delay_3x2") < text.index("delay_4x3")

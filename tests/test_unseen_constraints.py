import os
from pathlib import Path

import pytest

from rejoule.__main__ import main
from rejoule.cells import constraints
from rejoule.cells.cell import load_cell
from rejoule.cells.constraints import ConstraintError
from rejoule.cells.session import Session
from rejoule.checks import bench, unseen_constraints
from rejoule.checks.bench import GateError
from rejoule.liberty import kit

LIBRARY = Path(os.environ.get("REJOULE_LIBRARY", Path(__file__).parent.parent / "liberty" /
                              "rejoule_sg13g2_typ_1p20V_25C.lib"))
CORNER = "typ_1p20V_25C"
KIT_AXIS = [0.0186, 0.51636, 1.263, 2.5074]
PS = 1e-12


@pytest.fixture(scope="module")
def cell():
    return load_cell("sg13g2_dfrbp_1", kit.corner(CORNER))


@pytest.fixture(scope="module")
def written(cell):
    library = bench.read_library(LIBRARY)
    return {item.constraint.name: item for item in
            unseen_constraints.written_tables(cell, bench.library_cell(library, cell.name, LIBRARY), LIBRARY)}


# points

def test_two_axis_points_are_off_the_grid_in_both_axes():
    index_1, index_2 = [0.1, 0.2, 0.5, 0.9, 1.5], [0.01, 0.03, 0.1, 0.2, 0.4]
    found = unseen_constraints.two_axis_points(index_1, index_2)
    assert len(set(found)) == 9
    for x, y in found:
        assert x not in index_1 and y not in index_2
        assert index_1[0] < x < index_1[-1] and index_2[0] < y < index_2[-1]
    # the centre of each corner cell, the last intervals among them
    for corner in [(0.15, 0.02), (0.15, 0.3), (1.2, 0.02), (1.2, 0.3)]:
        assert corner in found


def test_pulse_points_are_every_midpoint():
    assert unseen_constraints.table_points([0.1, 0.3, 0.7, 1.5], []) == [(0.2, None), (0.5, None), (1.1, None)]
    with pytest.raises(GateError, match="no interval"):
        unseen_constraints.midpoints([0.1])


def test_kit_points_stay_where_the_written_axes_add_points():
    written = bench.Table("written", [0.0186, 0.1, 0.51636, 1.263, 2.5074], [], [1, 2, 3, 4, 5])
    shipped = kit.ConstraintTable("RESET_B", "RESET_B", "min_pulse_width", "fall_constraint", tuple(KIT_AXIS), (),
                                  ((1, 2, 3, 4),))
    found = unseen_constraints.points(written, shipped)
    assert found[:4] == [(0.0593, None), (0.30818, None), (0.88968, None), (1.8852, None)]
    assert found[4:] == [(0.26748, None)]


def test_the_clear_pulse_at_its_first_kit_midpoint_is_judged_with_clk_high(written):
    item = written["RESET_B min_pulse_width fall_constraint"]
    assert (0.26748, None) in item.points
    starts = [dict(entry.start) for entry in item.entries((0.26748, None))]
    assert {"CLK": True, "D": True, "RESET_B": True, "IQ": True} in starts
    assert len(starts) == 2


def test_every_table_of_the_flop_is_probed(written):
    assert len(written) == 9
    for item in written.values():
        count = 9 if item.table.index_2 else len(item.table.index_1) - 1
        assert len(item.points) >= count


# the comparison

@pytest.mark.parametrize("direct_ps, floor", [(100.0, False), (-100.0, False), (20.0, True), (-20.0, True)])
def test_bound_just_inside_and_just_past(direct_ps, floor):
    bound = 2.0 if floor else abs(direct_ps) * 0.05
    for sign in (1, -1):
        assert bench.excess((direct_ps + sign * 0.99 * bound) * PS, direct_ps * PS, 0.05, 2 * PS) < 1
        assert bench.excess((direct_ps + sign * 1.01 * bound) * PS, direct_ps * PS, 0.05, 2 * PS) > 1


def fake(item, values_ps):
    """Values of every entry at every point of item: the written reading plus the given change."""
    found = {}
    for point, change in zip(item.points, values_ps):
        for number, entry in enumerate(item.entries(point)):
            # the direct value is the largest over the starts, so the change sits on the last
            found[item.cell.name, item.cell.corner.name, entry] = item.written(point) + (change if number else 0) * PS
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_in_both_orders(written, order):
    item = written["RESET_B min_pulse_width fall_constraint"]
    changes = [0.0] * len(item.points)
    changes[1], changes[-1] = (40.0, 20.0)[::order]
    rows = unseen_constraints.compare([item], fake(item, changes))
    top = bench.worst(rows)
    assert top[3] == (item.points[1] if order == 1 else item.points[-1])
    assert top[5] - top[4] == pytest.approx(40 * PS)


def test_direct_value_is_the_largest_start(written):
    item = written["CLK min_pulse_width rise_constraint"]
    point = item.points[0]
    low, high = item.entries(point)
    values = {(item.cell.name, item.cell.corner.name, low): 100 * PS, (item.cell.name, item.cell.corner.name, high): 90 * PS}
    for other in item.points[1:]:
        for entry in item.entries(other):
            values[item.cell.name, item.cell.corner.name, entry] = item.written(other)
    rows = unseen_constraints.compare([item], values)
    assert rows[0][5] == pytest.approx(100 * PS)


# written tables that cannot be judged

def flop_library(tmp_path, old, new):
    text = LIBRARY.read_text()
    assert old in text
    path = tmp_path / "changed.lib"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, says", [
    ("timing_type : removal_rising;", "timing_type : removal_falling;", "removal_falling against CLK rise_constraint "
                                                                         "is no constraint of the cell"),
    ("related_pin : \"RESET_B\";", "related_pin : \"CLK\";", "is no constraint of the cell"),
    ("rise_constraint (constraint_", "rise_delay (constraint_", "setup_rising against CLK holds rise_delay"),
])
def test_table_that_fits_no_constraint_fails(cell, tmp_path, old, new, says):
    path = flop_library(tmp_path, old, new)
    group = bench.library_cell(bench.read_library(path), cell.name, path)
    with pytest.raises(GateError, match=says):
        unseen_constraints.written_tables(cell, group, path)


def test_a_table_left_out_is_named(cell, written):
    probed = [item for name, item in written.items() if name != "D hold_rising fall_constraint"]
    assert [c.name for c in unseen_constraints.unwritten(cell, probed)] == ["D hold_rising fall_constraint"]


def test_garbled_values_fail(cell, tmp_path):
    text = LIBRARY.read_text()
    start = text.index("timing_type : recovery_rising;")
    at = text.index("values (", start)
    path = tmp_path / "garbled.lib"
    path.write_text(text[:at] + "values ( \"0.1, 0.2\" );\n" + text[text.index(");", at) + 2:])
    group = bench.library_cell(bench.read_library(path), cell.name, path)
    with pytest.raises(GateError, match="values of shape"):
        unseen_constraints.written_tables(cell, group, path)


def test_flop_without_constraint_tables_fails(cell):
    group = bench.library_cell(bench.read_library(LIBRARY), "sg13g2_buf_8", LIBRARY)
    with pytest.raises(GateError, match="has no constraint table"):
        unseen_constraints.written_tables(cell, group, LIBRARY)


def test_a_search_that_misses_fails_the_gate(written, tmp_path, monkeypatch):
    item = written["CLK min_pulse_width fall_constraint"]

    def searched(session, work, events, found, totals, stage, guesses=None, tag=""):
        for cell, entry in work:
            found[cell.name, cell.corner.name, entry] = guesses[cell.name, cell.corner.name, entry]
        cell, entry = work[-1]
        found[cell.name, cell.corner.name, entry] = ConstraintError("no convergence in 24 probes")

    monkeypatch.setattr(constraints, "search", searched)
    monkeypatch.setattr(unseen_constraints.clocked, "pilots", lambda *args: {})
    with pytest.raises(GateError, match="1 of .* searches missed; first sg13g2_dfrbp_1 CLK_min_pulse_width.*"
                                        "no convergence in 24 probes"):
        unseen_constraints.run_searches(None, [item])


# one real search, against the committed table

def test_the_clear_pulse_at_0_2675_ns_with_clk_high(written, tmp_path, monkeypatch):
    item = written["RESET_B min_pulse_width fall_constraint"]
    case = unseen_constraints.Probed(item.cell, item.constraint, item.table, [(0.26748, None)])
    # Q's pilots only time the decks' fine steps and stop, so a fixed delay and transition of Q
    # stand in for them here
    monkeypatch.setattr(unseen_constraints.clocked, "pilots", lambda *args: {})
    monkeypatch.setattr(constraints, "expected_response", lambda cell, events, entry: (300 * PS, 60 * PS))
    values, totals = unseen_constraints.run_searches(Session(2, tmp_path / "build", "test "), [case])
    rows = unseen_constraints.compare([case], values)
    (row,) = rows
    assert row[0] <= 1, unseen_constraints.describe(row)
    high = next(entry for entry in case.entries((0.26748, None)) if dict(entry.start)["CLK"])
    low = next(entry for entry in case.entries((0.26748, None)) if not dict(entry.start)["CLK"])
    key = (item.cell.name, item.cell.corner.name)
    # with CLK high the clear must fight the slave's feedback, and needs the longer pulse
    assert values[(*key, high)] > values[(*key, low)]
    assert totals[key]["all"]["searches"] == 2


def test_bench_without_jobs_is_refused(capsys):
    with pytest.raises(SystemExit) as refused:
        main(["unseen", "constraint", "--cells", "sg13g2_dfrbp_1"])
    assert refused.value.code == 2
    assert "the following arguments are required: --jobs" in capsys.readouterr().err

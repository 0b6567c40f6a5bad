import copy
import dataclasses

import numpy as np
import pytest

from rejoule.cells import arcs, characterise, edges, schedule, states, timing
from rejoule.cells.cell import load_cell
from rejoule.cells.characterise import CellData
from rejoule.cells.schedule import LEAD, MAX_STEP
from rejoule.cells.session import Session, lengthen, renderer
from rejoule.checks import steps
from rejoule.checks.steps import StepError
from rejoule.liberty import kit
from rejoule.spice import measure, run

PS, FJ = 1e-12, 1e-15


# the rule

def test_fine_step_cap():
    # a fiftieth of the faster of ramp and transition, up to 20 ps
    assert schedule._fine_step(1.01 * 50 * MAX_STEP, 2e-9) == pytest.approx(MAX_STEP, rel=1e-12)
    assert schedule._fine_step(0.99 * 50 * MAX_STEP, 2e-9) == pytest.approx(0.99 * MAX_STEP)
    assert schedule._fine_step(2e-9, 0.99 * 50 * MAX_STEP) == pytest.approx(0.99 * MAX_STEP)


def test_fine_stretch_covers_ramp_delay_and_transitions():
    slew, expected, delay, here = 0.0966e-9, 20 * PS, 60 * PS, 45 * PS
    plan = schedule.schedule(slew, True, expected, delay, here)
    ramp = slew / 0.6
    assert plan.fine >= LEAD + ramp + delay + schedule.FINE_SPAN * here
    assert plan.step == schedule._fine_step(ramp, expected)
    assert plan.gap == pytest.approx(schedule.PACE_SHARE * schedule._fine_step(ramp, here), rel=1e-3)
    cap, start, gap, count = plan.pacing()
    assert (cap, start, gap) == (MAX_STEP, LEAD, plan.gap) and start + 4 * gap * count >= plan.fine
    cap, start, _, count = plan.pacing(fine_steps=True)
    assert cap == plan.step and start > plan.stop and count == 1


# runs of one a21oi_1 point

SIDE = (("A1", False), ("A2", True))


@pytest.fixture(scope="module")
def a21oi(tmp_path_factory):
    build = tmp_path_factory.mktemp("steps")
    cell = load_cell("sg13g2_a21oi_1", kit.corner("typ_1p20V_25C"))
    cell.slews, cell.loads = [cell.slews[0]], [cell.loads[0], cell.loads[4]]
    session = Session(2, build)
    data = {(cell.name, cell.corner.name): characterise.new_data(cell)}
    ops = states.leakage(session, [cell], data)[cell.name, cell.corner.name]
    state = next(s for s in arcs.arc_states(cell.inputs, "Y", cell.functions["Y"]) if s.pin == "B1" and s.side == SIDE)
    expected = timing.pilots(session, [cell], data)[cell.name, cell.corner.name, state]
    return {"cell": cell, "state": state, "ops": ops, "session": session, "expected": expected}


def run_point(a21oi, fine_steps, shrink=1.0):
    """Both edges of B1 at the fastest slew and 23.4 fF; shrink scales the estimate of the fine stretch."""
    cell = dataclasses.replace(a21oi["cell"], fine_steps=fine_steps)
    points = timing.arc_points(cell, a21oi["state"], a21oi["expected"], [(cell.slews[0], cell.loads[-1])])
    if shrink != 1.0:
        points = [(slew, load, dataclasses.replace(plan, fine=LEAD + shrink * (plan.fine - LEAD)))
                  for slew, load, plan in points]
    render = renderer(timing.arc_deck, cell, a21oi["state"], f"steps{int(fine_steps)}{shrink:g}")
    (result,) = a21oi["session"].points([(render, points)], "arcs")
    return result, points, ("arc", cell, a21oi["state"], render, points)


def test_step_around_the_edge_and_after(a21oi):
    result, points, _ = run_point(a21oi, False)
    for index, (_, _, plan) in enumerate(points):
        t = result.plot(index)["time"].real
        steps_taken = np.diff(t)
        inside = steps_taken[(t[1:] > LEAD) & (t[1:] <= plan.fine)]
        after = steps_taken[t[1:] > plan.fine + plan.gap]
        assert inside.max() <= plan.gap, f"edge {index}: {inside.max():.3g} s inside, gap {plan.gap:.3g} s"
        assert after.max() <= MAX_STEP * (1 + 1e-9), f"edge {index}: {after.max():.3g} s after the stretch"
        assert after.max() >= min(MAX_STEP, 2 * plan.gap) * (1 - 1e-9), (
            f"edge {index}: the step stays fine after the stretch")


def test_point_whose_window_outlasts_its_estimate(a21oi):
    # the fine stretch cut to a tenth of its estimate ends before the output has settled, so the
    # edge is run again with a stretch past its settling, and gives the fine step's figures
    fine, points, _ = run_point(a21oi, True)
    cut, cut_points, job = run_point(a21oi, False, shrink=0.1)
    key = (job[1].name, job[1].corner.name)
    cell, state, ops = a21oi["cell"], a21oi["state"], a21oi["ops"]
    short = timing.measure_arc_point(cell, state, cut, cut_points, 0, ops)
    first = {position: cut.plot(position) for position in range(2)}
    for position, (_, _, plan) in enumerate(cut_points):
        edge = edges.measure_edge(cell, first[position], "B1", "Y", state.side, plan.rising, plan.window(), ops)
        assert edge.window.settle > plan.fine

    lengthen(a21oi["session"], [job], [cut], {key: ops})
    assert all(cut.plot(position) is not first[position] for position in range(2))
    reference = timing.measure_arc_point(cell, state, fine, points, 0, ops)
    values = timing.measure_arc_point(cell, state, cut, cut_points, 0, ops)
    ratios = {table: abs(value - reference[table]) / steps.bound(table, reference[table])
              for table, value in values.items()}
    assert max(ratios.values()) <= 1, ratios

    # the cut stretch alone misses, which is what the repeat is for
    assert max(abs(value - reference[table]) / steps.bound(table, reference[table])
               for table, value in short.items()) > 1


# the comparison

def record(cell="sg13g2_test_1"):
    data = CellData(cell, "typ_1p20V_25C", 1.2, 9.0, [0.1, 0.2], [0.001, 0.01], {"Y": "!A"})
    data.arcs = [{"pin": "A", "output": "Y", "when": "", "side": [], "sdf_cond": "", "sense": "negative_unate",
                  "tables": {"cell_rise": [[100 * PS, 120 * PS], [130 * PS, 150 * PS]],
                             "rise_transition": [[20 * PS, 40 * PS], [30 * PS, 50 * PS]],
                             "cell_fall": [[80 * PS, 90 * PS], [95 * PS, 110 * PS]],
                             "fall_transition": [[15 * PS, 30 * PS], [25 * PS, 45 * PS]],
                             "rise_power": [[2 * FJ, 2.5 * FJ], [3 * FJ, 3.5 * FJ]],
                             "fall_power": [[1 * FJ, 1.5 * FJ], [2 * FJ, 2.5 * FJ]]}}]
    data.hidden = [{"pin": "A", "side": [], "when": "B", "rise_power": [-1 * FJ, -1.2 * FJ],
                    "fall_power": [1 * FJ, 1.2 * FJ]}]
    return data


@pytest.mark.parametrize("table, reference, floor", [
    ("cell_rise", 150 * PS, False), ("fall_transition", 15 * PS, True),
    ("rise_power", 10 * FJ, False), ("fall_power", 1 * FJ, True)])
def test_change_just_inside_and_just_past_a_tenth(table, reference, floor):
    share, minimum = (0.005, 0.02 * FJ) if "power" in table else (0.005, 0.2 * PS)
    allowed = minimum if floor else share * reference
    assert (minimum > share * reference) == floor
    for factor, past in ((0.99, False), (1.01, True)):
        before, after = record(), record()
        before.arcs[0]["tables"][table][1][0] = reference
        after.arcs[0]["tables"][table][1][0] = reference + factor * allowed
        worst = steps.worst_by_quantity(steps.changes(before, after))
        quantity = next(q for q, tables in steps.QUANTITIES.items() if table in tables)
        assert (worst[quantity].ratio > 1) == past and worst[quantity].table == table


def test_worst_change_in_both_orders():
    small, large = record(), record()
    small.arcs[0]["tables"]["rise_transition"][0][0] += 0.1 * PS
    large.arcs[0]["tables"]["fall_transition"][1][1] += 0.3 * PS
    for pair in ((small, large), (large, small)):
        found = steps.changes(record(), pair[0]) + steps.changes(record(), pair[1])
        worst = steps.worst_by_quantity(found)["transition"]
        assert worst.table == "fall_transition" and worst.ratio == pytest.approx(0.3 / 0.225)


def test_hidden_power_is_compared():
    data = record()
    data.hidden[0]["fall_power"][1] += 0.05 * FJ
    worst = steps.worst_by_quantity(steps.changes(record(), data))["energy"]
    assert worst.item == "A hidden when B" and worst.ratio == pytest.approx(0.05 / 0.02)


def test_garbled_or_missing_records_fail(tmp_path):
    missing = record()
    missing.arcs = []
    with pytest.raises(StepError, match="missing from the run under test"):
        steps.changes(record(), missing)
    with pytest.raises(StepError, match="missing from the reference run"):
        steps.changes(missing, record())
    garbled = record()
    garbled.arcs[0]["tables"]["cell_fall"][0][1] = None
    with pytest.raises(StepError, match="holds None, not a number"):
        steps.changes(record(), garbled)
    other = copy.deepcopy(record())
    other.loads = [0.001, 0.02]
    with pytest.raises(StepError, match="different index values"):
        steps.changes(record(), other)
    with pytest.raises(StepError, match="does not exist"):
        steps.compare(tmp_path / "fine", tmp_path / "build", "typ_1p20V_25C", ["sg13g2_test_1"])
    for folder in ("fine", "build"):
        (tmp_path / folder / "cells" / "typ_1p20V_25C").mkdir(parents=True)
        (tmp_path / folder / "cells" / "typ_1p20V_25C" / "sg13g2_test_1.json").write_text("{ garbled")
    with pytest.raises(StepError, match="unreadable"):
        steps.compare(tmp_path / "fine", tmp_path / "build", "typ_1p20V_25C", ["sg13g2_test_1"])

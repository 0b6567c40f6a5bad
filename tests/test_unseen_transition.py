import os
import re
from pathlib import Path

import pytest

from rejoule.cells import characterise, states, timing
from rejoule.cells.cell import load_cell
from rejoule.cells.session import Session
from rejoule.checks import bench, unseen_transition
from rejoule.checks.bench import GateError
from rejoule.liberty import kit

LIBRARY = Path(os.environ.get("REJOULE_LIBRARY", Path(__file__).parent.parent / "liberty" /
                              "rejoule_sg13g2_typ_1p20V_25C.lib"))
CORNER = "typ_1p20V_25C"
PS = 1e-12


def written_groups(name, path=LIBRARY):
    cell = load_cell(name, kit.corner(CORNER))
    return cell, unseen_transition.groups_of(cell, bench.library_cell(bench.read_library(path), name, path), path)


def group(found, label):
    return next((g, by_table) for g, by_table in found if g.label == label)


def test_xor2_groups_hold_the_fixed_case():
    _, found = written_groups("sg13g2_xor2_1")
    assert sorted(g.label for g, _ in found) == ["A->X combinational", "B->X combinational"]
    b, by_table = group(found, "B->X combinational")
    assert len(b.states) == 2 and by_table["rise_transition"] == b.states
    assert b.points["rise_transition"][-1] == (0.1353, 0.0024)
    assert len(b.points["rise_transition"]) == 6 and len(b.points["fall_transition"]) == 5
    assert unseen_transition.missing_fixed(found, ["sg13g2_xor2_1"]) == []


def test_a_library_without_the_fixed_case_fails(tmp_path):
    assert unseen_transition.missing_fixed([], ["sg13g2_xor2_1"]) == ["sg13g2_xor2_1 B->X rise_transition at "
                                                                     "0.1353 ns and 0.0024 pF"]
    assert unseen_transition.missing_fixed([], ["sg13g2_buf_8"]) == []


def test_three_state_groups_take_the_states_of_their_edge():
    cell, found = written_groups("sg13g2_ebufn_2")
    enable, by_enable = group(found, "TE_B->Z three_state_enable")
    disable, by_disable = group(found, "TE_B->Z three_state_disable")
    assert [s.driven for s in by_enable["rise_transition"]] == [True]
    assert [s.driven for s in by_enable["fall_transition"]] == [False]
    assert [s.driven for s in by_disable["rise_transition"]] == [False]
    assert [s.driven for s in by_disable["fall_transition"]] == [True]
    # the three-state tables are read at the total capacitance and run at the external load
    point = enable.points["rise_transition"][0]
    assert enable.run_at("rise_transition", point)[1] == pytest.approx(point[1] - enable.own["rise_transition"],
                                                                     abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_state_in_both_orders(order):
    _, found = written_groups("sg13g2_xor2_1")
    b, by_table = group(found, "B->X combinational")
    direct = {}
    for name, table in b.tables.items():
        for point in b.points[name]:
            written = table.at(*point)
            for state, change in zip(b.states, (0.0, -3.0)[::order]):
                direct.setdefault((b.cell, state, point), {})[name] = written + change * PS
    rows = unseen_transition.compare([(b, by_table)], direct)
    # the larger state is the written value itself
    assert max(row[0] for row in rows) == pytest.approx(0.0, abs=1e-9)
    for state, change in zip(b.states, (10.0, 30.0)[::order]):
        for point in b.points["rise_transition"]:
            direct[b.cell, state, point]["rise_transition"] = b.tables["rise_transition"].at(*point) + change * PS
    worst = bench.worst(unseen_transition.compare([(b, by_table)], direct))
    assert worst[3] == "rise_transition" and worst[7] - worst[6] == pytest.approx(30 * PS)


def test_a_state_without_the_table_fails():
    _, found = written_groups("sg13g2_xor2_1")
    b, by_table = group(found, "B->X combinational")
    direct = {(b.cell, state, point): {} for state in b.states for points in b.points.values() for point in points}
    with pytest.raises(GateError, match="no state's direct run gives it"):
        unseen_transition.compare([(b, by_table)], direct)


def test_garbled_transition_table_fails(tmp_path):
    # every rise_transition of xor2_1 cut to two values, the group without when's among them
    text = LIBRARY.read_text()
    start = text.index("cell (sg13g2_xor2_1)")
    cell = text[start:]
    cell = re.sub(r"(rise_transition \([^)]*\) \{[^}]*?values \().*?(\);)", r'\1 "0.1, 0.2" \2', cell, flags=re.S)
    path = tmp_path / "garbled.lib"
    path.write_text(text[:start] + cell)
    with pytest.raises(GateError, match="values of shape"):
        written_groups("sg13g2_xor2_1", path)


def test_fixed_case_against_direct_runs(tmp_path):
    # xor2_1's group without when on B, rising, at 0.1353 ns and 0.0024 pF, against a direct run of
    # each of its two states
    cell, found = written_groups("sg13g2_xor2_1")
    b, by_table = group(found, "B->X combinational")
    session = Session(2, tmp_path / "build")
    data = {(cell.name, CORNER): characterise.new_data(cell)}
    ops = states.leakage(session, [cell], data)
    pilots = timing.pilots(session, [cell], data)
    point = (0.1353, 0.0024)
    requests = [(cell, state, pilots[cell.name, CORNER, state], [point], 0.0) for state in b.states]
    direct = characterise.direct_values(session, requests, ops, "fixed case", "test")
    largest = max(direct[cell.name, state, point]["rise_transition"] for state in b.states)
    written = b.tables["rise_transition"].at(*point)
    assert bench.excess(written, largest, 0.05, 2 * PS) <= 1, (written, largest)


def test_nothing_to_judge_fails():
    with pytest.raises(GateError, match="nothing was compared"):
        unseen_transition.summary([], [])

import copy
import math
from types import SimpleNamespace

import numpy as np
import pytest

from rejoule.cells import clocked, tristate
from rejoule.cells.arcs import ArcState, ThreeStateState
from rejoule.cells.cell import CharacteriseError, axes, load_cell
from rejoule.cells.timing import Expected
from rejoule.liberty import kit
from rejoule.spice import run
from rejoule.studies import probe

CORNER = "typ_1p20V_25C"


@pytest.fixture(scope="module")
def ebufn():
    return load_cell("sg13g2_ebufn_2", kit.corner(CORNER))


# axes

def test_three_state_cell_is_probed_on_external_loads(ebufn):
    shipped = kit.cell_logic(ebufn.corner, ebufn.name)
    slews, loads = probe.shipped_axes(ebufn)
    assert slews == shipped.axes[0]
    assert loads == [0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6]

    # the kit's axis is the total net capacitance, Z's own rise capacitance included
    own = shipped.capacitances["Z"][0]
    assert shipped.axes[1][0] == pytest.approx(0.001 + own, rel=1e-6, abs=0)
    assert loads != shipped.axes[1]

    # grid.toml's inserts, the shared ones and ebufn_2's own, fall on the same axis that the build uses
    assert [probe.value(loads, p) for p in (0, 0.015625, 0.125, 0.25, 0.5, 1)] == [
        ebufn.loads[0], ebufn.loads[1], ebufn.loads[5], ebufn.loads[8], ebufn.loads[9], ebufn.loads[10]]
    assert axes((slews, loads), ebufn.name)[1] == ebufn.loads


def test_other_cells_keep_the_kit_axes():
    cell = load_cell("sg13g2_a21oi_1", kit.corner(CORNER))
    assert probe.shipped_axes(cell) == kit.cell_logic(cell.corner, cell.name).axes


def test_three_state_decks_load_z_with_the_external_load(ebufn):
    state = ThreeStateState("TE_B", "Z", (("A", True),), enable=False, driven=True)
    expected = tristate.Expected([18.6e-12, 2.5074e-9], [1e-15, 0.6e-12],
                                 np.array([[20e-12, 900e-12], [60e-12, 950e-12]]),
                                 np.array([[30e-12, 500e-12], [90e-12, 600e-12]]))
    item = probe.Probed(ebufn, "tristate", state, expected, own=4.5e-15)
    points = item.points([(0.0576, 0.0239)])
    assert item.edges == 3 and len(points) == 3
    assert [plan.role for _, _, plan in points] == list(tristate.ROLES)
    assert {load for _, load, _ in points} == {0.0239e-12}
    deck = item.renderer("probe0")(points, "")
    assert "compose loads values 2.39e-14 2.39e-14 2.39e-14 0" in deck.text


# bounds and kinds

@pytest.mark.parametrize("table, kind", [("cell_rise", "delay"), ("fall_transition", "transition"),
                                         ("rise_power", "energy"), ("enable cell_fall", "enable delay"),
                                         ("disable rise_transition", "disable transition"),
                                         ("disable fall_power", "disable energy")])
def test_table_kind(table, kind):
    assert probe.table_kind(table) == kind


def test_three_state_tables_take_the_bound_of_their_table():
    assert probe.bound("enable cell_rise") == (0.05, 2e-12)
    assert probe.bound("disable fall_power") == (0.05, 0.2e-15)
    with pytest.raises(CharacteriseError, match="no bound for table 'enable leakage'"):
        probe.bound("enable leakage")


# judging a round

SLEWS = [0.1, 0.3, 0.7]         # ns
LOADS = [0.002, 0.01, 0.05]     # pF


def fake(cell="sg13g2_fake_1", kind="arc"):
    state = ArcState("A", "Y", (), "positive_unate")
    return probe.Probed(SimpleNamespace(name=cell, slews=SLEWS, loads=LOADS), kind, state, None)


def measured_from(item, tables, positions=(0, 0.5, 1, 1.5, 2)):
    """Every position's values, each table a function of (slew ns, load pF)."""
    return {(item.cell.name, item.name, (s, l)): {name: function(probe.value(SLEWS, s), probe.value(LOADS, l))
                                                  for name, function in tables.items()}
            for s in positions for l in positions}


def bilinear(slew, load):
    # every corner of every interval differs
    return 1e-9 * (0.03 + 0.2 * slew + 3.0 * load + 5.0 * slew * load)


def test_bilinear_table_judges_exactly():
    item = fake()
    judged = probe.judge([item], measured_from(item, {"cell_rise": bilinear}), [0, 1, 2], [0, 1, 2])
    ratios = [m.ratio for worst in (judged.slew_worst, judged.load_worst, judged.centre_worst) for m in worst.values()]
    assert len(ratios) == 2 + 2 + 2 * 2
    assert max(ratios) < 1e-9


def curved(slew, load):
    return bilinear(slew, load) + 1e-9 * 2.0 * load ** 2 + 1e-9 * 0.1 * slew ** 2


def test_off_grid_in_both_axes_and_the_last_interval():
    item = fake()
    judged = probe.judge([item], measured_from(item, {"cell_rise": curved}), [0, 1, 2], [0, 1, 2])

    # the last interval's midpoint of each axis, by hand; the curvature is the same on every line
    # of the other axis, so the worst ratio is where the value, and with it the bound, is smallest
    for worst, (slew, load), (low, high) in ((judged.load_worst[1.5], (0.1, 0.03), ((0.1, 0.01), (0.1, 0.05))),
                                             (judged.slew_worst[1.5], (0.5, 0.002), ((0.3, 0.002), (0.7, 0.002)))):
        guess = (curved(*low) + curved(*high)) / 2
        ratio = abs(guess - curved(slew, load)) / max(0.05 * curved(slew, load), 2e-12)
        assert (worst.slew, worst.load) == (slew, load)
        assert worst.ratio == pytest.approx(ratio, rel=1e-9, abs=0)
        assert 0.01 < worst.ratio < 1

    # the last centre, off the grid in both axes
    slew, load = 0.5, 0.03
    guess = (curved(0.3, 0.01) + curved(0.3, 0.05) + curved(0.7, 0.01) + curved(0.7, 0.05)) / 4
    centre = judged.centre_worst[1.5, 1.5]
    assert (centre.slew, centre.load) == (slew, load)
    assert centre.interpolated == pytest.approx(guess, rel=1e-12, abs=0)
    assert centre.simulated == pytest.approx(curved(slew, load), rel=1e-12, abs=0)


def test_worst_is_kept_in_both_orders():
    small = probe.Miss(0.4, "a", "arc", "cell_rise", 0.1, 0.002, 1e-11, 1e-11)
    large = probe.Miss(0.9, "a", "arc", "cell_fall", 0.1, 0.002, 1e-11, 1e-11)
    for first, second in ((small, large), (large, small)):
        worst = {}
        probe._keep(worst, 0.5, first)
        probe._keep(worst, 0.5, second)
        assert worst[0.5] is large


def test_each_cell_and_kind_keeps_its_own_worst():
    item, other = fake(), fake("sg13g2_other_1")
    measured = {**measured_from(item, {"cell_rise": curved, "rise_power": lambda s, l: 1e-15 * (2 + s + 30 * l)}),
                **measured_from(other, {"cell_rise": bilinear})}
    for order in ([item, other], [other, item]):
        judged = probe.judge(order, measured, [0, 1, 2], [0, 1, 2])
        assert set(judged.by_kind) == {("sg13g2_fake_1", "delay"), ("sg13g2_fake_1", "energy"),
                                       ("sg13g2_other_1", "delay")}
        delay = judged.by_kind["sg13g2_fake_1", "delay"]
        assert delay[0].ratio > 0.01 and judged.by_kind["sg13g2_other_1", "delay"][0].ratio < 1e-9
        cells = probe.by_cell(judged)
        assert [cell for cell, _, _ in cells] == ["sg13g2_fake_1", "sg13g2_other_1"]
        assert cells[0][1] is delay[0] and cells[0][2] is delay[1]


def test_group_without_when_is_judged_where_its_states_cross():
    # each state's transition is bilinear and judged exactly, but the larger of the two, which the
    # group without when holds, bends where they cross inside the interval from 0.3 to 0.7 ns
    cell = SimpleNamespace(name="sg13g2_fake_1", slews=SLEWS, loads=LOADS)
    low = probe.Probed(cell, "arc", ArcState("A", "Y", (("B", False),), "positive_unate"), None)
    high = probe.Probed(cell, "arc", ArcState("A", "Y", (("B", True),), "negative_unate"), None)
    measured = {**measured_from(low, {"rise_transition": lambda s, l: 1e-9 * (0.03 + 0.2 * s)}),
                **measured_from(high, {"rise_transition": lambda s, l: 1e-9 * (0.2 - 0.3 * s)})}
    for order in ([low, high], [high, low]):
        judged = probe.judge(order, dict(measured), [0, 1, 2], [0, 1, 2])
        worst = judged.slew_worst[1.5]
        assert worst.arc == "A->Y without when"
        # the line from 0.11 ns to 0.17 ns reads 0.14 ns at 0.5 ns, where the larger state gives 0.13 ns
        assert worst.interpolated == pytest.approx(0.14e-9) and worst.simulated == pytest.approx(0.13e-9)
        assert worst.ratio == pytest.approx(0.01 / (0.05 * 0.13))
        assert judged.slew_worst[0.5].ratio < 1e-9


def test_missing_point_fails():
    item = fake()
    measured = measured_from(item, {"cell_rise": curved})
    del measured[item.cell.name, item.name, (1.5, 0.5)]
    with pytest.raises(CharacteriseError, match="no point of sg13g2_fake_1 A->Y when always at slew position 1.5, "
                                                "load position 0.5"):
        probe.judge([item], measured, [0, 1, 2], [0, 1, 2])


def test_value_that_is_not_a_number_fails():
    item = fake()
    for position in ((1, 1), (0.5, 1.5)):
        measured = measured_from(item, {"cell_rise": curved})
        measured[item.cell.name, item.name, position]["cell_rise"] = math.nan
        with pytest.raises(CharacteriseError, match="cell_rise"):
            probe.judge([item], measured, [0, 1, 2], [0, 1, 2])


# splits

def round_with(slew_ratio, load_ratio, centre_ratio):
    miss = lambda ratio: probe.Miss(ratio, "a", "arc", "cell_rise", 0.1, 0.002, 1e-11, 1e-11)
    return probe.Round([0, 1, 2], [0, 1, 2], {0.5: miss(slew_ratio), 1.5: miss(0.1)},
                       {0.5: miss(0.1), 1.5: miss(load_ratio)}, {(1.5, 0.5): miss(centre_ratio)}, {})


def test_a_miss_just_past_the_bound_splits():
    assert probe.splits(round_with(1.001, 0.1, 0.1)) == ({0.5}, set())
    assert probe.splits(round_with(0.1, 1.001, 0.1)) == (set(), {1.5})
    assert probe.splits(round_with(1.0, 1.0, 1.0)) == (set(), set())
    assert probe.splits(round_with(0.1, 0.1, 1.001)) == ({1.5}, {0.5})


def test_a_centre_miss_in_a_split_interval_is_judged_again():
    judged = round_with(0.1, 0.1, 1.5)
    judged.load_worst[0.5] = probe.Miss(1.2, "a", "arc", "cell_rise", 0.1, 0.006, 1e-11, 1e-11)
    assert probe.splits(judged) == (set(), {0.5})


# the report's result

def test_result_names_every_cell():
    item, other = fake(), fake("sg13g2_other_1")
    measured = {**measured_from(item, {"cell_rise": curved}), **measured_from(other, {"cell_rise": bilinear})}
    judged = probe.judge([item, other], measured, [0, 1, 2], [0, 1, 2])
    judged.split_slews, judged.split_loads = probe.splits(judged)
    lines = probe.conclusion([judged])
    assert lines[0].startswith("The last round (0) has a worst ratio of ")
    assert any(line.startswith("The worst ratio of sg13g2_fake_1 is ") for line in lines)
    assert "The worst ratio of sg13g2_other_1 is 0.00 at the interval midpoints and 0.00 at the interval centres." \
        in lines
    assert lines[-1] == "No interval of the last round's grid misses at its midpoints or its centre."


def test_report_names_the_commit_the_run_started_from(monkeypatch):
    heads = iter(["a85d812\n", "", "2e89d3f\n", ""])
    monkeypatch.setattr(run.subprocess, "run", lambda *args, **kwargs: SimpleNamespace(stdout=next(heads)))
    run.source.cache_clear()
    try:
        assert run.source("rejoule") == ("a85d812", [])
        item = fake()
        judged = probe.judge([item], measured_from(item, {"cell_rise": bilinear}), [0, 1, 2], [0, 1, 2])
        cell = SimpleNamespace(name="sg13g2_fake_1", three_states={}, storage=None)
        text = probe.report(CORNER, [cell], [judged], [], "test")
        assert "Run: `test` on commit a85d812, " in text
    finally:
        run.source.cache_clear()


# sg13g2_dfrbp_1's clock and reset arcs

@pytest.fixture(scope="module")
def dfrbp():
    return load_cell("sg13g2_dfrbp_1", kit.corner(CORNER))


def test_written_positions_fall_on_the_written_axes(dfrbp, ebufn):
    assert probe.written_positions(dfrbp) == ([0, 0.5, 1, 2, 3, 4, 4.5, 5, 5.5, 6],
                                              [0, 0.125, 0.25, 0.5, 1, 2, 3, 4, 5, 6])
    for cell in (dfrbp, ebufn):
        slews, loads = probe.shipped_axes(cell)
        slew_positions, load_positions = probe.written_positions(cell)
        assert [probe.value(slews, p) for p in slew_positions] == cell.slews
        assert [probe.value(loads, p) for p in load_positions] == cell.loads


def events(cell):
    return {clocked.item(state): state for state in cell.event_states()}


def flat_expected(cell):
    # 60 ps transitions and 150 ps delays over the whole shipped grid
    slews = [cell.slews[0] * 1e-9, cell.slews[-1] * 1e-9]
    loads = [cell.loads[0] * 1e-12, cell.loads[-1] * 1e-12]
    return Expected(slews, loads, {rising: np.full((2, 2), 60e-12) for rising in (True, False)},
                    {rising: np.full((2, 2), 150e-12) for rising in (True, False)})


@pytest.fixture()
def clock_q(dfrbp):
    cell = copy.copy(dfrbp)
    cell.slews, cell.loads = probe.shipped_axes(dfrbp)
    return probe.Probed(cell, "event", events(cell)["CLK->Q rising_edge"], flat_expected(cell))


@pytest.mark.parametrize("asked, extra", [([(0.0966, 0.0312), (0.0966, 0.001)], []),
                                          ([(0.0966, 0.001), (0.0966, 0.0312)], []),
                                          ([(0.0576, 0.0312), (0.0966, 0.0312)], [(0.0576, 0.001), (0.0966, 0.001)])])
def test_event_runs_each_slews_first_load(clock_q, asked, extra):
    assert clock_q.name == "CLK->Q rising_edge" and clock_q.edges == 2
    assert clock_q.grid(asked) == asked + extra

    # every start of each point in turn, the asked points first
    points = clock_q.points(asked)
    assert len(points) == 2 * len(asked + extra)
    for index, (slew, load) in enumerate(asked + extra):
        pair = points[2 * index:2 * index + 2]
        assert [(p[0], p[1]) for p in pair] == [(slew * 1e-9, load * 1e-12)] * 2
        assert [p[2].start for p in pair] == list(clock_q.state.starts)


def test_event_deck_proposes_each_stored_state(clock_q):
    points = clock_q.points([(0.0966, 0.0312)])
    deck = clock_q.renderer("probe0")(points, "")
    assert deck.name == "typ_1p20V_25C/sg13g2_dfrbp_1/probe0_CLK_Q_rising_edge_always"
    assert ".nodeset v(xdut.net4)={ns_net4} v(xdut.net6)={ns_net6} v(xdut.net5)={ns_net5} v(xdut.net2)={ns_net2}" \
        in deck.text
    # D low with the bit set, then D high with it clear, and with CLK low the master follows D
    assert "compose levels_lvl_d values 0 1.2 0 1.2 0" in deck.text
    assert "compose levels_ns_net5 values 1.2 0 1.2 0 0" in deck.text
    assert "compose levels_ns_net4 values 0 1.2 0 1.2 0" in deck.text


@pytest.mark.parametrize("reverse", [False, True])
def test_event_values_come_back_in_the_asked_order(clock_q, monkeypatch, reverse):
    asked = [(0.0576, 0.0312), (0.0576, 0.001), (0.0966, 0.0312)]
    if reverse:
        asked = asked[::-1]
    seen = {}

    def values_at(cell, state, result, points, grid, ops):
        seen["grid"] = grid
        return {point: {"cell_rise": point[0] + point[1]} for point in grid}

    monkeypatch.setattr(probe.clocked, "values_at", values_at)
    found = clock_q.values(None, clock_q.points(asked), asked, {})
    assert found == [{"cell_rise": slew + load} for slew, load in asked]
    assert seen["grid"] == clock_q.grid(asked) and (0.0966, 0.001) in seen["grid"]


def test_event_failure_names_the_point(clock_q, monkeypatch):
    def values_at(cell, state, result, points, grid, ops):
        raise probe.MeasureError("at 0.0966 ns and 0.001 pF: Q starts at 0.612 V")

    monkeypatch.setattr(probe.clocked, "values_at", values_at)
    with pytest.raises(CharacteriseError, match=r"^probe point sg13g2_dfrbp_1 CLK->Q rising_edge at 0.0966 ns "
                                                r"and 0.001 pF: Q starts at 0.612 V$"):
        clock_q.values(None, [], [(0.0966, 0.0312)], {})


def test_event_states_keep_their_own_worst_in_either_order():
    clock = probe.Probed(SimpleNamespace(name="sg13g2_fake_1", slews=SLEWS, loads=LOADS), "event",
                         events(load_cell("sg13g2_dfrbp_1", kit.corner(CORNER)))["CLK->Q rising_edge"], None)
    reset = fake()
    measured = {**measured_from(clock, {"cell_rise": curved, "rise_power": lambda s, l: 1e-15 * (2 + s + 30 * l)}),
                **measured_from(reset, {"cell_rise": bilinear})}
    worst = None
    for order in ([clock, reset], [reset, clock]):
        judged = probe.judge(order, measured, [0, 1, 2], [0, 1, 2])
        delay = judged.by_kind["sg13g2_fake_1", "delay"]
        assert delay[0].arc == "CLK->Q rising_edge" and delay[0].ratio > 0.01
        assert worst is None or (delay[0].ratio, delay[1].ratio) == worst
        worst = (delay[0].ratio, delay[1].ratio)


def test_report_describes_the_flop_and_the_written_start():
    item = fake()
    judged = probe.judge([item], measured_from(item, {"cell_rise": bilinear}, (0, 0.25, 0.5, 0.75, 1, 1.5, 2)),
                         [0, 0.5, 1, 2], [0, 1, 2])
    flop = SimpleNamespace(name="sg13g2_fake_1", three_states={}, storage=object())
    text = probe.report(CORNER, [flop], [judged], [], "test")
    assert "The clock and clear or preset edges of sg13g2_fake_1 are probed" in text
    assert "The first round judges the axes that the cells are written on" in text
    plain = probe.report(CORNER, [SimpleNamespace(name="sg13g2_fake_1", three_states={}, storage=None)],
                         [probe.judge([item], measured_from(item, {"cell_rise": bilinear}), [0, 1, 2], [0, 1, 2])],
                         [], "test")
    assert "clear or preset edges" not in plain and "written on" not in plain

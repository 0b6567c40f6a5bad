import math
import os
from pathlib import Path

import numpy as np
import pytest

from rejoule.cells import constraints as search
from rejoule.cells.cell import load_cell
from rejoule.cells.constraints import (CAPTURED, FAILED, NOT_CAPTURED, ConstraintError, Entry, Probe, derive,
                                       probe, table_values)
from rejoule.cells.session import Session
from rejoule.checks import bench
from rejoule.liberty import kit, writer
from rejoule.liberty.kit import ConstraintTable, KitError
from rejoule.spice.raw import Plot

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
LIBRARY = Path(os.environ.get("REJOULE_LIBRARY", ROOT / "liberty" / "rejoule_sg13g2_typ_1p20V_25C.lib"))
VDD = 1.2
PS = 1e-12


@pytest.fixture(scope="module")
def cell():
    return load_cell("sg13g2_dfrbp_1", kit.corner("typ_1p20V_25C"))


@pytest.fixture(scope="module")
def kinds(cell):
    return {c.name: c for c in search.constraints(cell)}


def captured(x_ps, delay_ps):
    return Probe(x_ps * PS, CAPTURED, delay_ps * PS, VDD)


def missed(x_ps, peak=0.001):
    return Probe(x_ps * PS, NOT_CAPTURED, peak=peak)


# the constraints of dfrbp_1

def test_every_shipped_table_has_a_constraint(cell, kinds):
    shipped = {(t.pin, t.type, t.table) for t in cell.constraint_tables}
    assert shipped == {(c.pin, c.type, c.table) for c in kinds.values()}
    assert len(shipped) == 9
    entries = [e for c in kinds.values() for e in search.entries(cell, c)]
    # the kit's 4 x 4 and 4-point axes with the typical corner's added points: 10 x 9 and 6
    assert len({(e.constraint.name, e.i, e.j) for e in entries}) == 6 * 90 + 3 * 6
    assert len(entries) == 6 * 90 + 3 * 6 * 2


def test_each_search_starts_from_the_entry_before_it_in_its_row(cell, kinds):
    entries = search.entries(cell, kinds["D hold_rising fall_constraint"])
    known = {entry: entry for entry in entries}
    for entry in entries:
        before = search.neighbour(entry)
        if entry.j == 0:
            assert before is None
            continue
        assert (before.i, before.j) == (entry.i, entry.j - 1)
        assert known[before].related_slew < entry.related_slew
    assert all(search.neighbour(e) is None for e in search.entries(cell, kinds["CLK min_pulse_width rise_constraint"]))


def test_starts_are_states_the_flop_holds(cell, kinds):
    for c in kinds.values():
        for start in c.starts:
            assert cell.storage.valid(dict(start)), (c.name, start)


def test_setup_starts_from_the_old_data_and_hold_from_the_taken_level(kinds):
    setup = dict(kinds["D setup_rising rise_constraint"].starts[0])
    assert setup == {"CLK": False, "D": False, "RESET_B": True, "IQ": False}
    hold = dict(kinds["D hold_rising rise_constraint"].starts[0])
    assert hold == {"CLK": False, "D": False, "RESET_B": True, "IQ": True}
    for name in ("RESET_B recovery_rising rise_constraint", "RESET_B removal_rising rise_constraint"):
        assert dict(kinds[name].starts[0]) == {"CLK": False, "D": True, "RESET_B": False, "IQ": False}


def test_pulse_widths_take_both_sides(kinds):
    clock = kinds["CLK min_pulse_width rise_constraint"]
    assert [dict(s)["D"] for s in clock.starts] == [True, False]
    assert all(not dict(s)["CLK"] for s in clock.starts)
    assert all(dict(s)["CLK"] for s in kinds["CLK min_pulse_width fall_constraint"].starts)
    reset = kinds["RESET_B min_pulse_width fall_constraint"]
    assert [dict(s)["CLK"] for s in reset.starts] == [False, True]
    assert reset.test == search.SWITCHES and clock.test == search.PUSHOUT


def test_removal_bracket_spans_both_signs(cell, kinds):
    (entry, *_) = search.entries(cell, kinds["RESET_B removal_rising rise_constraint"])
    failing, passing = search.bracket(entry)
    assert failing < 0 < passing
    (entry, *_) = search.entries(cell, kinds["D setup_rising rise_constraint"])
    failing, passing = search.bracket(entry)
    assert failing < 0 < passing and passing > -failing


@pytest.mark.parametrize("name", ["D setup_rising fall_constraint", "RESET_B removal_rising rise_constraint",
                                  "CLK min_pulse_width fall_constraint"])
def test_timeline_holds_every_edge_at_both_ends(cell, kinds, name):
    for entry in search.entries(cell, kinds[name]):
        plan = search.timeline(cell, entry, 200e-12, 50e-12)
        ramps = search.ramps(entry)
        for x in search.bracket(entry):
            for pin, factors in entry.constraint.moves:
                for factor in factors:
                    middle = plan.t0 + factor * x
                    assert middle - ramps[pin] / 2 >= plan.opens + search.HISTORY_GAP / 2 - 1e-18
                    assert middle + ramps[pin] / 2 + 200e-12 < plan.stop


def test_a_flop_with_a_preset_is_refused(cell):
    from dataclasses import replace
    from rejoule.cells import logic
    preset = replace(cell, storage=replace(cell.storage, preset=logic.parse("!SET_B")))
    with pytest.raises(ConstraintError, match="preset pin are not built"):
        search.constraints(preset)


# deriving an entry from its probes

def test_push_out_takes_the_line_between_the_bracket_ends(kinds):
    setup = kinds["D setup_rising rise_constraint"]
    found = [captured(531, 100), missed(-131), captured(200, 100.5), captured(128, 110.15), captured(131, 109.9)]
    # 110 ps is the limit; the line from 128 ps (0.15 ps over) to 131 ps (0.1 ps under) gives 129.8 ps
    assert derive(setup, found, VDD) == pytest.approx(129.8 * PS)


def test_push_out_without_a_captured_failing_end_takes_the_passing_end(kinds):
    setup = kinds["D setup_rising rise_constraint"]
    found = [captured(531, 100), missed(-131), captured(120.5, 109.9), missed(119.8)]
    assert derive(setup, found, VDD) == pytest.approx(120.5 * PS)


@pytest.mark.parametrize("width_ps, converges", [(1.0, True), (1.0 + 0.1, False)])
def test_bracket_just_inside_and_just_past_its_tolerance(kinds, width_ps, converges):
    removal = kinds["RESET_B removal_rising rise_constraint"]
    found = [missed(131), Probe(-531 * PS, CAPTURED, 200 * PS, VDD), missed(-100),
             Probe((-100 - width_ps) * PS, CAPTURED, 400 * PS, VDD)]
    if converges:
        assert derive(removal, found, VDD) == pytest.approx(-100 * PS)
    else:
        with pytest.raises(ConstraintError, match="no convergence in 4 probes"):
            derive(removal, found, VDD)


@pytest.mark.parametrize("passing_ps, failing_ps, converges", [
    (109.81, 110.19, True), (109.79, 110.19, False), (109.81, 110.21, False), (109.79, 110.21, False)])
def test_push_out_just_inside_and_just_past_its_tolerance(kinds, passing_ps, failing_ps, converges):
    setup = kinds["D setup_rising rise_constraint"]
    # a bracket 5 ps wide, whose ends' push-outs must both lie near the limit
    found = [captured(531, 100), missed(50), captured(150, passing_ps), captured(145, failing_ps)]
    if converges:
        assert 145 * PS < derive(setup, found, VDD) < 150 * PS
    else:
        with pytest.raises(ConstraintError, match="push-outs are not both within 0.002"):
            derive(setup, found, VDD)


def test_push_out_near_the_limit_on_one_side_alone_is_a_miss(kinds):
    # the probes of a hold search of dfrbp_1 at 0.51636 and 2.5074 ns that stopped on a probe
    # 0.12% past the limit while its passing side was still the bracket's far end; a line between
    # the two put the entry at 88.19 ps, where the search carried on gives 53.35 ps
    hold = kinds["D hold_rising fall_constraint"]
    found = [captured(3019.8, 527.399), missed(-2619.8), missed(-16.85), missed(-6.85), missed(13.15),
             captured(53.15, 580.769)]
    with pytest.raises(ConstraintError, match="no convergence in 6 probes"):
        derive(hold, found, VDD)
    found += [captured(133.15, 540.465), captured(93.15, 548.370), captured(73.15, 557.547),
              captured(63.15, 564.308), captured(58.15, 571.023), captured(55.65, 575.080),
              captured(54.40, 577.315), captured(53.78, 578.827)]
    assert derive(hold, found, VDD) == pytest.approx(53.35 * PS, abs=0.05 * PS)


def test_removal_answer_can_be_negative(kinds):
    removal = kinds["RESET_B removal_rising rise_constraint"]
    found = [missed(131), Probe(-531 * PS, CAPTURED, 180 * PS, VDD), missed(-100.4),
             Probe(-101.3 * PS, CAPTURED, 450 * PS, VDD)]
    assert derive(removal, found, VDD) == pytest.approx(-100.4 * PS)


def test_removal_with_a_glitch_past_the_band_fails_the_probe(kinds):
    removal = kinds["RESET_B removal_rising rise_constraint"]
    found = [missed(131), Probe(-531 * PS, CAPTURED, 180 * PS, VDD), missed(-100.4, peak=0.121),
             missed(-99.6, peak=0.119)]
    assert derive(removal, found, VDD) == pytest.approx(-99.6 * PS)


def test_pulse_width_of_the_clear_switches(kinds):
    pulse = kinds["RESET_B min_pulse_width fall_constraint"]
    found = [Probe(531 * PS, CAPTURED, 240 * PS, VDD), missed(1), Probe(91.0 * PS, CAPTURED, 450 * PS, VDD),
             missed(90.2)]
    assert derive(pulse, found, VDD) == pytest.approx(91.0 * PS)


def test_failed_probe_is_a_miss_never_a_value(kinds):
    setup = kinds["D setup_rising rise_constraint"]
    found = [captured(531, 100), missed(-131), Probe(math.nan, FAILED, reason="log: timestep too small"),
             captured(120, 109.9)]
    with pytest.raises(ConstraintError, match="probe 2 failed: log: timestep too small"):
        derive(setup, found, VDD)


def test_bracket_whose_passing_end_fails_is_a_miss(kinds):
    setup = kinds["D setup_rising rise_constraint"]
    with pytest.raises(ConstraintError, match="passing end 0.531 ns gives not captured"):
        derive(setup, [missed(531), missed(-131)], VDD)


def test_bracket_whose_failing_end_passes_is_a_miss(kinds):
    removal = kinds["RESET_B removal_rising rise_constraint"]
    with pytest.raises(ConstraintError, match="failing end -0.531 ns passes"):
        derive(removal, [missed(131), missed(-531)], VDD)


def test_one_probe_is_not_a_bracket(kinds):
    with pytest.raises(ConstraintError, match="1 probe, not both ends"):
        derive(kinds["D setup_rising rise_constraint"], [captured(531, 100)], VDD)


def test_search_that_reaches_its_count_is_a_miss(kinds):
    setup = kinds["D setup_rising rise_constraint"]
    found = [captured(531, 100), missed(-131)] + [missed(-100 + 5 * k) for k in range(10)] + \
        [captured(200 - 5 * k, 100.5 + 0.1 * k) for k in range(12)]
    assert len(found) == search.COUNT
    with pytest.raises(ConstraintError, match="no convergence in 24 probes"):
        derive(setup, found, VDD)


def test_outcomes_out_of_order_are_a_miss(kinds):
    removal = kinds["RESET_B removal_rising rise_constraint"]
    found = [missed(131), Probe(-531 * PS, CAPTURED, 200 * PS, VDD), missed(-100),
             Probe(-90 * PS, CAPTURED, 300 * PS, VDD)]
    with pytest.raises(ConstraintError, match="not monotone"):
        derive(removal, found, VDD)


# each probe's outcome from its plot

def probe_plot(q, times=(0.0, 1e-9, 2e-9, 3e-9), clk=(0.0, 0.0, 1.2, 1.2), d=(0.0, 1.2, 1.2, 1.2)):
    data = {"time": np.array(times), "v(clk)": np.array(clk), "v(d)": np.array(d),
            "v(reset_b)": np.full(len(times), 1.2), "v(q)": np.array(q), "v(q_n)": 1.2 - np.array(q),
            "v(xdut.net4)": np.array([0.0] * len(times))}
    return Plot("", "", "tran", [], list(data), [], data, len(times))


@pytest.fixture
def setup_entry(cell, kinds):
    return next(e for e in search.entries(cell, kinds["D setup_rising rise_constraint"]) if (e.i, e.j) == (0, 0))


def test_probe_captured_with_its_delay(cell, setup_entry):
    found = probe(cell, setup_entry, probe_plot([0.0, 0.0, 0.0, 1.2], times=(0.0, 1e-9, 2e-9, 3e-9)), 0.0)
    assert found.outcome == CAPTURED
    # d crosses 0.6 V at 0.5 ns and clk at 1.5 ns; q crosses at 2.5 ns
    assert found.x == pytest.approx(1e-9)
    assert found.delay == pytest.approx(1e-9)


def test_probe_edges_are_looked_for_after_the_history(cell, setup_entry):
    # a history clock pulse at 0.5 ns, then d and clk of the probe after 2 ns
    plot = probe_plot([0.0] * 7 + [1.2], times=tuple(k * 1e-9 for k in range(8)),
                      clk=(0.0, 1.2, 0.0, 0.0, 0.0, 0.0, 1.2, 1.2), d=(0.0, 0.0, 0.0, 0.0, 1.2, 1.2, 1.2, 1.2))
    found = probe(cell, setup_entry, plot, 2e-9)
    assert found.outcome == CAPTURED
    assert found.x == pytest.approx(2e-9) and found.delay == pytest.approx(1e-9)


def test_probe_not_captured(cell, setup_entry):
    found = probe(cell, setup_entry, probe_plot([0.0, 0.0, 0.05, 0.1]), 0.0)
    assert found.outcome == NOT_CAPTURED and found.peak == pytest.approx(0.1)


def test_probe_that_ends_between_the_levels_fails(cell, setup_entry):
    found = probe(cell, setup_entry, probe_plot([0.0, 0.0, 0.3, 0.6]), 0.0)
    assert found.outcome == FAILED and "between its levels" in found.reason


def test_probe_from_the_wrong_state_fails(cell, setup_entry):
    found = probe(cell, setup_entry, probe_plot([1.2, 1.2, 1.2, 1.2]), 0.0)
    assert found.outcome == FAILED and "Q starts at 1.200 V" in found.reason


def test_probe_without_its_edge_fails(cell, setup_entry):
    found = probe(cell, setup_entry, probe_plot([0.0, 0.0, 0.0, 1.2], d=(0.0, 0.0, 0.0, 0.0)), 0.0)
    assert found.outcome == FAILED and "no rising crossing" in found.reason


def test_log_without_the_end_line_fails():
    with pytest.raises(ConstraintError, match="0 lines that end a search"):
        search.ended("rejoule point 0\nrejoule point 1\n")
    with pytest.raises(ConstraintError, match="2 lines"):
        search.ended("rejoule search ended 1 after 5 probes\nrejoule search ended 1 after 6 probes\n")
    assert search.ended("x\nrejoule search ended 5 after 24 probes\n") == (5, 24)


# the written table

def test_table_takes_the_largest_start_in_both_orders(kinds):
    pulse = kinds["CLK min_pulse_width rise_constraint"]
    first = [Entry(None, ("a",), 0, 0, 1e-10, 1e-10), Entry(None, ("b",), 0, 0, 1e-10, 1e-10),
             Entry(None, ("a",), 1, 0, 2e-10, 2e-10), Entry(None, ("b",), 1, 0, 2e-10, 2e-10)]
    assert table_values(pulse, [0.1, 0.2], [], first, [1e-10, 3e-10, 5e-10, 4e-10]) == [3e-10, 5e-10]
    assert table_values(pulse, [0.1, 0.2], [], first[::-1], [4e-10, 5e-10, 3e-10, 1e-10]) == [3e-10, 5e-10]


def test_table_with_a_missing_point_is_refused(kinds):
    setup = kinds["D setup_rising rise_constraint"]
    entries = [Entry(None, (), i, j, 1e-10, 1e-10) for i, j in ((0, 0), (0, 1), (1, 0))]
    with pytest.raises(ConstraintError, match="D setup_rising rise_constraint: an index point has no entry"):
        table_values(setup, [0.1, 0.2], [0.1, 0.2], entries, [1e-11, 2e-11, 3e-11])


def test_kit_reads_every_constraint_table(cell):
    found = {(t.pin, t.type, t.table): t for t in cell.constraint_tables}
    removal = found["RESET_B", "removal_rising", "rise_constraint"]
    assert removal.index_1 == (0.0186, 0.51636, 1.263, 2.5074) and removal.index_2 == removal.index_1
    assert removal.values[0][0] == pytest.approx(-0.102698)
    assert sum(v < 0 for row in removal.values for v in row) == 15
    pulse = found["CLK", "min_pulse_width", "fall_constraint"]
    assert pulse.index_2 == () and pulse.values == ((0.131073, 0.852051, 2.08496, 4.13818),)


def test_kit_refuses_a_constraint_table_of_the_wrong_size():
    with pytest.raises(KitError, match="holds 3 values for 2 x 2 indices"):
        kit.cell_logic(str(CASES / "kit_constraint_garbled.lib"), "flop_garbled")


def test_writer_puts_each_constraint_in_its_pin(tmp_path):
    from test_flop import SLEWS, LOADS, flop_data
    from rejoule.cells import flop
    storage = flop.read("flop_good", {"state": ("IQ", "IQN"), "next_state": "D", "clocked_on": "CLK",
                                      "clear": "!RESET_B"}, ["CLK", "D", "RESET_B"], path=CASES / "flop_storage.toml")
    data = flop_data(storage)
    index = [0.0186, 0.51636]
    data.constraints = [
        {"pin": "D", "related": "CLK", "type": "hold_rising", "index_1": index, "index_2": index,
         "tables": {"rise_constraint": [[-3e-11, 1e-11], [-5e-11, 2e-11]],
                    "fall_constraint": [[4e-11, 6e-11], [7e-11, 8e-11]]}},
        {"pin": "CLK", "related": "CLK", "type": "min_pulse_width", "index_1": index, "index_2": [],
         "tables": {"rise_constraint": [1e-10, 3e-10]}}]
    text = writer.cell_group(data)
    path = tmp_path / "flop.lib"
    axes = [(c["index_1"], c["index_2"]) for c in data.constraints]
    path.write_text(writer.merge(writer.header(kit.corner("typ_1p20V_25C"), SLEWS, LOADS, (), axes), [text]))
    library = bench.read_library(path)
    (group,) = library.get_groups("cell")
    pins = {p.args[0]: p for p in group.get_groups("pin")}
    (hold,) = [t for t in pins["D"].get_groups("timing") if str(t["timing_type"]) == "hold_rising"]
    assert bench.text(hold.get("related_pin")) == "CLK"
    rise = hold.get_groups("rise_constraint")[0]
    assert str(rise.args[0]) == "constraint_2x2"
    # the hold's sign and its rise and fall tables as written
    assert rise.get_array("values") == pytest.approx(np.array([[-0.03, 0.01], [-0.05, 0.02]]))
    assert hold.get_groups("fall_constraint")[0].get_array("values")[1][0] == pytest.approx(0.07)
    (pulse,) = [t for t in pins["CLK"].get_groups("timing") if str(t["timing_type"]) == "min_pulse_width"]
    assert pulse.get_groups("rise_constraint")[0].get_array("values") == pytest.approx(np.array([[0.1, 0.3]]))
    templates = {str(t.args[0]): t for t in library.get_groups("lu_table_template")}
    assert str(templates["constraint_2x2"]["variable_2"]) == "related_pin_transition"
    assert "variable_2" not in [a.name for a in templates["pulse_2"].attributes]


def test_templates_of_one_size_with_different_indices_are_refused():
    corner = kit.corner("typ_1p20V_25C")
    with pytest.raises(writer.WriteError, match="different index values"):
        writer.header(corner, [0.1, 0.2], [0.001, 0.01], (), [([0.1, 0.2], [0.1, 0.2]), ([0.1, 0.3], [0.1, 0.2])])


# one search run, derived again from its kept raw file

def test_setup_entry_is_derived_from_its_kept_plots(cell, kinds, tmp_path):
    entry = next(e for e in search.entries(cell, kinds["D setup_rising rise_constraint"]) if (e.i, e.j) == (0, 0))
    session = Session(1, tmp_path)
    plan = search.timeline(cell, entry, 180e-12, 50e-12)
    deck = search.deck(cell, entry, plan)
    (result,) = session.batch([deck], "constraint")
    found, code = search.probes_of(cell, entry, result, plan)
    assert code == 1
    assert [p.outcome for p in found[:2]] == [CAPTURED, NOT_CAPTURED]
    value = derive(entry.constraint, found, cell.corner.vdd)

    # the raw file holds every probe's plot, so the entry comes out the same read afresh
    again = session.batch([deck], "constraint")[0]
    assert not again.simulated
    assert derive(entry.constraint, search.probes_of(cell, entry, again, plan)[0], cell.corner.vdd) == value

    # the committed library's first setup entry came from the same search, whose deck holds the
    # step fine for a stretch set by the pilot's delay rather than the 180 ps here
    written = bench.library_cell(bench.read_library(LIBRARY), cell.name, LIBRARY)
    for timing in (p for p in written.get_groups("pin") if p.args[0] == "D"):
        for group in timing.get_groups("timing"):
            if str(group["timing_type"]) == "setup_rising":
                table = group.get_groups("rise_constraint")[0].get_array("values")
                assert table[0][0] == pytest.approx(value * 1e9, abs=1e-3)
                return
    raise AssertionError(f"{LIBRARY} has no setup_rising of D")


# the written axes

def test_constraint_axes_keep_every_shipped_value(cell, kinds):
    for c in kinds.values():
        shipped = search.kit_table(cell, c)
        index_1, index_2 = search.axes(cell, c)
        assert set(shipped.index_1) <= set(index_1) and set(shipped.index_2) <= set(index_2)
        assert len(index_1) > len(shipped.index_1)
        assert index_1 == sorted(index_1) and index_2 == sorted(index_2)


@pytest.mark.parametrize("text, says", [
    ("[constraints.nokit_corner]\npulse_inserts = [[1, 0.5]]\n", "no constraint axes are chosen for typ_1p20V_25C"),
    ("[constraints.typ_1p20V_25C]\nslew_inserts = [[1, 0.5]]\n", "slew_inserts, which is not an insert list"),
    ("[constraints.typ_1p20V_25C]\npulse_inserts = [[4, 0.5]]\n", r"insert \[4, 0.5\] is outside an axis of 4"),
])
def test_constraint_axes_refuse_a_grid_they_cannot_use(cell, kinds, tmp_path, monkeypatch, text, says):
    from rejoule.cells import cell as cells
    grid = tmp_path / "grid.toml"
    grid.write_text(text)
    monkeypatch.setattr(cells, "GRID", grid)
    with pytest.raises(ConstraintError, match=says):
        search.axes(cell, kinds["CLK min_pulse_width rise_constraint"])

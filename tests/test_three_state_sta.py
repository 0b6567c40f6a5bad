import math
from pathlib import Path

import numpy as np
import pytest

from rejoule.cells.cell import load_cell
from rejoule.checks import bench, three_state_sta
from rejoule.checks.bench import Table
from rejoule.checks.three_state_sta import ARCS, CheckError, Reading, Row
from rejoule.liberty import kit

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SAMPLE = ROOT / "liberty" / "rejoule_sg13g2_typ_1p20V_25C.lib"
CORNER = "typ_1p20V_25C"
LIBRARY_NAME = "rejoule_sg13g2_typ_1p20V_25C"
OUTPUT = (CASES / "sta_dcalc_ebufn_2.txt").read_text()
PS, FJ, PF = 1e-12, 1e-15, 1e-12
SLEWS = [0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074]
LOADS = [0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6]


@pytest.fixture(scope="module")
def cell():
    return load_cell("sg13g2_ebufn_2", kit.corner(CORNER))


@pytest.fixture(scope="module")
def library():
    if not (SAMPLE.is_file() and "cell (sg13g2_ebufn_2)" in SAMPLE.read_text()):
        pytest.fail(f"{SAMPLE} holds no sg13g2_ebufn_2")
    return SAMPLE


@pytest.fixture(scope="module")
def checked(library, tmp_path_factory):
    return three_state_sta.run_check(CORNER, library, 2, tmp_path_factory.mktemp("sta") / "build")


# limits

@pytest.mark.parametrize("direct", [100 * PS, -100 * PS])
def test_timing_bound_just_inside_and_just_past(direct):
    for sign in (1, -1):
        assert three_state_sta.timing_ratio(direct + sign * 0.049 * abs(direct), direct) < 1
        assert three_state_sta.timing_ratio(direct + sign * 0.051 * abs(direct), direct) > 1


@pytest.mark.parametrize("direct", [20 * PS, -30 * PS, 0.0])
def test_timing_floor_of_2_ps(direct):
    # 5% of each of these is under 2 ps, so the floor is the bound
    for sign in (1, -1):
        assert three_state_sta.timing_ratio(direct + sign * 1.9 * PS, direct) < 1
        assert three_state_sta.timing_ratio(direct + sign * 2.1 * PS, direct) > 1


@pytest.mark.parametrize("direct, bound", [(10 * FJ, 0.5 * FJ), (-10 * FJ, 0.5 * FJ), (1 * FJ, 0.2 * FJ),
                                           (-1 * FJ, 0.2 * FJ)])
def test_energy_bound_and_floor(direct, bound):
    for sign in (1, -1):
        assert three_state_sta.energy_ratio(direct + sign * 0.98 * bound, direct) < 1
        assert three_state_sta.energy_ratio(direct + sign * 1.02 * bound, direct) > 1


def test_load_to_the_printed_digit():
    own = 5.07712e-15
    assert three_state_sta.load_ratio(0.005077 * PF, own) < 1
    assert three_state_sta.load_ratio(0.005079 * PF, own) > 1
    assert three_state_sta.load_ratio(0.006077 * PF, own) > 1


def _row(ratio, arc="A ^ -> Z ^", quantity="delay"):
    return Row(ratio, (0.174, 0.0468), arc, quantity, 1.0, 1.0)


def test_worst_in_both_orders():
    small, large = _row(0.3), _row(0.7)
    assert three_state_sta.worst([small, large]) is large
    assert three_state_sta.worst([large, small]) is large
    with pytest.raises(CheckError, match="nothing was compared"):
        three_state_sta.worst([])


def test_worst_of_each_arc_in_both_orders():
    rows = [_row(0.2), _row(0.9), _row(0.4, quantity="slew"), _row(0.1, arc="A v -> Z v")]
    for order in (rows, rows[::-1]):
        found = {(row.arc, row.quantity): row.ratio for row in three_state_sta.worst_by(order)}
        assert found == {("A ^ -> Z ^", "delay"): 0.9, ("A ^ -> Z ^", "slew"): 0.4, ("A v -> Z v", "delay"): 0.1}


# points and tables

def test_points_of_the_check():
    three_state_sta.check_points(SLEWS, LOADS)
    with pytest.raises(CheckError, match="not a point of the grid"):
        three_state_sta.check_points(SLEWS, LOADS, on_grid=(0.2, 0.0468))
    with pytest.raises(CheckError, match="on or outside"):
        three_state_sta.check_points(SLEWS, LOADS, between=(2.2, 0.078))
    with pytest.raises(CheckError, match="must differ"):
        three_state_sta.check_points(SLEWS, LOADS, between=(2.2, 0.45))
    with pytest.raises(CheckError, match="must differ"):
        three_state_sta.check_points(SLEWS, LOADS, between=(0.25, 0.1))
    three_state_sta.check_points(SLEWS, LOADS, between=(0.25, 0.45))


def _table(index_2, values=None):
    values = np.arange(len(index_2) * 2, dtype=float).reshape(2, len(index_2)) if values is None else values
    return Table("test", [0.1, 0.2], list(index_2), np.asarray(values, dtype=float))


def test_load_axis_of_the_written_tables():
    rise, fall = 5.07712e-15, 5.02655e-15
    three_state_sta.check_axis(_table([float(f"{load + 0.00507712:.6g}") for load in LOADS]), LOADS, rise)
    with pytest.raises(CheckError, match="not the external loads plus 5.077 fF"):
        three_state_sta.check_axis(_table(LOADS), LOADS, rise)
    with pytest.raises(CheckError, match="not the external loads plus 5.027 fF"):
        three_state_sta.check_axis(_table([load + 0.00507712 for load in LOADS]), LOADS, fall)
    with pytest.raises(CheckError, match="not the external loads"):
        three_state_sta.check_axis(_table([load + 0.00507712 for load in LOADS[:-1]]), LOADS[:-1] + [0.7], rise)


def test_energy_read_at_the_total_capacitance():
    # every corner differs; the point lies off the grid in both axes, in the last interval of each
    cap = 0.005e-12
    table = Table("test", [0.1, 0.2, 0.4], [0.006, 0.011, 0.031],
                  np.array([[1.0, 2.0, 4.0], [3.0, 5.0, 9.0], [6.0, 11.0, 20.0]]) * FJ)
    slew, load = 0.35, 0.021
    fx, fy = (0.35 - 0.2) / 0.2, (0.026 - 0.011) / 0.02
    by_hand = ((1 - fx) * (1 - fy) * 5.0 + fx * (1 - fy) * 11.0 + (1 - fx) * fy * 9.0 + fx * fy * 20.0) * FJ
    assert three_state_sta.energy_at(table, slew, load, cap) == pytest.approx(by_hand, rel=1e-12)
    assert three_state_sta.energy_at(table, 0.15, 0.001, cap) == pytest.approx(2.0 * FJ, rel=1e-12)
    with pytest.raises(CheckError, match="outside"):
        three_state_sta.energy_at(table, 0.15, 0.0, cap)


# OpenSTA's output

def test_opensta_output_read():
    readings = three_state_sta.parse_dcalc(OUTPUT, LIBRARY_NAME)
    assert sorted(readings) == [(0.174, 0.0), (2.2, 0.1)]
    assert sorted(readings[0.174, 0.0]) == sorted(ARCS)
    assert readings[0.174, 0.0]["A ^ -> Z ^"] == Reading(0.005077, 0.110171, 0.020289)
    assert readings[0.174, 0.0]["TE_B ^ -> Z 1Z"] == Reading(0.005027, -0.002062, 0.157406)
    assert readings[2.2, 0.1]["TE_B v -> Z Z1"] == Reading(0.105077, 0.800949, 0.715919)


def _changed(old, new, count=1):
    assert old in OUTPUT
    return OUTPUT.replace(old, new, count)


@pytest.mark.parametrize("text, words", [
    ((CASES / "sta_dcalc_garbled.txt").read_text(), "line 12 is not understood"),
    (_changed("Cell: sg13g2_ebufn_2\n", "Warning 366: ebufn_2_dcalc.tcl line 1, port 'Z' not found.\n"),
     "line 3: Warning 366"),
    (_changed("rejoule done\n", ""), "ends before its end marker"),
    (_changed("Delay = 0.110171\n", "Delay = 0.110171\nDelay = 0.110171\n"), "a second delay"),
    (_changed("Slew = 0.020289\n", ""), "lacks a delay, a slew or one load"),
    (_changed("Library: rejoule_sg13g2_typ_1p20V_25C", "Library: nokit_typ"), "library nokit_typ"),
    (_changed("input_net_transition = 0.174000", "input_net_transition = 0.175000"), "input transition 0.175"),
    (_changed("total_output_net_capacitance = 0.005077", "total_output_net_capacitance = 0.005078"),
     "one load for both"),
    (_changed("TE_B ^ -> Z 1Z", "TE_B ^ -> Z 0Z"), "reported twice"),
    (_changed("rejoule point 2.2 0.1", "rejoule point 0.174 0"), "reported twice"),
    (OUTPUT + "Delay = 0.1\n", "follows the end marker"),
    ("rejoule done\n", "holds no point"),
    ("", "ends before its end marker"),
])
def test_garbled_opensta_output_fails(text, words):
    with pytest.raises(CheckError, match=words):
        three_state_sta.parse_dcalc(text, LIBRARY_NAME)


def test_missing_arc_fails():
    start = OUTPUT.index("TE_B ^ -> Z 1Z")
    end = OUTPUT.index("Library:", start)
    with pytest.raises(CheckError, match="reported arcs"):
        three_state_sta.parse_dcalc(OUTPUT[:start] + OUTPUT[end:], LIBRARY_NAME)


def test_no_sta_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="sta is not on PATH"):
        three_state_sta.opensta(SAMPLE, [(0.174, 0.0)])


def test_library_without_the_cell_fails(library, tmp_path, capsys):
    with pytest.raises(CheckError, match="does not exist"):
        three_state_sta.opensta(tmp_path / "none.lib", [(0.174, 0.0)])
    other = tmp_path / "other.lib"
    other.write_text(library.read_text().replace("cell (sg13g2_ebufn_2)", "cell (sg13g2_nokit_2)"))
    # OpenSTA makes a black box of the instance, warns and exits 0
    with pytest.raises(CheckError, match="line 1: Warning 198: .* module sg13g2_ebufn_2 not found"):
        three_state_sta.parse_dcalc(three_state_sta.opensta(other, [(0.174, 0.0)]), LIBRARY_NAME)
    report = tmp_path / "report.md"
    argv = ["--corner", CORNER, "--library", str(other), "--jobs", "1", "--report", str(report),
            "--build", str(tmp_path / "build")]
    assert three_state_sta.main(argv) == 1
    assert "holds 0 cells named sg13g2_ebufn_2" in capsys.readouterr().err
    assert not report.exists()


# the comparison

def _synthetic(cell, delay_error=0.0, energy_error=0.0):
    """OpenSTA's readings, direct values and one energy group at one point, equal but for the errors."""
    point = (0.174, 0.0468)
    caps = {"rise_capacitance": 5.07712e-15, "fall_capacitance": 5.02655e-15}
    values = {"cell_rise": 100 * PS, "rise_transition": 50 * PS, "cell_fall": 80 * PS, "fall_transition": 40 * PS,
              "rise_power": 4 * FJ, "fall_power": 6 * FJ}
    states = cell.arc_states() + cell.three_state_states()
    measured = {point: {state: dict(values) for state in states}}
    readings = {point: {}}
    for label in ARCS:
        edge = three_state_sta.TRANSITIONS[label.split()[-1]][0]
        load = point[1] + caps[f"{edge}_capacitance"] / PF
        delay = values[f"cell_{edge}"] / 1e-9 * (1 + (delay_error if label == "TE_B ^ -> Z 1Z" else 0.0))
        readings[point][label] = Reading(load, delay, values[f"{edge}_transition"] / 1e-9)
    loads = [0.0468 + 0.00507712 + step for step in (-0.01, 0.0)] + [0.0468 + 0.00507712 + 0.01]
    flat = Table("test", [0.1, 0.2], loads, np.full((2, 3), 4 * FJ * (1 + energy_error)))
    groups = [("A->Z", [state for state in states if state.pin == "A"], {"rise_power": flat})]
    return readings, measured, caps, groups


def test_comparison_finds_a_delay_and_an_energy_just_past(cell):
    rows = three_state_sta.compare(cell, *_synthetic(cell, 0.049, 0.049))
    assert len(rows) == len(ARCS) * 3 + 1
    assert max(row.ratio for row in rows) < 1
    rows = three_state_sta.compare(cell, *_synthetic(cell, 0.051, 0.051))
    missed = sorted((row.arc, row.quantity) for row in rows if row.ratio > 1)
    assert missed == [("A->Z", "rise_power"), ("TE_B ^ -> Z 1Z", "delay")]


def test_a_miss_fails_the_command(cell, tmp_path, monkeypatch, capsys):
    rows = three_state_sta.compare(cell, *_synthetic(cell, 0.06))
    loads = [Row(0.1, (0.174, 0.0), label, "load", 5e-15, 5e-15) for label in ARCS]
    monkeypatch.setattr(three_state_sta, "run_check", lambda *args: (cell, loads, rows, []))
    report = tmp_path / "report.md"
    argv = ["--corner", CORNER, "--library", "unused.lib", "--jobs", "1", "--report", str(report)]
    assert three_state_sta.main(argv) == 1
    text = report.read_text()
    miss = "TE_B ^ -> Z 1Z delay at 0.174 ns and 0.0468 pF: 84.80 ps against 80.00 ps, 1.200 of the bound"
    assert f"1 of 25 figures miss:\n\n- {miss}\n" in text
    assert miss in capsys.readouterr().out


# the check on the library

def test_check_on_the_library(checked):
    cell, loads, rows, _ = checked
    points = {row.point for row in rows}
    assert points == {three_state_sta.ON_GRID, three_state_sta.BETWEEN} | {(slew, cell.loads[0]) for slew in cell.slews}
    assert len(rows) == len(points) * (len(ARCS) * 3 + 8)
    missed = [three_state_sta.describe(row) for row in loads + rows if row.ratio > 1]
    assert not missed, "\n".join(missed)


def test_opensta_reads_z_at_its_written_capacitance(checked, library):
    _, loads, _, _ = checked
    caps, _ = three_state_sta.written(library, checked[0])
    for row in loads:
        edge = three_state_sta.TRANSITIONS[row.arc.split()[-1]][0]
        assert row.direct == caps[f"{edge}_capacitance"]
        assert abs(row.reading - row.direct) <= 0.5e-18, row


def test_our_lookup_is_opensta_s(checked, library):
    # the written delay and slew tables, read by our own interpolation at the external load plus
    # Z's written capacitance, must give what OpenSTA printed between points
    cell, _, rows, _ = checked
    group = bench.library_cell(bench.read_library(library), "sg13g2_ebufn_2", library)
    pin = next(pin for pin in group.get_groups("pin") if bench.text(pin.args[0]) == "Z")
    kinds = {"^": "combinational", "v": "combinational", "Z1": "three_state_enable", "Z0": "three_state_enable",
             "0Z": "three_state_disable", "1Z": "three_state_disable"}
    slew, load = three_state_sta.BETWEEN
    for row in rows:
        if row.point != three_state_sta.BETWEEN or row.quantity not in ("delay", "slew"):
            continue
        related, transition = row.arc.split()[0], row.arc.split()[-1]
        edge = three_state_sta.TRANSITIONS[transition][0]
        (timing,) = [entry for entry in pin.get_groups("timing") if bench.text(entry.get("related_pin")) == related
                     and bench.text(entry.get("timing_type")) == kinds[transition]]
        name = f"cell_{edge}" if row.quantity == "delay" else f"{edge}_transition"
        table = bench.table(timing, name, 1e9, row.arc)
        total = load + float(pin.get(f"{edge}_capacitance"))
        assert math.isclose(table.at(slew, total), row.reading, abs_tol=1e-15), (row.arc, row.quantity)


def test_report_of_the_check(checked, library):
    cell, loads, rows, tallies = checked
    text = three_state_sta.report(CORNER, library, cell, loads, rows, tallies, "make sta-check")
    assert text.startswith("# OpenSTA's reading of sg13g2_ebufn_2 at typ_1p20V_25C\n\nRun: `make sta-check` on commit ")
    for heading in ("## Z's load with set_load 0", "## On the grid, 0.174 ns and 0.0468 pF",
                    "## Between points, 2.2 ns and 0.15 pF", "## R1, the first load column (0.001 pF)", "## Result"):
        assert f"\n{heading}\n" in text
    assert f"None of the {len(loads + rows)} figures misses." in text

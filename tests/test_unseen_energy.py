import os
from pathlib import Path

import pytest

from rejoule.__main__ import main
from rejoule.cells import arcs, flop, timing
from rejoule.cells.cell import load_cell
from rejoule.checks import bench, unseen_energy
from rejoule.checks.bench import GateError
from rejoule.liberty import kit
from rejoule.spice import run

CASES = Path(__file__).parent / "cases"
LIBRARY = Path(__file__).parent.parent / "liberty" / "rejoule_sg13g2_typ_1p20V_25C.lib"
CORNER = "typ_1p20V_25C"
FJ = 1e-15


def signoff_for(cells, folder, monkeypatch):
    """The environment signoff gives a [[bench]] command, with our models and the kit's cells."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    header = folder / "header.spice"
    header.write_text(f"* {CORNER}\n.lib {models / 'cornerMOSlv.lib'} mos_tt\n.temp 25\n.param vdd=1.2\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join(load_cell(name, kit.corner(CORNER)).cdl.subckt() + "\n" for name in cells))
    environ = {"SIGNOFF_CORNER": CORNER, "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25",
               "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder)}
    for name, value in environ.items():
        monkeypatch.setenv(name, value)
    return bench.signoff_environment()


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    return signoff_for(("sg13g2_a21oi_1", "sg13g2_buf_8"), tmp_path, monkeypatch)


# bounds and the worst

@pytest.mark.parametrize("direct, share", [(10 * FJ, 0.05), (-10 * FJ, 0.05), (1 * FJ, None), (-1 * FJ, None)])
def test_energy_bound_just_inside_and_just_past(direct, share):
    bound = abs(direct) * share if share else 0.2 * FJ
    assert bench.excess(direct + 0.99 * bound, direct, 0.05, 0.2 * FJ) < 1
    assert bench.excess(direct - 0.99 * bound, direct, 0.05, 0.2 * FJ) < 1
    assert bench.excess(direct + 1.01 * bound, direct, 0.05, 0.2 * FJ) > 1
    assert bench.excess(direct - 1.01 * bound, direct, 0.05, 0.2 * FJ) > 1


def test_worst_in_both_orders():
    small, large = (0.3, "a"), (0.7, "b")
    assert bench.worst([small, large]) == large
    assert bench.worst([large, small]) == large
    with pytest.raises(GateError, match="nothing was compared"):
        bench.worst([])


# points

def test_five_points_are_off_the_grid():
    slews = [0.0186, 0.0576, 0.0966, 0.174, 0.3294]
    loads = [0.001, 0.0038, 0.0066, 0.0122]
    assert unseen_energy.probe_points(slews) == (0.0381, 0.0771, 0.2517)
    assert unseen_energy.probe_points(loads) == (0.0024, 0.0052, 0.0094)
    points = unseen_energy.five_points(slews, loads)
    assert points == [(0.0381, 0.0052), (0.2517, 0.0052), (0.0771, 0.0024), (0.0771, 0.0094), (0.0771, 0.0052)]
    assert all(slew not in slews and load not in loads for slew, load in points)
    with pytest.raises(GateError, match="no interval"):
        unseen_energy.probe_points([0.1])


@pytest.mark.parametrize("when", ["A1&!B1", "A1&!A1&B1", "A1&&B1", "A1&!!A2&B1", "A1&A2&B1&C"])
def test_garbled_when_fails(when):
    with pytest.raises(GateError, match="does not give each of A1, A2, B1 one level"):
        unseen_energy.side_of(when, "Y", ["A1", "A2", "B1"], "test")
    assert unseen_energy.side_of("!A2&B1", "A1", ["A1", "A2", "B1"], "test") == (("A2", False), ("B1", True))


# written library

TABLE = """library (test) {{
  cell (sg13g2_buf_8) {{
    pin (X) {{
      direction : output;
      internal_power () {{
        related_pin : "A";
        rise_power (power_2x2) {{
          index_1 ("0.1, 0.2");
          {index_2}
          values ({values});
        }}
      }}
    }}
  }}
}}
"""


@pytest.mark.parametrize("index_2, values, words", [
    ('index_2 ("1, 2");', '"1, 2", "3, 4"', None),
    ('index_2 ("1, 2");', '"1, 2"', "values of shape"),
    ('index_2 ("1, 2");', '"1, 2", "3, nan"', "not a number"),
    ('', '"1, 2", "3, 4"', "values of shape"),
])
def test_written_table_read_and_refused(index_2, values, words, tmp_path):
    path = tmp_path / "test.lib"
    path.write_text(TABLE.format(index_2=index_2, values=values))
    group = bench.library_cell(bench.read_library(path), "sg13g2_buf_8", path)
    (power,) = group.get_groups("pin")[0].get_groups("internal_power")
    if words is None:
        table = bench.table(power, "rise_power", 1e12, "test")
        assert table.at(0.15, 1.5) == pytest.approx(2.5e-12)
        with pytest.raises(GateError, match="outside"):
            table.at(0.25, 1.5)
    else:
        with pytest.raises(GateError, match=words):
            bench.table(power, "rise_power", 1e12, "test")
    with pytest.raises(GateError, match="0 fall_power tables"):
        bench.table(power, "fall_power", 1e12, "test")


def test_missing_or_garbled_library_fails(tmp_path):
    with pytest.raises(GateError, match="No such file"):
        bench.read_library(tmp_path / "none.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (test) { cell (x) { area : 1; ")
    with pytest.raises(GateError, match="not readable as Liberty"):
        bench.read_library(garbled)
    empty = tmp_path / "empty.lib"
    empty.write_text("library (test) { }\n")
    with pytest.raises(GateError, match="holds no cell"):
        bench.read_library(empty)
    with pytest.raises(GateError, match="holds 0 cells named nokit_cell"):
        bench.library_cell(bench.read_library(LIBRARY), "nokit_cell", LIBRARY)


def test_environment_not_from_signoff_fails(signoff, monkeypatch):
    assert signoff.corner.name == CORNER
    monkeypatch.setenv("SIGNOFF_VDD", "1.32")
    with pytest.raises(GateError, match="SIGNOFF_VDD is 1.32, but typ_1p20V_25C has 1.2"):
        bench.signoff_environment()
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(GateError, match="SIGNOFF_HEADER not set"):
        bench.signoff_environment()


# real runs on sg13g2_buf_8

def test_gate_on_buf_8_and_the_load_energy(signoff, tmp_path):
    groups, rows = unseen_energy.measure(signoff, ["sg13g2_buf_8"], 2, tmp_path / "build", LIBRARY)
    assert [group.label for group in groups] == ["A->X"]
    assert len(rows) == 10
    assert max(row[0] for row in rows) < 1, "\n".join(unseen_energy.describe(row) for row in rows)

    # the supply energy of the rising output between the smallest and largest probed load moves by
    # the loads' C VDD^2, by hand; the falling output's does not
    by_point = {(row[4], row[5], row[3]): row[7] for row in rows}
    (slew_centre, low), (_, high) = groups[0].points["rise_power"][2:4]
    swing = (high - low) * 1e-12 * 1.2 ** 2
    rise = [by_point[slew_centre, load, "rise_power"] + load * 1e-12 * 1.2 ** 2 for load in (low, high)]
    fall = [by_point[slew_centre, load, "fall_power"] for load in (low, high)]
    assert rise[1] - rise[0] == pytest.approx(swing, rel=0.05)
    assert not (fall[1] - fall[0]) == pytest.approx(swing, rel=0.05)
    assert not 2 * (rise[1] - rise[0]) == pytest.approx(swing, rel=0.05)


def test_gate_fails_on_a_short_plot(signoff, tmp_path, monkeypatch):
    # only the direct runs are cut short, so the pilots pass and the gate meets the short plot
    arc_deck, render = timing.arc_deck, run.render

    def short(template, **fields):
        return (CASES / "arc_short.sp").read_text().format(**fields)

    def deck(cell, state, points, tag):
        if not tag.startswith("unseen"):
            return arc_deck(cell, state, points, tag)
        monkeypatch.setattr(run, "render", short)
        try:
            return arc_deck(cell, state, points, tag)
        finally:
            monkeypatch.setattr(run, "render", render)

    monkeypatch.setattr(timing, "arc_deck", deck)
    with pytest.raises(GateError, match=r"sg13g2_buf_8 A->X when always at .* pF: .*before its stop time"):
        unseen_energy.gate(signoff, ["sg13g2_buf_8"], 2, tmp_path / "build", LIBRARY)


# the command line

@pytest.mark.parametrize("argv", [["unseen", "energy", "--cells", "sg13g2_buf_8"], ["device-bench", "sweep"],
                                  ["device-bench", "playback"]])
def test_bench_without_jobs_is_refused(argv, capsys):
    with pytest.raises(SystemExit) as refused:
        main(argv)
    assert refused.value.code == 2
    assert "the following arguments are required: --jobs" in capsys.readouterr().err


def test_gate_reads_the_named_build_folder(signoff, tmp_path, monkeypatch):
    seen = {}

    def gate(signoff, cell_names, jobs, build, path):
        seen.update(jobs=jobs, build=build, path=path)
        return 0.5, []
    monkeypatch.setattr(unseen_energy, "gate", gate)
    monkeypatch.chdir(tmp_path)
    assert main(["--build", "elsewhere", "unseen", "energy", "--cells", "sg13g2_buf_8", "--jobs", "3"]) == 0
    assert seen == {"jobs": 3, "build": tmp_path / "build",
                    "path": Path("elsewhere") / "lib" / "rejoule_sg13g2_typ_1p20V_25C.lib"}


def test_library_missing_from_the_named_folder_fails(signoff, tmp_path, monkeypatch, capsys):
    # ./build holds a good library, which the gate must not fall back on
    work = tmp_path / "work"
    (work / "build" / "lib").mkdir(parents=True)
    (work / "build" / "lib" / LIBRARY.name).write_text(LIBRARY.read_text())
    other = tmp_path / "other"
    monkeypatch.chdir(work)
    assert main(["--build", str(other), "unseen", "energy", "--cells", "sg13g2_buf_8", "--jobs", "1"]) == 1
    assert f"error: {other / 'lib' / LIBRARY.name}: No such file" in capsys.readouterr().err

    # a library of other cells in the named folder is read, and refused, rather than ./build's
    (other / "lib").mkdir(parents=True)
    (other / "lib" / LIBRARY.name).write_text(TABLE.format(index_2='index_2 ("1, 2");', values='"1, 2", "3, 4"')
                                              .replace("sg13g2_buf_8", "sg13g2_inv_1"))
    assert main(["--build", str(other), "unseen", "energy", "--cells", "sg13g2_buf_8", "--jobs", "1"]) == 1
    assert f"error: {other / 'lib' / LIBRARY.name} holds 0 cells named sg13g2_buf_8" in capsys.readouterr().err


# sg13g2_ebufn_2, whose Z tables are indexed by external load plus Z's written capacitance

EBUFN = CASES / "unseen_ebufn_2.lib"
RISE_CAP = "      rise_capacitance : 0.005;\n"
FALL_CAP = "      fall_capacitance : 0.003;\n"


@pytest.fixture(scope="module")
def ebufn():
    return load_cell("sg13g2_ebufn_2", kit.corner(CORNER))


def ebufn_groups(cell, text, tmp_path):
    path = tmp_path / "ebufn.lib"
    path.write_text(text)
    return unseen_energy.groups_of(cell, bench.library_cell(bench.read_library(path), cell.name, path), path)


@pytest.mark.parametrize("rise, fall, rise_runs, fall_runs", [
    (0.005, 0.003, (0.055, 0.0055, 0.3), (0.055, 0.0055, 0.3)),
    (0.003, 0.005, (0.057, 0.0075, 0.302), (0.053, 0.0035, 0.298))])
def test_three_state_probe_loads(ebufn, tmp_path, rise, fall, rise_runs, fall_runs):
    text = EBUFN.read_text().replace(RISE_CAP, f"      rise_capacitance : {rise};\n")
    groups = ebufn_groups(ebufn, text.replace(FALL_CAP, f"      fall_capacitance : {fall};\n"), tmp_path)
    assert [group.label for group in groups] == ["A hidden when TE_B", "A->Z", "TE_B->Z when A",
                                                 "TE_B->Z when !A", "TE_B->Z"]
    assert groups[0].points["rise_power"] == [(0.11, None), (0.5, None), (1.4, None)]
    assert [state.driven for state in groups[2].states + groups[3].states + groups[4].states] == [
        True, False, False, True]

    # each table is probed on its own index, and run at that index less its own capacitance
    for group in groups[1:]:
        assert group.points["rise_power"] == [(0.11, 0.06), (1.4, 0.06), (0.5, 0.0105), (0.5, 0.305), (0.5, 0.06)]
        assert group.points["fall_power"] == [(0.11, 0.058), (1.4, 0.058), (0.5, 0.0085), (0.5, 0.303), (0.5, 0.058)]
        for name, (centre, first, last) in (("rise_power", rise_runs), ("fall_power", fall_runs)):
            runs = unseen_energy.group_runs(group, name)
            assert runs == [(0.11, centre), (1.4, centre), (0.5, first), (0.5, last), (0.5, centre)]

    # both states of TE_B run at the loads of both tables, with the rise capacitance taken off the
    # rise energy
    wanted, own = unseen_energy.wanted_runs(groups, arcs.ThreeStateState)
    assert len(wanted) == 2
    for runs in wanted.values():
        assert {load for _, load in runs} == set(rise_runs) | set(fall_runs)
    assert list(own.values()) == pytest.approx([rise * 1e-12] * 2, rel=1e-12, abs=0)


def test_group_without_when_is_the_mean_of_its_states(ebufn, tmp_path):
    groups = ebufn_groups(ebufn, EBUFN.read_text(), tmp_path)

    # a made-up direct value for each state, table and run, unequal between the states
    direct = {}
    for group in groups:
        for state in group.states:
            for name in unseen_energy.TABLES:
                for point in group.points[name]:
                    at = group.run_at(name, point)
                    base = 7 * FJ if getattr(state, "driven", True) else 3 * FJ
                    values = direct.setdefault((group.cell, state, at), {})
                    values[name] = base + (1 * FJ if name == "fall_power" else 0.0) + at[0] * FJ
    rows = unseen_energy.compare(groups, direct)
    found = {(row[2], row[3], row[4], row[5]): row for row in rows}
    assert len(rows) == 2 * 3 + 4 * 2 * 5
    for name, extra in (("rise_power", 0.0), ("fall_power", 1 * FJ)):
        for slew, load in groups[4].points[name]:
            high = found["TE_B->Z when A", name, slew, load][7]
            low = found["TE_B->Z when !A", name, slew, load][7]
            assert (high, low) == pytest.approx((7 * FJ + extra + slew * FJ, 3 * FJ + extra + slew * FJ),
                                                rel=1e-12, abs=0)
            assert found["TE_B->Z", name, slew, load][7] == pytest.approx((high + low) / 2, rel=1e-12, abs=0)
            assert high != low

    # the written value is read at the total capacitance, halfway between the index values around
    # it, off the grid in both axes: in the last load interval (0.305 pF), and in the last slew
    # interval (1.4 ns)
    for slew, load, corners in ((0.5, 0.305, (0.0131, 0.0241, 0.0189, 0.0354)),
                                (1.4, 0.06, (0.009, 0.0189, 0.0117, 0.0249))):
        row = found["TE_B->Z", "rise_power", slew, load]
        assert row[6] == pytest.approx(sum(corners) / 4 * 1e-12, rel=1e-9, abs=0)
    assert row[8] == 0.055
    assert "0.06 pF (0.055 pF external)" in unseen_energy.describe(row)


@pytest.mark.parametrize("old, new, says", [
    (RISE_CAP, "", "pin Z has rise_capacitance missing, not a number"),
    (FALL_CAP, "      fall_capacitance : x;\n", "pin Z has fall_capacitance x, not a number"),
    (RISE_CAP, "      rise_capacitance : -0.005;\n", "pin Z has rise_capacitance -0.005$"),
    ('      three_state : "TE_B";\n', "", "three_state is not written, but the cell's is TE_B"),
    (RISE_CAP, "      rise_capacitance : 0.0106;\n", "rise_power: a probe point's load less Z's own capacitance"),
])
def test_three_state_output_without_capacitance_fails(ebufn, tmp_path, old, new, says):
    text = EBUFN.read_text()
    assert old in text
    with pytest.raises(GateError, match=says):
        ebufn_groups(ebufn, text.replace(old, new), tmp_path)


# sg13g2_dfrbp_1, whose groups map to event and stored states

FLOP = CASES / "unseen_flop_dfrbp_1.lib"
FLOP_HIDDEN = CASES / "unseen_flop_hidden.lib"


@pytest.fixture(scope="module")
def dfrbp():
    return load_cell("sg13g2_dfrbp_1", kit.corner(CORNER))


def flop_groups(cell, text, tmp_path):
    path = tmp_path / "dfrbp.lib"
    path.write_text(text)
    return unseen_energy.groups_of(cell, bench.library_cell(bench.read_library(path), cell.name, path), path)


def test_flop_groups_map_to_their_states(dfrbp, tmp_path):
    groups = flop_groups(dfrbp, FLOP.read_text(), tmp_path)
    found = {group.label: group for group in groups}
    assert list(found) == ["CLK hidden when D&RESET_B&!Q&Q_N", "CLK hidden when !D&!RESET_B&!Q&Q_N",
                           "RESET_B hidden when CLK&D&!Q&Q_N", "CLK->Q", "RESET_B->Q when CLK&!D", "RESET_B->Q",
                           "CLK->Q_N", "RESET_B->Q_N"]

    # an input's when names Q and Q_N, which are the stored bit and its complement
    (stored,) = found["CLK hidden when D&RESET_B&!Q&Q_N"].states
    assert isinstance(stored, flop.StoredHidden)
    assert (stored.pin, stored.side, stored.edges) == ("CLK", (("D", True), ("RESET_B", True), ("IQ", False)),
                                                       (False,))
    assert found["CLK hidden when !D&!RESET_B&!Q&Q_N"].states[0].edges == (True, False)

    # the rising clock stores D there, so that edge is in the clock arcs
    hidden = found["CLK hidden when D&RESET_B&!Q&Q_N"]
    assert hidden.points["rise_power"] == []
    assert hidden.points["fall_power"] == [(0.11, None), (0.5, None), (1.4, None)]
    assert list(hidden.unprobed) == ["rise_power"]

    (clock,) = found["CLK->Q"].states
    assert (clock.pin, clock.output, clock.kind, clock.side) == ("CLK", "Q", flop.RISING_EDGE, ())
    assert found["CLK->Q"].unprobed == {} and found["CLK->Q_N"].unprobed == {}
    assert len(found["CLK->Q"].points["rise_power"]) == 5

    (clear,) = found["RESET_B->Q when CLK&!D"].states
    assert (clear.kind, clear.side) == (flop.CLEAR, (("CLK", True), ("D", False)))
    assert [state.when for state in found["RESET_B->Q"].states] == ["!CLK&!D", "!CLK&D", "CLK&!D", "CLK&D"]
    assert found["RESET_B->Q"].unprobed == {"rise_power": "RESET_B never gives Q a rising edge"}
    assert found["RESET_B->Q_N"].unprobed == {"fall_power": "RESET_B never gives Q_N a falling edge"}


def test_flop_when_in_any_order_maps_to_the_same_state(dfrbp, tmp_path):
    text = FLOP.read_text().replace('"D&RESET_B&!Q&Q_N"', '"Q_N&!Q&D&RESET_B"')
    (group, *_) = flop_groups(dfrbp, text, tmp_path)
    assert group.states[0].when == "D&RESET_B&!Q&Q_N"
    assert group.label == "CLK hidden when Q_N&!Q&D&RESET_B"


@pytest.mark.parametrize("old, new, says", [
    ('"D&RESET_B&!Q&Q_N"', '"D&RESET_B&Q&Q_N"', "no stored state in which CLK toggles with every output still"),
    ('"D&RESET_B&!Q&Q_N"', '"D&!RESET_B&Q&!Q_N"', "no stored state in which CLK toggles with every output still"),
    ('"CLK&D&!Q&Q_N"', '"CLK&D&Q&!Q_N"', "no stored state in which RESET_B toggles with every output still"),
    ('"D&RESET_B&!Q&Q_N"', '"D&RESET_B&!Q"', "does not give each of D, RESET_B, Q, Q_N one level"),
    ('"D&RESET_B&!Q&Q_N"', '"D&RESET_B&!IQ&Q_N"', "does not give each of D, RESET_B, Q, Q_N one level"),
    ('"CLK&!D"', '"CLK&!D&Q"', "does not give each of CLK, D one level"),
    ('related_pin : "CLK";', 'related_pin : "CLK";\n        when : "D&RESET_B";', "no arc state of CLK to Q fits it"),
    ('related_pin : "CLK";', 'related_pin : "D";', "no arc state of D to Q fits it"),
])
def test_flop_when_that_fits_no_state_fails(dfrbp, tmp_path, old, new, says):
    text = FLOP.read_text()
    assert old in text
    with pytest.raises(GateError, match=says):
        flop_groups(dfrbp, text.replace(old, new, 1), tmp_path)


def test_flop_table_without_an_edge_must_be_zero(dfrbp, tmp_path):
    text = FLOP.read_text()
    zeros = 'values ("0, 0, 0, 0");'
    assert zeros in text
    with pytest.raises(GateError, match="CLK internal_power when D&RESET_B&!Q&Q_N rise_power is not all zero, but "
                                        "the rising edge of CLK switches an output there"):
        flop_groups(dfrbp, text.replace(zeros, 'values ("0, 0, 0.001, 0");'), tmp_path)


def test_flop_lines_name_each_table_not_probed(dfrbp, tmp_path, monkeypatch):
    groups = flop_groups(dfrbp, FLOP.read_text(), tmp_path)

    # made-up direct values, with the four sides of a clear 0, 1, 2 and 3 fJ above the rest
    direct = {}
    for group in groups:
        for state in group.states:
            offset = sum(level << k for k, (_, level) in enumerate(state.side))
            if not isinstance(state, flop.EventState):
                offset = 0
            for name, points in group.points.items():
                for point in points:
                    direct.setdefault((group.cell, state, point), {})[name] = (10 + offset) * FJ
    rows = unseen_energy.compare(groups, direct)
    assert len(rows) == 3 + 6 + 6 + 10 + 5 + 5 + 10 + 5
    assert not [row for row in rows if row[2] in ("RESET_B->Q when CLK&!D", "RESET_B->Q") and row[3] == "rise_power"]
    assert [row[7] for row in rows if row[2] == "RESET_B->Q when CLK&!D"] == [11 * FJ] * 5
    assert [row[7] for row in rows if row[2] == "RESET_B->Q"] == pytest.approx([11.5 * FJ] * 5, rel=1e-12, abs=0)

    monkeypatch.setattr(unseen_energy, "measure_all", lambda *args: (groups, rows, [], []))
    monkeypatch.setattr(unseen_energy.unseen_transition, "summary", lambda *args: (0.5, ["transitions"]))
    _, lines = unseen_energy.gate(None, [dfrbp.name], 2, tmp_path / "build", FLOP)
    assert len(lines) == 2 * len(groups) + 1 + 2
    assert lines[-2:] == ["transitions", "transition_excess = 0.5"]
    assert [line for line in lines if "not probed" in line] == [
        "sg13g2_dfrbp_1 CLK hidden when D&RESET_B&!Q&Q_N rise_power: not probed, written as zeros because the "
        "rising edge of CLK switches an output there, so its energy is in the arc tables",
        "sg13g2_dfrbp_1 RESET_B->Q when CLK&!D rise_power: not probed, written as zeros because RESET_B never "
        "gives Q a rising edge",
        "sg13g2_dfrbp_1 RESET_B->Q rise_power: not probed, written as zeros because RESET_B never gives Q a "
        "rising edge",
        "sg13g2_dfrbp_1 RESET_B->Q_N fall_power: not probed, written as zeros because RESET_B never gives Q_N a "
        "falling edge"]


def test_gate_on_stored_states_of_dfrbp_1(tmp_path, monkeypatch):
    signoff = signoff_for(["sg13g2_dfrbp_1"], tmp_path, monkeypatch)
    # the cut library holds hidden power alone, so there is no timing group for the transitions
    monkeypatch.setattr(unseen_energy.unseen_transition, "summary", lambda groups, rows: (0.0, []))
    figure, lines = unseen_energy.gate(signoff, ["sg13g2_dfrbp_1"], 2, tmp_path / "build", FLOP_HIDDEN)
    assert lines.pop() == "transition_excess = 0"
    assert figure < 1, "\n".join(lines)
    assert lines[2] == ("sg13g2_dfrbp_1 CLK hidden when D&RESET_B&!Q&Q_N rise_power: not probed, written as zeros "
                        "because the rising edge of CLK switches an output there, so its energy is in the arc tables")
    assert sum("not probed" in line for line in lines) == 1
    assert all(" ns: written " in line for line in lines[:2] + lines[3:])

import dataclasses
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from rejoule.cells import characterise, clocked, flop, hidden, states
from rejoule.cells.cell import load_cell
from rejoule.cells.edges import measure_edge
from rejoule.cells.schedule import quiet_points
from rejoule.cells.session import Session
from rejoule.checks import bench
from rejoule.liberty import kit
from rejoule.spice.measure import MeasureError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
# the committed sample, or the library that make flop-split has just built
LIBRARY = Path(os.environ.get("REJOULE_LIBRARY", ROOT / "liberty" / "rejoule_sg13g2_typ_1p20V_25C.lib"))
CELL = "sg13g2_dfrbp_1"
SLEW = 0.0966
Q_LOAD, Q_N_LOAD = 0.0234, 0.0066

# the project's energy bound
TOLERANCE = 0.05


@pytest.fixture(scope="module")
def cell():
    return load_cell(CELL, kit.corner("typ_1p20V_25C"))


@pytest.fixture(scope="module")
def swapped(cell):
    return dataclasses.replace(cell, storage=flop.read(CELL, kit.cell_logic(cell.corner, CELL).ff, cell.inputs,
                                                        path=CASES / "flop_storage_swapped.toml"))


@pytest.fixture(scope="module")
def written():
    library = bench.read_library(LIBRARY)
    return bench.library_cell(library, CELL, LIBRARY)


def power(group, pin, related, name, when=""):
    for pin_group in group.get_groups("pin"):
        if bench.text(pin_group.args[0]) != pin:
            continue
        for entry in pin_group.get_groups("internal_power"):
            if bench.text(entry.get("related_pin")) == related and bench.text(entry.get("when")) == when:
                return bench.table(entry, name, 1e12, f"{pin} {related} {when}")
    raise AssertionError(f"{LIBRARY} has no {name} of {pin} from {related or 'itself'} when {when or 'always'}")


def agrees(ours, second):
    return abs(ours - second) <= TOLERANCE * abs(second)


# stored states

def test_every_state_holds_after_its_op(cell, swapped, tmp_path):
    session = Session(2, tmp_path)
    for storage in (cell, swapped):
        ops = states.read_leakage(storage, session.batch([states.leak_deck(storage)[0]], "leakage")[0],
                                  storage.static_states())
        wrong = {storage.when_state(op.levels) for op in ops.values() if states.wrong_state(storage, op)}
        if storage is cell:
            assert len(ops) == 12 and not wrong, wrong
        else:
            # a holding slave keeps the wrong bit; with CLK high the gate joins it to the master,
            # whose right proposal wins for Q high and loses for Q low (seen)
            assert wrong == {"!CLK&!D&RESET_B&!Q&Q_N", "!CLK&!D&RESET_B&Q&!Q_N",
                             "!CLK&D&RESET_B&!Q&Q_N", "!CLK&D&RESET_B&Q&!Q_N",
                             "CLK&!D&RESET_B&!Q&Q_N", "CLK&D&RESET_B&!Q&Q_N"}


def test_wrong_nodeset_fails_the_leakage_run(swapped, tmp_path):
    data = {(CELL, swapped.corner.name): characterise.new_data(swapped)}
    ops = states.leakage(Session(2, tmp_path), [swapped], data)
    entry = data[CELL, swapped.corner.name]
    assert not ops and not entry.leakage
    (miss,) = entry.misses
    assert "does not hold after its .op" in miss["reason"]
    assert "state !CLK&!D&RESET_B&Q&!Q_N" in miss["reason"]


def edge_of(cell, build):
    """The rising CLK edge under D equal to Q = 1 at the fastest slew, run and measured; the slave
    holds the bit while CLK is low, so its .op keeps what the .nodeset proposed."""
    (state,) = [s for s in hidden.states(cell) if s.pin == "CLK" and s.when == "D&RESET_B&Q&!Q_N"]
    points = hidden.stored_points(state, quiet_points([cell.slews[0] * 1e-9], cell.loads[0] * 1e-12))
    points = [point for point in points if point[2].rising]
    session = Session(2, build)
    data = {(CELL, cell.corner.name): characterise.new_data(cell)}
    ops = states.leakage(session, [dataclasses.replace(cell, storage=load_cell(CELL, cell.corner).storage)], data)
    (result,) = session.points([(lambda p, tag: clocked.event_deck(cell, state, p, tag or "nodeset"), points)],
                               "nodeset")
    return measure_edge(cell, result.plot(0), "CLK", None, state.side, True, points[0][2].window(),
                        ops[CELL, cell.corner.name])


def test_wrong_nodeset_fails_the_point(cell, swapped, tmp_path):
    assert edge_of(cell, tmp_path / "right").window.net > 0
    with pytest.raises(MeasureError, match="Q starts at 0.000 V, not within 10% of VDD in state !CLK&D&RESET_B&Q&!Q_N"):
        edge_of(swapped, tmp_path / "swapped")


# energy against direct runs

def test_q_and_q_n_add_up_to_one_clock_event(written, deck_figures, tmp_path):
    second = deck_figures("second_two_outputs_dfrbp_1.sp", tmp_path)["second"]
    rise = (power(written, "Q", "CLK", "rise_power").at(SLEW, Q_LOAD)
            + power(written, "Q_N", "CLK", "fall_power").at(SLEW, Q_N_LOAD))
    fall = (power(written, "Q", "CLK", "fall_power").at(SLEW, Q_LOAD)
            + power(written, "Q_N", "CLK", "rise_power").at(SLEW, Q_N_LOAD))
    numbers = (f"the Q and Q_N shares do not add up to one event in {LIBRARY}: tables {rise * 1e15:.3f} and "
               f"{fall * 1e15:.3f} fJ, direct {second['event_rise'] * 1e15:.3f} and {second['event_fall'] * 1e15:.3f} fJ")

    # seen: 25.276 against 25.293 fJ and 26.060 against 26.211 fJ
    assert agrees(rise, second["event_rise"]), numbers
    assert agrees(fall, second["event_fall"]), numbers
    assert not agrees(2 * rise, second["event_rise"]), numbers
    assert not agrees(2 * fall, second["event_fall"]), numbers


def test_clock_fall_under_d_differing_from_q(written, deck_figures, tmp_path):
    second = deck_figures("second_clk_fall_dfrbp_1.sp", tmp_path)["second"]
    differs = power(written, "CLK", "", "fall_power", "!D&RESET_B&Q&!Q_N")
    equal = power(written, "CLK", "", "fall_power", "D&RESET_B&Q&!Q_N")
    numbers = (f"tables {differs.at(SLEW) * 1e15:.3f} and {equal.at(SLEW) * 1e15:.3f} fJ, direct "
               f"{second['energy_differs'] * 1e15:.3f} and {second['energy_equal'] * 1e15:.3f} fJ")

    # seen: direct 20.508 fJ with D differing from Q and 12.317 fJ with D equal to Q
    assert agrees(differs.at(SLEW), second["energy_differs"]), numbers
    assert agrees(equal.at(SLEW), second["energy_equal"]), numbers
    assert not agrees(equal.at(SLEW), second["energy_differs"]), numbers
    assert not agrees(differs.at(SLEW), second["energy_equal"]), numbers
    assert power(written, "CLK", "", "rise_power", "!D&RESET_B&Q&!Q_N").at(SLEW) == 0.0


# OpenSTA's reading of the reset arcs

def test_opensta_reports_both_reset_edges():
    if shutil.which("sta") is None:
        pytest.fail("sta is not on PATH")
    environment = {**os.environ, "REJOULE_LIBRARY": str(LIBRARY)}
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit",
                             str(ROOT / "sta" / "dfrbp_1_edges.tcl")], env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "rejoule done" in result.stdout
    blocks = {}
    for block in result.stdout.split("rejoule edges ")[1:]:
        head, _, body = block.partition("\n")
        blocks[tuple(head.split())] = body
    assert set(blocks) == {("CLK", "Q"), ("CLK", "Q_N"), ("RESET_B", "Q"), ("RESET_B", "Q_N")}

    # a Q_N arc written as clear would leave its block empty
    for output, edge in (("Q", "v -> v"), ("Q_N", "v -> ^")):
        body = blocks["RESET_B", output]
        assert "Reg Set/Clr" in body and edge in body, body
        assert "Disabled" not in body, body
    for output in ("Q", "Q_N"):
        assert "^ -> ^" in blocks["CLK", output] and "^ -> v" in blocks["CLK", output]

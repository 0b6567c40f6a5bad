import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from rejoule.__main__ import main
from rejoule.cells import characterise, schedule, states
from rejoule.cells.cell import load_cell
from rejoule.cells.session import Session
from rejoule.checks import bench, unseen_leakage
from rejoule.checks.bench import GateError
from rejoule.liberty import kit
from rejoule.spice import measure, raw, run
from rejoule.spice.measure import MeasureError
from rejoule.studies import creep

VDD = 1.2
CORNER = "typ_1p20V_25C"

# the committed copy of the written library, which exists before the build does
LIBRARY = Path(__file__).parents[1] / "liberty" / "rejoule_sg13g2_typ_1p20V_25C.lib"
ALL_HIGH = {"A1": True, "A2": True, "B1": True}


@pytest.fixture(scope="module")
def a21oi():
    return load_cell("sg13g2_a21oi_1", kit.corner(CORNER))


def signoff_variables(folder, cells):
    """The files and environment variables that signoff hands a [[bench]] command."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(".lib cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd=1.2\n")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(kit.cdl_cell(name).subckt() for name in cells))
    return {"SIGNOFF_CORNER": CORNER, "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25",
            "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder)}


def signoff_like(folder, cells):
    return bench.signoff_environment(signoff_variables(folder, cells))


# the bound

@pytest.mark.parametrize("direct, allowed", [(100e-12, 5e-12), (10e-12, 1.2e-12)])
def test_ratio_limits(direct, allowed):
    # 100 pW is bound by its 5% share, 10 pW by the floor of 1 pA at 1.2 V
    for sign in (1, -1):
        assert unseen_leakage.ratio(direct + sign * 0.999 * allowed, direct, VDD) < 1
        assert unseen_leakage.ratio(direct + sign * 1.001 * allowed, direct, VDD) > 1


# the worst history and state

def reach(cell, levels, pin, written, direct, settle=20e-6):
    return unseen_leakage.Reach(cell, levels, pin, written, direct=direct, settle=settle, hold=100e-6)


def test_worst_history_of_a_state_in_both_orders(a21oi):
    small = reach(a21oi, ALL_HIGH, "A1", 96.2e-12, 95.0e-12)
    large = reach(a21oi, ALL_HIGH, "B1", 96.2e-12, 92.0e-12)
    for order in ([small, large], [large, small]):
        figure, lines = unseen_leakage.summary(order)
        assert figure == pytest.approx(4.2 / (0.05 * 92.0), rel=1e-9, abs=0)
        assert len(lines) == 3 and lines[0].startswith("sg13g2_a21oi_1 A1&A2&B1 from !B1: ")
        assert all(" = " not in line for line in lines)


def test_slowest_history_in_both_orders(a21oi):
    quick = reach(a21oi, ALL_HIGH, "A1", 96.2e-12, 95.0e-12, settle=3e-6)
    slow = reach(a21oi, ALL_HIGH, "B1", 96.2e-12, 96.0e-12, settle=55e-6)
    for order in ([quick, slow], [slow, quick]):
        _, lines = unseen_leakage.summary(order)
        assert lines[-2].startswith("slowest to settle: sg13g2_a21oi_1 A1&A2&B1 from !B1: ")
        assert "settled 55 us after the edge" in lines[-2]


def test_worst_state_in_both_orders(a21oi):
    low = {"A1": False, "A2": False, "B1": False}
    high = reach(a21oi, ALL_HIGH, "B1", 96.2e-12, 95.0e-12)
    worse = reach(a21oi, low, "A2", 87.8e-12, 80.0e-12)
    for order in ([high, worse], [worse, high]):
        figure, lines = unseen_leakage.summary(order)
        assert figure == pytest.approx(7.8 / (0.05 * 80.0), rel=1e-9, abs=0)
        assert lines[-1].startswith("worst state: sg13g2_a21oi_1 !A1&!A2&!B1 from A2: ")


def test_history_without_direct_power_fails(a21oi):
    done = reach(a21oi, ALL_HIGH, "B1", 96.2e-12, 95.0e-12)
    failed = reach(a21oi, ALL_HIGH, "A1", 96.2e-12, math.nan)
    with pytest.raises(GateError, match="A1&A2&B1 from !A1: no direct power"):
        unseen_leakage.summary([done, failed])


# the written library

@pytest.fixture
def gate_on(tmp_path, monkeypatch):
    """Run the gate on a library written to the test's folder."""
    signoff = signoff_like(tmp_path / "signoff", ["sg13g2_a21oi_1"])
    path = tmp_path / "written.lib"

    def run(text):
        if text is not None:
            path.write_text(text)
        return unseen_leakage.gate(signoff, ["sg13g2_a21oi_1"], 1, tmp_path / "build", path)
    return run


def test_missing_library_fails(gate_on):
    with pytest.raises(GateError, match="No such file"):
        gate_on(None)


def test_garbled_library_fails(gate_on):
    text = LIBRARY.read_text()
    with pytest.raises(GateError, match="not readable as Liberty"):
        gate_on(text[:len(text) // 2])


def test_library_without_a_state_fails(gate_on):
    text = LIBRARY.read_text()
    group = '    leakage_power () {\n      when : "A1&A2&B1";\n      value : 96.2462;\n    }\n'
    assert group in text
    with pytest.raises(GateError, match="sg13g2_a21oi_1 has no leakage_power when A1&A2&B1$"):
        gate_on(text.replace(group, ""))


@pytest.mark.parametrize("when, says", [('"A1&A2"', "does not give each of A1, A2, B1 one level"),
                                        ('"A1&A2&B1&A1"', "does not give each of A1, A2, B1 one level"),
                                        ('"A1&!A2&B1"', "is written twice")])
def test_garbled_when_fails(gate_on, when, says):
    text = LIBRARY.read_text().replace('when : "A1&A2&B1";', f"when : {when};")
    with pytest.raises(GateError, match=says):
        gate_on(text)


# the command line

def test_unseen_leakage_without_jobs_is_refused(capsys):
    with pytest.raises(SystemExit) as refused:
        main(["unseen", "leakage", "--cells", "sg13g2_a21oi_1"])
    assert refused.value.code == 2
    assert "the following arguments are required: --jobs" in capsys.readouterr().err


def test_gate_judges_the_library_of_the_named_build_folder(tmp_path, monkeypatch, capsys):
    for name, value in signoff_variables(tmp_path / "signoff", ["sg13g2_a21oi_1"]).items():
        monkeypatch.setenv(name, value)
    text = LIBRARY.read_text()
    group = '    leakage_power () {\n      when : "A1&A2&B1";\n      value : 96.2462;\n    }\n'
    assert group in text

    # ./build holds every state; the named folder lacks one, and that is what must be judged
    work = tmp_path / "work"
    for build, written in ((work / "build", text), (tmp_path / "named", text.replace(group, ""))):
        (build / "lib").mkdir(parents=True)
        (build / "lib" / LIBRARY.name).write_text(written)
    monkeypatch.chdir(work)
    named = tmp_path / "named"
    assert main(["--build", str(named), "unseen", "leakage", "--cells", "sg13g2_a21oi_1", "--jobs", "1"]) == 1
    assert (f"error: {named / 'lib' / LIBRARY.name}: sg13g2_a21oi_1 has no leakage_power when A1&A2&B1"
            in capsys.readouterr().err)

    # and with the named folder empty, the gate fails rather than read ./build
    (named / "lib" / LIBRARY.name).unlink()
    assert main(["--build", str(named), "unseen", "leakage", "--cells", "sg13g2_a21oi_1", "--jobs", "1"]) == 1
    assert f"error: {named / 'lib' / LIBRARY.name}: No such file" in capsys.readouterr().err


# a21oi_1 A1&A2&B1 reached by B1 rising

@pytest.fixture(scope="module")
def b1_rise(tmp_path_factory):
    folder = tmp_path_factory.mktemp("unseen")
    signoff = signoff_like(folder / "signoff", ["sg13g2_a21oi_1"])
    cell = bench.bench_cell("sg13g2_a21oi_1", signoff)
    session = Session(2, folder / "build")
    data = {(cell.name, CORNER): characterise.new_data(cell)}
    ops = states.leakage(session, [cell], data)
    written = unseen_leakage.written_leakage(bench.read_library(LIBRARY), cell, LIBRARY)
    (chosen,) = [r for r in unseen_leakage.histories(cell, written) if r.levels == ALL_HIGH and r.pin == "B1"]
    unseen_leakage.run_histories(session, ops, [chosen])
    return {"cell": cell, "session": session, "ops": ops, "reach": chosen}


def state_op(b1_rise):
    return b1_rise["ops"]["sg13g2_a21oi_1", CORNER][states.op_key(ALL_HIGH)]


def fresh(b1_rise):
    (again,) = [r for r in unseen_leakage.histories(b1_rise["cell"], [(ALL_HIGH, b1_rise["reach"].written)])
                if r.pin == "B1"]
    return again


def test_b1_rise_agrees_with_the_written_state(b1_rise):
    found = b1_rise["reach"]
    assert found.hold == 100e-6 and 10e-6 < found.settle < 90e-6
    assert unseen_leakage.ratio(found.written, found.direct, VDD) <= 1


def test_b1_rise_short_hold_misses(b1_rise):
    # net2 still creeps a microsecond after the edge. VDD alone then draws well above its .op
    # current, but the high inputs' gate current is low while net2 is, so the total reads low:
    # seen 74.19 pW against the written 96.246 pW, with VDD at 32.8 to 33.5 pA against 18.5 pA.
    short = fresh(b1_rise)
    (result,) = unseen_leakage.run_holds(b1_rise["session"], [short], 1e-6)
    plot = result.plot(0)
    found = unseen_leakage.read_hold(short, state_op(b1_rise), plot)
    assert "xdut.net2" in found.late
    assert unseen_leakage.ratio(short.written, found.power, VDD) > 1

    t = plot["time"].real
    supply = measure.charge(t, plot["i(vdd)"].real, found.start, t[-1]) / (t[-1] - found.start)
    assert supply > 1.5 * state_op(b1_rise).current


def test_b1_rise_settling_inside_the_averaged_stretch_takes_the_next_hold(b1_rise, monkeypatch):
    # net2 settles about 56 us after the edge, inside the last tenth of a 60 us run
    monkeypatch.setattr(unseen_leakage, "HOLDS", (60e-6, 100e-6))
    again = fresh(b1_rise)
    unseen_leakage.run_histories(b1_rise["session"], b1_rise["ops"], [again])
    assert again.hold == 100e-6 and 54e-6 < again.settle < 90e-6


def test_b1_rise_running_out_of_holds_fails(b1_rise, monkeypatch):
    monkeypatch.setattr(unseen_leakage, "HOLDS", (20e-9, 40e-9))
    with pytest.raises(GateError, match=r"^sg13g2_a21oi_1 A1&A2&B1 from !B1: not within 1 mV of the \.op before the "
                                        r"last tenth of the last of 2 runs, 0\.04 us long \(.*xdut\.net2 "):
        unseen_leakage.run_histories(b1_rise["session"], b1_rise["ops"], [fresh(b1_rise)])


def test_b1_rise_without_an_input_current_fails(b1_rise):
    found = b1_rise["reach"]
    (result,) = unseen_leakage.run_holds(b1_rise["session"], [fresh(b1_rise)], found.hold)
    plot = result.plot(0)
    names = [name for name in plot.names if name != "i(vb1)"]
    garbled = dataclasses.replace(plot, names=names, data={name: plot.data[name] for name in names})
    with pytest.raises(MeasureError, match=r"saved no i\(vb1\)"):
        unseen_leakage.read_hold(found, state_op(b1_rise), garbled)


def test_failed_run_fails(b1_rise, monkeypatch):
    def failed(session, reaches, hold):
        deck = run.Deck("unseen_B1_A1&A2_rise_10us", "", [hold])
        return [run.Result(deck, "", Path(), 0.0, False, {}, {0: "log: doAnalyses: TRAN:  Timestep too small"})]
    monkeypatch.setattr(unseen_leakage, "run_holds", failed)
    with pytest.raises(GateError, match="^sg13g2_a21oi_1 A1&A2&B1 from !B1: 10 us run: .*Timestep too small"):
        unseen_leakage.run_histories(b1_rise["session"], b1_rise["ops"], [fresh(b1_rise)])


def test_b1_rise_against_the_second_opinion(b1_rise, deck_figures, tmp_path):
    second = deck_figures("second_leakage_a21oi_1.sp", tmp_path)["second"]
    direct = b1_rise["reach"].direct
    assert unseen_leakage.ratio(direct, second["power_high"], VDD) <= 1
    assert unseen_leakage.ratio(direct, 2 * second["power_high"], VDD) > 1
    assert unseen_leakage.ratio(direct, second["power_low"], VDD) > 1


# sg13g2_ebufn_2, whose Z floats once TE_B disables it

EBUFN_DISABLED = {"A": True, "TE_B": True}
FLOATING = 0.35     # V, a made-up .op level of the floating Z


@pytest.fixture(scope="module")
def ebufn():
    return load_cell("sg13g2_ebufn_2", kit.corner(CORNER))


def disabled_op(cell):
    voltages = {"vdd": VDD, "a": VDD, "te_b": VDD, "z": FLOATING}
    voltages.update({f"xdut.{net}": 0.1 * (number + 1) for number, net in enumerate(cell.internal)})
    return states.OpState(EBUFN_DISABLED, 100e-12, 180e-12, voltages)


def floating_run(cell, op, hold, settle):
    """A made-up run of TE_B rising into A&TE_B: Z floats down from VDD to its .op and comes
    within 1 mV of it settle seconds after the end of the ramp; every other node is at its .op."""
    ramp_end = schedule.LEAD + cell.slews[0] * 1e-9 / 0.6
    t = np.concatenate(([0.0, schedule.LEAD], np.linspace(ramp_end, hold, 100001)))
    swing = VDD - FLOATING
    tau = settle / math.log(swing / creep.NEAR)
    data = {"time": t, "v(te_b)": np.interp(t, [0.0, schedule.LEAD, ramp_end], [0.0, 0.0, VDD]),
            "v(z)": np.where(t < ramp_end, VDD, FLOATING + swing * np.exp(-(t - ramp_end) / tau)),
            "i(vdd)": np.full(t.size, -100e-12), "i(va)": np.full(t.size, -20e-12),
            "i(vte_b)": np.full(t.size, -30e-12)}
    data.update({f"v(xdut.{net})": np.full(t.size, op.voltages[f"xdut.{net}"]) for net in cell.internal})
    plot = raw.Plot("synthetic", "", "Transient Analysis", ["real"], list(data), ["voltage"] * len(data), data,
                    t.size)
    deck = run.Deck(f"unseen_TE_B_A_rise_{creep.duration(hold)}", "", [hold])
    return run.Result(deck, "", Path(), 0.0, False, {0: plot}, {})


@pytest.fixture
def floating_history(ebufn, monkeypatch):
    """Run the one history of A&TE_B from !TE_B on made-up runs; returns it and the holds asked for."""
    op = disabled_op(ebufn)
    asked = []

    # the gate keeps holds of its own, whatever the creep report's are
    monkeypatch.setattr(creep, "HOLDS", (1e-6,))

    def history(settle):
        def runs(session, reaches, hold):
            asked.append(hold)
            return [floating_run(ebufn, op, hold, settle) for _ in reaches]
        monkeypatch.setattr(unseen_leakage, "run_holds", runs)
        (chosen,) = [reach for reach in unseen_leakage.histories(ebufn, [(EBUFN_DISABLED, 180e-12)])
                     if reach.pin == "TE_B"]
        unseen_leakage.run_histories(None, {(ebufn.name, CORNER): {states.op_key(EBUFN_DISABLED): op}}, [chosen])
        return chosen
    return history, asked


def test_floating_output_reaches_its_op_only_in_the_10_ms_hold(floating_history):
    # just inside: Z settles 8.9 ms after the edge, before the last tenth of the 10 ms run
    history, asked = floating_history
    found = history(8.9e-3)
    assert asked == [10e-6, 100e-6, 1e-3, 10e-3]
    assert found.hold == 10e-3 and 8.9e-3 < found.settle < 8.91e-3
    assert found.direct == pytest.approx(180e-12, rel=1e-9, abs=0)


def test_floating_output_settling_in_the_last_tenth_of_10_ms_fails(floating_history):
    history, asked = floating_history
    with pytest.raises(GateError, match=r"^sg13g2_ebufn_2 A&TE_B from !TE_B: not within 1 mV of the \.op before the "
                                        r"last tenth of the last of 4 runs, 10 ms long \(settled only 9\d{3}\.\d us"):
        history(9.0e-3)
    assert asked == [10e-6, 100e-6, 1e-3, 10e-3]


def test_written_states_of_ebufn_2(ebufn):
    path = Path(__file__).parent / "cases" / "unseen_ebufn_2.lib"
    written = unseen_leakage.written_leakage(bench.read_library(path), ebufn, path)
    assert sorted(ebufn.when_state(levels) for levels, _ in written) == ["!A&!TE_B", "!A&TE_B", "A&!TE_B", "A&TE_B"]
    found = unseen_leakage.histories(ebufn, written)
    assert {reach.name[len("sg13g2_ebufn_2 "):] for reach in found} == {
        "!A&!TE_B from A", "!A&!TE_B from TE_B", "!A&TE_B from A", "!A&TE_B from !TE_B",
        "A&!TE_B from !A", "A&!TE_B from TE_B", "A&TE_B from !A", "A&TE_B from !TE_B"}
    assert all(reach.load == ebufn.loads[0] * 1e-12 for reach in found)


# sg13g2_dfrbp_1, whose states give the stored bit IQ a level too

FLOP_LIBRARY = Path(__file__).parent / "cases" / "unseen_flop_leak_dfrbp_1.lib"


@pytest.fixture(scope="module")
def dfrbp():
    return load_cell("sg13g2_dfrbp_1", kit.corner(CORNER))


def flop_levels(clk, d, reset_b, stored):
    return {"CLK": clk, "D": d, "RESET_B": reset_b, "IQ": stored}


def written_flop(cell, tmp_path, text=None):
    path = FLOP_LIBRARY
    if text is not None:
        path = tmp_path / "written.lib"
        path.write_text(text)
    return unseen_leakage.written_leakage(bench.read_library(path), cell, path)


def test_written_states_of_dfrbp_1(dfrbp, tmp_path):
    written = written_flop(dfrbp, tmp_path)
    assert len(written) == len(dfrbp.static_states()) == 12
    by_when = {dfrbp.when_state(levels): (levels, value) for levels, value in written}
    levels, value = by_when["!CLK&D&RESET_B&Q&!Q_N"]
    assert levels == flop_levels(False, True, True, True)
    assert value == pytest.approx(586.105e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("when, says", [
    ('"!CLK&D&RESET_B&Q&Q_N"', r"Q and Q_N fit no one level of IQ \(Q is IQ, Q_N is IQN, and IQN is !IQ\)"),
    ('"!CLK&D&RESET_B&!Q&!Q_N"', r"Q and Q_N fit no one level of IQ"),
    ('"!CLK&D&!RESET_B&Q&!Q_N"', r"is a state the flop cannot hold, because its clear forces IQ low"),
    ('"!CLK&D&RESET_B&Q"', r"does not give each of CLK, D, RESET_B, Q, Q_N one level"),
    ('"!CLK&D&RESET_B&!Q&Q_N"', r"is written twice")])
def test_garbled_flop_when_fails(dfrbp, tmp_path, when, says):
    text = FLOP_LIBRARY.read_text()
    assert text.count('when : "!CLK&D&RESET_B&Q&!Q_N";') == 1
    with pytest.raises(GateError, match=says):
        written_flop(dfrbp, tmp_path, text.replace('when : "!CLK&D&RESET_B&Q&!Q_N";', f"when : {when};"))


def test_library_without_a_flop_state_fails(dfrbp, tmp_path):
    group = '    leakage_power () {\n      when : "CLK&D&RESET_B&Q&!Q_N";\n      value : 604.762;\n    }\n'
    text = FLOP_LIBRARY.read_text()
    assert group in text
    with pytest.raises(GateError, match="sg13g2_dfrbp_1 has no leakage_power when CLK&D&RESET_B&Q&!Q_N$"):
        written_flop(dfrbp, tmp_path, text.replace(group, ""))


def test_starts_of_one_target(dfrbp):
    # CLK rising into CLK&D&RESET_B&Q lands there from either stored bit, and the one it
    # overwrites is taken; RESET_B rising would keep the cleared bit, so it gives none
    target = flop_levels(True, True, True, True)
    found = {pin: unseen_leakage.starts(dfrbp, target, pin) for pin in dfrbp.inputs}
    assert found == {"CLK": [flop_levels(False, True, True, False), flop_levels(False, True, True, True)],
                     "D": [flop_levels(True, False, True, True)], "RESET_B": []}
    for order in (found["CLK"], found["CLK"][::-1]):
        assert unseen_leakage.start(dfrbp, target, order) == flop_levels(False, True, True, False)
    assert unseen_leakage.start(dfrbp, target, []) is None


def test_start_of_a_clear_in_both_orders(dfrbp):
    # RESET_B falling clears either stored bit; the start with Q high is taken
    target = flop_levels(False, False, False, False)
    candidates = unseen_leakage.starts(dfrbp, target, "RESET_B")
    assert len(candidates) == 2
    for order in (candidates, candidates[::-1]):
        assert unseen_leakage.start(dfrbp, target, order) == flop_levels(False, False, True, True)


def test_histories_of_dfrbp_1(dfrbp, tmp_path):
    found = unseen_leakage.histories(dfrbp, written_flop(dfrbp, tmp_path))
    assert len(found) == 30
    assert all(reach.plan.start == tuple(reach.before.items()) for reach in found)
    assert all(reach.plan.rising == reach.levels[reach.pin] for reach in found)
    assert all(dfrbp.storage.after(reach.before, reach.pin, reach.plan.rising) == reach.levels for reach in found)
    named = {reach.name[len("sg13g2_dfrbp_1 "):] for reach in found if reach.when == "CLK&D&RESET_B&Q&!Q_N"}
    assert named == {"CLK&D&RESET_B&Q&!Q_N from !CLK&!Q&Q_N", "CLK&D&RESET_B&Q&!Q_N from !D&Q&!Q_N"}
    only = [reach.pin for reach in found if reach.when == "CLK&!D&RESET_B&Q&!Q_N"]
    assert only == ["D"]


def test_flop_history_deck(dfrbp, tmp_path):
    (reach,) = [reach for reach in unseen_leakage.histories(dfrbp, written_flop(dfrbp, tmp_path))
                if reach.when == "CLK&D&RESET_B&Q&!Q_N" and reach.pin == "CLK"]
    deck = unseen_leakage.flop_deck(reach, reach.plan, reach.load, 10e-6, "unseen")
    lines = deck.text.splitlines()
    assert lines[0] == ("* rejoule unseen flop sg13g2_dfrbp_1 clk rise from !CLK&D&RESET_B&!Q&Q_N "
                        "at typ_1p20V_25C")
    # the start stores a low bit with D high, so the master holds D and the slave the old bit
    nodes = dfrbp.storage.nodes
    assert (f".nodeset v(xdut.{nodes['master']})=1.2 v(xdut.{nodes['master_bar']})=0 "
            f"v(xdut.{nodes['slave']})=0 v(xdut.{nodes['slave_bar']})=1.2") in lines
    assert "vd d 0 {vdd}" in lines and "vreset_b reset_b 0 {vdd}" in lines
    assert deck.stops == [10e-6]


def test_flop_lines_count_histories_in_both_orders(dfrbp):
    target = flop_levels(True, False, True, True)
    other = flop_levels(True, True, True, True)
    only = unseen_leakage.Reach(dfrbp, target, "D", 594.25e-12, direct=594.0e-12, settle=2e-6, hold=10e-6,
                                before=flop_levels(True, True, True, True))
    clocked = unseen_leakage.Reach(dfrbp, other, "CLK", 604.762e-12, direct=604.0e-12, settle=3e-6, hold=10e-6,
                                   before=flop_levels(False, True, True, False))
    data = unseen_leakage.Reach(dfrbp, other, "D", 604.762e-12, direct=600.0e-12, settle=3e-6, hold=10e-6,
                                before=flop_levels(True, False, True, True))
    for order in ([only, clocked, data], [data, clocked, only]):
        figure, lines = unseen_leakage.summary(order)
        assert figure == pytest.approx(4.762 / (0.05 * 600.0), rel=1e-9, abs=0)
        by_state = {line.split(" from ")[0]: line for line in lines[:-2]}
        assert by_state["sg13g2_dfrbp_1 CLK&!D&RESET_B&Q&!Q_N"].endswith(
            "of the bound, 1 history (none by CLK or RESET_B)")
        assert by_state["sg13g2_dfrbp_1 CLK&D&RESET_B&Q&!Q_N"].endswith("of the bound, 2 histories (none by RESET_B)")
        assert " from !D&Q&!Q_N: " in by_state["sg13g2_dfrbp_1 CLK&D&RESET_B&Q&!Q_N"]
        assert lines[-1].startswith("worst state: sg13g2_dfrbp_1 CLK&D&RESET_B&Q&!Q_N from !D&Q&!Q_N: ")

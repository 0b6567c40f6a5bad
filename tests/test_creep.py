import dataclasses
import math
from types import SimpleNamespace

import numpy as np
import pytest

from rejoule.cells import characterise, hidden, schedule, states
from rejoule.cells.cell import load_cell
from rejoule.cells.session import Session
from rejoule.liberty import kit
from rejoule.spice import measure, run
from rejoule.spice.measure import MeasureError
from rejoule.studies import creep

VDD = 1.2
NEAR = creep.NEAR


@pytest.fixture(scope="module")
def a21oi():
    return load_cell("sg13g2_a21oi_1", kit.corner("typ_1p20V_25C"))


# which edges

def test_picks_a21oi(a21oi):
    found = [(p.row.pin, p.row.when, p.row.edge, p.row.floating) for p in creep.picks(a21oi)]
    assert found == [
        ("A1", "!A2&!B1", "rise", ["net1"]), ("A1", "!A2&!B1", "fall", ["net1"]),
        ("A1", "!A2&B1", "fall", ["net1"]),
        ("A1", "A2&B1", "rise", ["net2"]),
        ("A2", "!A1&!B1", "fall", ["net1"]),
        ("A2", "!A1&B1", "fall", ["net1"]),
        ("A2", "A1&B1", "rise", ["net2"]),
        ("B1", "A1&A2", "rise", ["net2"]), ("B1", "A1&A2", "fall", ["net2"]),
    ]


def test_picks_mux2_1():
    # every hidden edge of mux2_1 leaves a stack net of the deselected side or of the select floating
    cell = load_cell("sg13g2_mux2_1", kit.corner("typ_1p20V_25C"))
    found = [(p.row.pin, p.row.when, p.row.edge, p.row.floating) for p in creep.picks(cell)]
    assert found == [
        ("A0", "!A1&S", "rise", ["net4", "net1"]), ("A0", "!A1&S", "fall", ["net1"]),
        ("A0", "A1&S", "rise", ["net4"]), ("A0", "A1&S", "fall", ["net4", "net1"]),
        ("A1", "!A0&!S", "rise", ["net5", "net3"]), ("A1", "!A0&!S", "fall", ["net3"]),
        ("A1", "A0&!S", "rise", ["net5"]), ("A1", "A0&!S", "fall", ["net5", "net3"]),
        ("S", "!A0&!A1", "rise", ["net1"]), ("S", "!A0&!A1", "fall", ["net3"]),
        ("S", "A0&A1", "rise", ["net4"]), ("S", "A0&A1", "fall", ["net5"]),
    ]


@pytest.fixture(scope="module")
def ebufn():
    return load_cell("sg13g2_ebufn_2", kit.corner("typ_1p20V_25C"))


def test_picks_ebufn_2(ebufn):
    # with TE_B high both drivers are off, so Z floats with the stack nets beside it
    found = [(p.row.pin, p.row.when, p.row.edge, p.row.floating) for p in creep.picks(ebufn)]
    assert found == [("A", "TE_B", "rise", ["Z", "net4", "net2"]), ("A", "TE_B", "fall", ["Z", "net4", "net2"])]


def test_enabled_output_does_not_float(ebufn):
    for level in (False, True):
        assert "Z" not in creep.floating_nets(ebufn, {"A": level, "TE_B": False})
        assert "Z" in creep.floating_nets(ebufn, {"A": level, "TE_B": True})


@pytest.mark.parametrize("name", ["sg13g2_buf_8", "sg13g2_xor2_1"])
def test_picks_none(name):
    cell = load_cell(name, kit.corner("typ_1p20V_25C"))
    assert creep.picks(cell) == []


# settling to the .op

def creeping(end_offset, span=100e-6, tau=10e-6):
    """A node approaching 0.6 V from 0.5 V, which ends end_offset from it."""
    t = np.linspace(0.0, span, 2001)
    start = 0.1
    rate = math.log(start / end_offset) / span
    return t, 0.6 - start * np.exp(-rate * t)


def test_settle_time_just_inside_near():
    t, wave = creeping(0.999 * NEAR)
    settle = creep.settle_time(t, {"net2": wave, "y": np.zeros_like(t)}, {"net2": 0.6, "y": 0.0})
    assert settle is not None
    index = np.searchsorted(t, settle)
    assert abs(wave[index] - 0.6) <= NEAR < abs(wave[index - 1] - 0.6)


def test_settle_time_just_outside_near():
    t, wave = creeping(1.001 * NEAR)
    assert creep.settle_time(t, {"net2": wave, "y": np.zeros_like(t)}, {"net2": 0.6, "y": 0.0}) is None


def test_settle_time_counts_a_late_excursion():
    t = np.linspace(0.0, 10e-6, 101)
    wave = np.full_like(t, 0.6)
    wave[50] = 0.6 + 1.5 * NEAR
    assert creep.settle_time(t, {"net1": wave}, {"net1": 0.6}) == t[51]


def test_settle_time_garbled_inputs_fail():
    t = np.linspace(0.0, 10e-6, 101)
    wave = np.full_like(t, 0.6)
    with pytest.raises(MeasureError, match="no waveform for net1"):
        creep.settle_time(t, {"net2": wave}, {"net1": 0.6})
    with pytest.raises(MeasureError, match="100 samples against 101"):
        creep.settle_time(t, {"net1": wave[:-1]}, {"net1": 0.6})
    with pytest.raises(MeasureError, match="fewer than two"):
        creep.settle_time(t[:1], {"net1": wave[:1]}, {"net1": 0.6})
    wave[-1] = np.nan
    assert creep.settle_time(t, {"net1": wave}, {"net1": 0.6}) is None


# the fine part of the run

def test_fine_enough_limit():
    step = 0.62e-12
    for share, fails in ((0.999, False), (1.001, True)):
        t = np.concatenate(([0.0], 0.1e-9 + np.arange(100) * share * step, [1e-6]))
        if fails:
            with pytest.raises(MeasureError, match="coarser than the hidden run's"):
                creep.fine_enough(t, 0.1e-9, 0.1e-9 + 99 * share * step, step)
        else:
            creep.fine_enough(t, 0.1e-9, 0.1e-9 + 99 * share * step, step)


def test_fine_enough_without_points_fails():
    with pytest.raises(MeasureError, match="no time points"):
        creep.fine_enough(np.array([0.0, 1e-6]), 0.1e-9, 4e-9, 0.62e-12)


def test_pacing_corners_hold_the_input_corners(a21oi):
    plan = schedule.quiet_schedule(0.0186e-9, True)
    times = [float(x) for x in creep.corners(plan).replace("+", " ").split()[::2]]
    ramp = plan.slew / 0.6
    assert times[0] == 0.0 and times[1] == pytest.approx(schedule.LEAD, rel=1e-9, abs=0)
    assert min(abs(x - schedule.LEAD - ramp) for x in times) < 1e-18
    assert np.all(np.diff(times) > 0)
    assert max(np.diff(times[1:])) <= creep.PACE * plan.step and times[-1] <= plan.stop


# creep energy

def test_creep_energy_sign_and_leakage():
    # ngspice's sign: a supply that delivers 20 pA reads -20 pA
    t = np.linspace(0.0, 10e-6, 1001)
    current = np.full_like(t, -20e-12)
    got = creep.creep_energy(t, current, VDD, 1e-9, 10e-6, 18.5e-12)
    assert got == pytest.approx(VDD * 1.5e-12 * (10e-6 - 1e-9), rel=1e-9, abs=0)
    assert creep.creep_energy(t, current, VDD, 1e-9, 10e-6, 21.5e-12) == pytest.approx(-got, rel=1e-9, abs=0)


def mux2_a0_fall(energy, written=2.658e-15):
    return creep.Creep("sg13g2_mux2_1", "A0", "!A1&S", False, ["net1"], written=written, close=1.2e-9,
                       energy=energy, settle=300e-6, hold=1e-3)


# the bound

@pytest.mark.parametrize("written, bound", [(2.658e-15, 0.2e-15), (-0.46e-15, 0.2e-15), (10e-15, 0.5e-15),
                                            (-10e-15, 0.5e-15)])
def test_bound_share_or_floor(written, bound):
    # 5% of the written hidden power or 0.2 fJ, whichever is larger
    assert mux2_a0_fall(0.0, written).bound == pytest.approx(bound, rel=1e-12, abs=0)
    for sign in (1, -1):
        assert mux2_a0_fall(sign * 0.99 * bound, written).ratio < 1
        assert mux2_a0_fall(sign * 1.01 * bound, written).ratio > 1


def test_just_past_and_just_inside_the_bound():
    inside = mux2_a0_fall(-0.199e-15)
    past = dataclasses.replace(mux2_a0_fall(-0.202e-15), pin="A1", when="!A0&!S", floating=["net3"])
    rows = {"sg13g2_mux2_1": [inside, past]}
    assert creep.past_bound(rows) == [past]
    assert creep.verdict(rows) == ("The creep energy exceeds the bound at 1 of the 2 edges that settled: "
                                   "sg13g2_mux2_1 A1 fall when !A0&!S (1.01 times).")
    assert creep.verdict({"sg13g2_mux2_1": [inside]}) == ("The creep energy is within the bound at each of "
                                                          "the 1 edges that settled.")


def test_mux2_1_a0_fall_row():
    # 2.658 fJ written, 2.152 fJ drawn in all once net1 has leaked down
    row = mux2_a0_fall(-0.506e-15)
    text = creep.report("typ_1p20V_25C", {"sg13g2_mux2_1": [row]}, [], "test")
    assert "| sg13g2_mux2_1 | A0 | !A1&S | fall | net1 | -0.506 | 300.0 | 2.658 | 0.200 | 2.53 |" in text
    assert "sg13g2_mux2_1 A0 fall when !A1&S (2.53 times)" in text


def test_figures_that_round_to_zero_print_unsigned():
    text = "".join(creep.report("typ_1p20V_25C", {"sg13g2_a21oi_1": [row]}, [], "test")
                   for row in (mux2_a0_fall(energy) for energy in (-4e-20, 4e-20)))
    assert text.count("| net1 | 0.000 | 300.0 | 2.658 | 0.200 | 0.00 |") == 2


def test_failed_edge_is_never_inside_the_bound():
    failed = mux2_a0_fall(math.nan)
    failed.failure = "not settled"
    hidden = mux2_a0_fall(math.nan, math.nan)
    hidden.failure = "hidden run: aborted"
    rows = {"sg13g2_mux2_1": [failed, hidden]}
    assert math.isnan(failed.ratio) and math.isnan(hidden.bound) and math.isnan(hidden.ratio)
    assert creep.past_bound(rows) == []
    assert creep.verdict(rows) == ("No edge settled, so no creep energy is judged against the bound. "
                                   "The failed edges (2 in all, listed below) have no figure and are not judged.")

    # a row with no figure and no reason is listed as failed too
    silent = mux2_a0_fall(math.nan)
    text = creep.report("typ_1p20V_25C", {"sg13g2_mux2_1": [silent]}, [], "test")
    assert "- sg13g2_mux2_1 A0 fall when !A1&S: no creep figure" in text


def test_report_prints_no_number_for_a_failed_edge():
    done = creep.Creep("sg13g2_a21oi_1", "B1", "A1&A2", True, ["net2"], written=-0.46e-15, close=1.1e-9,
                       energy=0.25e-15, settle=55.6e-6, hold=100e-6)
    failed = creep.Creep("sg13g2_a21oi_1", "B1", "A1&A2", False, ["net2"], written=1.17e-15, close=1.3e-9,
                         failure="not settled")
    text = creep.report("typ_1p20V_25C", {"sg13g2_a21oi_1": [done, failed], "sg13g2_buf_8": []}, [], "test")
    assert "| sg13g2_a21oi_1 | B1 | A1&A2 | rise | net2 | 0.250 | 55.6 | -0.460 | 0.200 | 1.25 |" in text
    assert "| sg13g2_a21oi_1 | B1 | A1&A2 | fall | net2 | failed | failed | 1.170 | 0.200 | failed |" in text
    assert "- sg13g2_a21oi_1 B1 fall when A1&A2: not settled" in text
    assert "No hidden state of sg13g2_buf_8 leaves a net floating." in text
    assert ("exceeds the bound at 1 of the 1 edges that settled: sg13g2_a21oi_1 B1 rise when A1&A2 (1.25 times). "
            "The failed edges (1 in all, listed below)") in text


# a21oi_1 B1 rising under A1&A2

@pytest.fixture(scope="module")
def b1_rise(a21oi, tmp_path_factory):
    build = tmp_path_factory.mktemp("creep")
    session = Session(2, build)
    data = {(a21oi.name, a21oi.corner.name): characterise.new_data(a21oi)}
    ops = states.leakage(session, [a21oi], data)[a21oi.name, a21oi.corner.name]
    chosen = b1_rise_pick(a21oi)
    (row,) = creep.measure_edges(session, a21oi, ops, [chosen])
    return {"session": session, "ops": ops, "pick": chosen, "row": row}


def b1_rise_pick(cell):
    return next(p for p in creep.picks(cell) if p.row.pin == "B1" and p.rising)


def test_b1_rise_creep_energy(b1_rise):
    row = b1_rise["row"]
    assert not row.failure, row.failure
    assert row.hold == 100e-6 and 10e-6 < row.settle < 100e-6

    plot = row.result.plot(0)
    t = plot["time"].real
    leak = b1_rise["ops"][states.op_key({"A1": True, "A2": True, "B1": True})].current
    excess = measure.delivered(plot["i(vdd)"].real) - leak

    # by hand: the excess current read at a few times per decade, joined by straight lines
    times = np.array([row.close, 1e-8, 1e-7, 1e-6, 2e-6, 5e-6, 1e-5, 2e-5, 3e-5, 4e-5, 5e-5, 6e-5, 8e-5, 1e-4])
    by_hand = VDD * np.trapezoid(np.interp(times, t, excess), times)
    assert row.energy == pytest.approx(by_hand, rel=0.1, abs=0)

    # the first microsecond alone, at about 14.5 pA over the leakage, is a floor for the whole,
    # because the excess stays positive for tens of microseconds and dips only a little after that
    first = (t >= row.close) & (t <= 1e-6)
    assert 14e-12 < excess[first].min() and excess[first].max() < 15.5e-12
    assert row.energy > VDD * excess[first].min() * (1e-6 - row.close) > 0


def test_b1_rise_long_run_matches_the_hidden_run(a21oi, b1_rise):
    # up to the close, the long run draws what the hidden run's window holds
    row, ops = b1_rise["row"], b1_rise["ops"]
    plot = row.result.plot(0)
    t, current = plot["time"].real, plot["i(vdd)"].real
    middle = measure.crossing(t, plot["v(b1)"].real, VDD / 2, True, 0.0, row.close)
    leakage = VDD * (ops[states.op_key({"A1": True, "A2": True, "B1": False})].current
                     * (middle - schedule.LEAD / 2)
                     + ops[states.op_key({"A1": True, "A2": True, "B1": True})].current * (row.close - middle))
    window = measure.energy(t, current, VDD, schedule.LEAD / 2, row.close) - leakage
    assert abs(window - row.written) < measure.FLAT


def test_b1_rise_missing_node_fails(a21oi, b1_rise):
    plot = b1_rise["row"].result.plot(0)
    names = [name for name in plot.names if name != "v(xdut.net2)"]
    garbled = dataclasses.replace(plot, names=names, data={n: plot.data[n] for n in names})
    with pytest.raises(MeasureError, match=r"saved no v\(xdut.net2\)"):
        creep.read_run(a21oi, b1_rise["pick"], b1_rise["ops"], garbled)


def test_unsettled_after_the_last_run_fails(a21oi, b1_rise, monkeypatch):
    # net2 creeps for tens of microseconds, so two runs of tens of nanoseconds leave it unsettled
    monkeypatch.setattr(creep, "HOLDS", (20e-9, 40e-9))
    (row,) = creep.measure_edges(b1_rise["session"], a21oi, b1_rise["ops"], [b1_rise_pick(a21oi)])
    assert row.failure.startswith("not settled within 1 mV of the .op after 2 runs, the last 0.04 us long (xdut.net2 ")
    assert math.isnan(row.energy) and math.isnan(row.settle) and row.result is None


# ebufn_2 A falling under TE_B, which leaves Z floating

def test_ebufn_2_z_settles_in_the_10_ms_run(ebufn, tmp_path, monkeypatch):
    # Z creeps from above VDD down to its floating .op for over a millisecond, so the 1 ms run
    # leaves it unsettled and the 10 ms run must take it
    assert creep.HOLDS[-1] == 10e-3
    monkeypatch.setattr(creep, "HOLDS", (1e-3, 10e-3))
    session = Session(2, tmp_path)
    data = {(ebufn.name, ebufn.corner.name): characterise.new_data(ebufn)}
    ops = states.leakage(session, [ebufn], data)[ebufn.name, ebufn.corner.name]
    pick = next(p for p in creep.picks(ebufn) if not p.rising)
    (row,) = creep.measure_edges(session, ebufn, ops, [pick])
    assert not row.failure, row.failure
    assert row.hold == 10e-3 and 1e-3 < row.settle < 10e-3

    plot = row.result.plot(0)
    z = plot["v(z)"].real
    target = ops[states.op_key({"A": False, "TE_B": True})].voltages["z"]
    assert abs(z[-1] - target) <= NEAR
    assert z[plot["time"].real >= row.close][0] > VDD


def test_report_names_the_commit_the_run_started_from(monkeypatch):
    heads = iter(["a85d812\n", " M rejoule/studies/creep.py\n", "2e89d3f\n", ""])
    monkeypatch.setattr(run.subprocess, "run", lambda *args, **kwargs: SimpleNamespace(stdout=next(heads)))
    run.source.cache_clear()
    try:
        run.source("rejoule")
        text = creep.report("typ_1p20V_25C", {"sg13g2_mux2_1": [mux2_a0_fall(-0.506e-15)]}, [], "test")
        assert "Run: `test` on commit a85d812 with local changes to rejoule/studies/creep.py, " in text
    finally:
        run.source.cache_clear()


# sg13g2_dfrbp_1, whose edges start from a stored state

@pytest.fixture(scope="module")
def dfrbp():
    return load_cell("sg13g2_dfrbp_1", kit.corner("typ_1p20V_25C"))


def test_flop_picks_only_the_hidden_edges(dfrbp):
    found = creep.picks(dfrbp)
    assert len(found) == 30
    for pick in found:
        assert pick.rising in pick.state.edges
        assert "IQ" in dict(pick.state.side)

    # the clock's rising edge under D&RESET_B stores D, so a state that holds D has only its falling edge hidden
    clock = [(p.row.when, p.row.edge) for p in found if p.row.pin == "CLK" and dict(p.state.side)["RESET_B"]]
    assert clock == [("!D&RESET_B&!Q&Q_N", "rise"), ("!D&RESET_B&!Q&Q_N", "fall"), ("!D&RESET_B&Q&!Q_N", "fall"),
                     ("D&RESET_B&!Q&Q_N", "fall"), ("D&RESET_B&Q&!Q_N", "rise"), ("D&RESET_B&Q&!Q_N", "fall")]


def test_flop_floating_nets_leave_the_latches_out(dfrbp):
    latches = set(dfrbp.storage.nodes.values())
    for pick in creep.picks(dfrbp):
        assert not latches & set(pick.row.floating), pick.row.name
    reset = next(p for p in creep.picks(dfrbp) if p.row.pin == "RESET_B" and not p.rising)
    assert reset.row.floating == ["net11", "net10", "net9", "net8", "net3"]


@pytest.mark.parametrize("order", [(True, False), (False, True)])
def test_flop_picks_keep_rise_before_fall_in_either_order(dfrbp, monkeypatch, order):
    named = [(p.row.pin, p.row.when, p.row.edge) for p in creep.picks(dfrbp)]
    reordered = [dataclasses.replace(state, edges=tuple(e for e in order if e in state.edges))
                 for state in hidden.states(dfrbp)]
    monkeypatch.setattr(hidden, "states", lambda cell: reordered)
    assert [(p.row.pin, p.row.when, p.row.edge) for p in creep.picks(dfrbp)] == named


def stored_quiet(cell, state):
    quiet = schedule.quiet_points([s * 1e-9 for s in cell.slews], cell.loads[0] * 1e-12)
    return hidden.stored_points(state, quiet)


@pytest.mark.parametrize("reverse", [False, True])
def test_first_edge_is_the_smallest_slew_of_that_edge(dfrbp, reverse):
    both = next(s for s in hidden.states(dfrbp) if s.edges == (True, False))
    fall = next(s for s in hidden.states(dfrbp) if s.edges == (False,))
    for state in (both, fall):
        points = stored_quiet(dfrbp, state)
        if reverse:
            points = points[::-1]
        for rising in state.edges:
            position = creep.first_edge(points, rising)
            slew, _, plan = points[position]
            assert plan.rising == rising and slew == dfrbp.slews[0] * 1e-9
            assert dict(plan.start)[state.pin] is not rising
    with pytest.raises(creep.CharacteriseError, match="no rising edge"):
        creep.first_edge(stored_quiet(dfrbp, fall), True)


def test_flop_deck_carries_the_stored_state(dfrbp):
    pick = next(p for p in creep.picks(dfrbp) if p.row.pin == "CLK" and p.row.when == "!D&RESET_B&Q&!Q_N")
    points = stored_quiet(dfrbp, pick.state)
    _, load, plan = points[creep.first_edge(points, pick.rising)]
    deck = creep.creep_deck(dfrbp, pick.state, plan, load, 10e-6)
    assert deck.name == "typ_1p20V_25C/sg13g2_dfrbp_1/creep_CLK_!D&RESET_B&Q&!Q_N_fall_10us"

    # CLK high holds the bit in the master as well as in the slave
    lines = deck.text.splitlines()
    assert ".nodeset v(xdut.net4)=1.2 v(xdut.net6)=0 v(xdut.net5)=1.2 v(xdut.net2)=0" in lines
    assert lines.index("xdut q q_n clk d reset_b vdd vss sg13g2_dfrbp_1") + 1 == lines.index(
        ".nodeset v(xdut.net4)=1.2 v(xdut.net6)=0 v(xdut.net5)=1.2 v(xdut.net2)=0")
    assert "vd d 0 0" in lines and "vreset_b reset_b 0 {vdd}" in lines
    assert not any(line.startswith("viq") for line in lines)

    with pytest.raises(run.RunError, match="no stored state to start from"):
        creep.creep_deck(dfrbp, pick.state, dataclasses.replace(plan, start=()), load, 10e-6)


def test_combinational_deck_has_no_nodeset(a21oi):
    pick = b1_rise_pick(a21oi)
    plan = schedule.quiet_schedule(a21oi.slews[0] * 1e-9, True)
    lines = creep.creep_deck(a21oi, pick.state, plan, 1e-15, 10e-6).text.splitlines()
    assert not any(line.startswith(".nodeset") for line in lines)
    assert lines[lines.index("xdut y a1 a2 b1 vdd vss sg13g2_a21oi_1") + 1] == "cload_y y 0 1e-15"


@pytest.fixture(scope="module")
def clock_fall(dfrbp, tmp_path_factory):
    session = Session(2, tmp_path_factory.mktemp("creep_flop"))
    data = {(dfrbp.name, dfrbp.corner.name): characterise.new_data(dfrbp)}
    ops = states.leakage(session, [dfrbp], data)[dfrbp.name, dfrbp.corner.name]
    pick = next(p for p in creep.picks(dfrbp) if p.row.pin == "CLK" and p.row.when == "!D&RESET_B&Q&!Q_N")
    creep._close_windows(session, dfrbp, ops, [pick])
    window = dataclasses.replace(pick)

    # a 20 ns run at the slowest slew, which has few pacing corners and runs quickly. It cannot
    # settle, but it shows the state that the run starts from
    slowest = stored_quiet(dfrbp, pick.state)[-1]
    pick.plan, pick.load = slowest[2], slowest[1]
    (result,) = session.points([(creep._renderer(dfrbp, pick, 20e-9), [slowest])], "20 ns hold")
    return {"ops": ops, "pick": pick, "window": window, "plot": result.plot(0)}


def test_flop_run_starts_from_its_stored_state(dfrbp, clock_fall):
    window, plot = clock_fall["window"], clock_fall["plot"]
    assert not window.row.failure, window.row.failure
    assert window.plan.slew == dfrbp.slews[0] * 1e-9 and not window.plan.rising
    assert window.row.close > schedule.LEAD and math.isfinite(window.row.written)
    for vector, level in (("v(q)", VDD), ("v(q_n)", 0.0), ("v(xdut.net4)", VDD), ("v(xdut.net5)", VDD)):
        assert abs(plot[vector].real[0] - level) < 0.01, vector
    outcome, late = creep.read_run(dfrbp, clock_fall["pick"], clock_fall["ops"], plot)
    assert outcome is None and late


def test_flop_run_from_a_lost_state_fails(dfrbp, clock_fall):
    plot = clock_fall["plot"]
    master = plot["v(xdut.net4)"].copy()
    master[0] = 0.0
    lost = dataclasses.replace(plot, data={**plot.data, "v(xdut.net4)": master})
    with pytest.raises(MeasureError, match=r"master node net4 starts at 0.000 V, not within 10% of VDD in state "
                                           r"CLK&!D&RESET_B&Q&!Q_N"):
        creep.read_run(dfrbp, clock_fall["pick"], clock_fall["ops"], lost)


def test_report_names_the_flops_among_the_cells():
    flop = creep.Creep("sg13g2_dfrbp_1", "D", "CLK&RESET_B&Q&!Q_N", True, ["net12", "net7"], written=1.2e-15,
                       close=1.4e-9, energy=0.05e-15, settle=12.0e-6, hold=100e-6, stored=True)
    text = creep.report("typ_1p20V_25C", {"sg13g2_mux2_1": [mux2_a0_fall(-0.506e-15)], "sg13g2_dfrbp_1": [flop]},
                        [], "test")
    assert "The edges of sg13g2_dfrbp_1 start from a stored state" in text
    assert ("| sg13g2_dfrbp_1 | D | CLK&RESET_B&Q&!Q_N | rise | net12, net7 | 0.050 | 12.0 | 1.200 | 0.200 "
            "| 0.25 |") in text
    assert "stored state" not in creep.report("typ_1p20V_25C", {"sg13g2_mux2_1": [mux2_a0_fall(-0.506e-15)]}, [],
                                              "test")

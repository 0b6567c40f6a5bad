import math

import numpy as np
import pytest

from rejoule.cells import arcs, schedule, timing
from rejoule.cells.cell import load_cell
from rejoule.cells.edges import edge_pair, measure_edge
from rejoule.cells.states import leak_deck, op_key, read_leakage
from rejoule.liberty import kit
from rejoule.spice import measure, run
from rejoule.spice.measure import BAND, FLAT, STRETCH, MeasureError, Window

VDD = 1.2
NS = 1e-9


def ramp(t, begin, end, low, high):
    return np.interp(t, [begin, end], [low, high])


def nanoseconds(*values):
    return np.array(values) * NS


# crossing

def test_crossing_rising_and_falling():
    t = nanoseconds(*range(11))
    up = ramp(t, 2 * NS, 6 * NS, 0, VDD)
    assert measure.crossing(t, up, 0.6, True, 0, 10 * NS) == pytest.approx(4 * NS)
    assert measure.crossing(t, up, 0.3, True, 0, 10 * NS) == pytest.approx(3 * NS)
    assert measure.crossing(t, VDD - up, 0.3, False, 0, 10 * NS) == pytest.approx(5 * NS)


def test_crossing_first_after_start():
    t = nanoseconds(*range(11))
    pulses = np.array([0, 0, 1, 1, 0, 0, 1, 1, 0, 0, 0]) * VDD
    assert measure.crossing(t, pulses, 0.6, True, 0, 10 * NS) == pytest.approx(1.5 * NS)
    assert measure.crossing(t, pulses, 0.6, True, 2 * NS, 10 * NS) == pytest.approx(5.5 * NS)
    assert measure.crossing(t, pulses, 0.6, False, 4 * NS, 10 * NS) == pytest.approx(7.5 * NS)


def test_crossing_none_in_window():
    t = nanoseconds(*range(11))
    up = ramp(t, 2 * NS, 6 * NS, 0, VDD)
    with pytest.raises(MeasureError, match="no rising crossing of 0.6 V"):
        measure.crossing(t, up, 0.6, True, 5 * NS, 10 * NS)
    with pytest.raises(MeasureError, match="no falling crossing"):
        measure.crossing(t, up, 0.6, False, 0, 10 * NS)


def test_crossing_needs_two_points():
    t = nanoseconds(*range(11))
    up = ramp(t, 2 * NS, 6 * NS, 0, VDD)
    assert measure.crossing(t, up, 0.45, True, 3 * NS, 4 * NS) == pytest.approx(3.5 * NS)
    for start, stop in ((3.2 * NS, 4.5 * NS), (3.2 * NS, 3.8 * NS)):
        with pytest.raises(MeasureError, match="too few time points"):
            measure.crossing(t, up, 0.45, True, start, stop)


def test_crossing_garbled_waveform():
    t = nanoseconds(*range(11))
    up = ramp(t, 2 * NS, 6 * NS, 0, VDD)
    with pytest.raises(MeasureError, match="8 samples against 11 time points"):
        measure.crossing(t, up[:8], 0.6, True, 0, 10 * NS)
    up[4] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        measure.crossing(t, up, 0.6, True, 0, 10 * NS)


# delay and transition

def test_delay_on_ramps():
    t = np.linspace(0, 5 * NS, 501)
    vin = ramp(t, 1 * NS, 2 * NS, 0, VDD)
    late = ramp(t, 1.5 * NS, 2.5 * NS, VDD, 0)
    early = ramp(t, 0.8 * NS, 1.8 * NS, VDD, 0)
    assert measure.delay(t, vin, late, VDD, True, False, 0, 5 * NS) == pytest.approx(0.5 * NS)
    assert measure.delay(t, vin, early, VDD, True, False, 0, 5 * NS) == pytest.approx(-0.2 * NS)
    assert measure.delay(t, vin, late, VDD, True, False, 0, 5 * NS, 0.3, 0.6) == pytest.approx(0.6 * NS)


def test_transition_on_ramps():
    t = np.linspace(0, 5 * NS, 501)
    rise = ramp(t, 1 * NS, 2 * NS, 0, VDD)
    fall = ramp(t, 2.5 * NS, 4.5 * NS, VDD, 0)
    assert measure.transition(t, rise, VDD, True, 0, 5 * NS) == pytest.approx(0.6 * NS)
    assert measure.transition(t, rise, VDD, True, 0, 5 * NS, derate=0.5) == pytest.approx(0.3 * NS)
    assert measure.transition(t, fall, VDD, False, 0, 5 * NS) == pytest.approx(1.2 * NS)
    assert measure.transition(t, fall, VDD, False, 0, 5 * NS, 0.1, 0.9, 0.5) == pytest.approx(0.8 * NS)


def test_transition_inside_one_sample_interval():
    t = nanoseconds(0, 1, 2, 3)
    assert measure.transition(t, [0, 0, VDD, VDD], VDD, True, 0, 3 * NS) == pytest.approx(0.6 * NS)
    assert measure.transition(t, [VDD, VDD, 0, 0], VDD, False, 0, 3 * NS) == pytest.approx(0.6 * NS)


# energy

def test_delivered_sign():
    assert measure.delivered(-1e-3) == 1e-3
    assert list(measure.delivered([-1e-3, 2e-3])) == [1e-3, -2e-3]


def test_energy_of_a_constant_current():
    t = nanoseconds(0, 1, 2, 3, 4)
    current = np.full(5, -1e-3)
    expected = VDD * 1e-3 * 2.3 * NS
    assert measure.energy(t, current, VDD, 0.35 * NS, 2.65 * NS) == pytest.approx(expected, rel=1e-12)


def test_energy_of_a_triangle():
    t = np.arange(9) * 0.5 * NS
    current = -ramp(t, 1 * NS, 2 * NS, 0, 2e-3) + ramp(t, 2 * NS, 3 * NS, 0, 2e-3)
    assert measure.energy(t, current, VDD, 0, 4 * NS) == pytest.approx(VDD * 2e-12, rel=1e-12)
    assert measure.energy(t, current, VDD, 1.25 * NS, 2 * NS) == pytest.approx(VDD * 0.9375e-12, rel=1e-12)


def test_energy_garbled_window():
    t = nanoseconds(0, 1, 2, 3, 4)
    current = np.full(5, -1e-3)
    with pytest.raises(MeasureError, match="not inside the waveform"):
        measure.energy(t, current, VDD, 1 * NS, 4.5 * NS)
    with pytest.raises(MeasureError, match="not inside the waveform"):
        measure.energy(t, current, VDD, 3 * NS, 2 * NS)
    with pytest.raises(MeasureError, match="4 samples against 5"):
        measure.energy(t, current[:4], VDD, 1 * NS, 2 * NS)
    current[2] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        measure.energy(t, current, VDD, 1 * NS, 2 * NS)


# settling

SETTLE_TIMES = nanoseconds(*range(11))
HIGH = np.array([0, 0.6, 1.2, 1.2, 1.1, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2])
LOW = np.array([1.2, 0.6, 0, 0, 0, 0, 0, 0.01, 0, 0, 0])


def test_settled_after_leaving_the_band():
    nodes = {"y": HIGH, "net1": LOW}
    assert measure.settled(SETTLE_TIMES, nodes, {"y": VDD}, VDD, 0, 10 * NS) == 5 * NS
    assert measure.settled(SETTLE_TIMES, nodes, {"net1": 0.0}, VDD, 0, 10 * NS) == 8 * NS
    assert measure.settled(SETTLE_TIMES, nodes, {"y": VDD, "net1": 0.0}, VDD, 0, 10 * NS) == 8 * NS
    assert measure.settled(SETTLE_TIMES, nodes, {"net1": 0.0, "y": VDD}, VDD, 0, 10 * NS) == 8 * NS

    swapped = {"y": LOW, "net1": HIGH}
    assert measure.settled(SETTLE_TIMES, swapped, {"y": 0.0, "net1": VDD}, VDD, 0, 10 * NS) == 8 * NS
    assert measure.settled(SETTLE_TIMES, swapped, {"net1": VDD, "y": 0.0}, VDD, 0, 10 * NS) == 8 * NS


def test_settled_band_limit():
    targets = {"y": VDD, "net1": 0.0}
    inside = {"y": HIGH.copy(), "net1": LOW}
    inside["y"][-1] = VDD - 0.99 * BAND * VDD
    assert measure.settled(SETTLE_TIMES, inside, targets, VDD, 0, 10 * NS) == 8 * NS

    outside = {"y": HIGH.copy(), "net1": LOW}
    outside["y"][-1] = VDD - 1.01 * BAND * VDD
    with pytest.raises(MeasureError, match=r"^y not within 0.1% of the rail by 1e-08 s"):
        measure.settled(SETTLE_TIMES, outside, targets, VDD, 0, 10 * NS)


def test_settled_missing_or_garbled_node():
    with pytest.raises(MeasureError, match="no waveform for the watched node net2"):
        measure.settled(SETTLE_TIMES, {"y": HIGH}, {"y": VDD, "net2": VDD}, VDD, 0, 10 * NS)
    with pytest.raises(MeasureError, match="net2 has 10 samples against 11"):
        measure.settled(SETTLE_TIMES, {"net2": HIGH[1:]}, {"net2": VDD}, VDD, 0, 10 * NS)
    garbled = HIGH.copy()
    garbled[6] = np.nan
    assert measure.settled(SETTLE_TIMES, {"y": garbled}, {"y": VDD}, VDD, 0, 10 * NS) == 7 * NS


# edge window on an rc charge

EDGE = 1 * NS
TAU = 0.1 * NS
TAU_RISE = 0.01 * NS
CHARGE = 10e-15 * VDD
TAU_BOTH = 1 / (1 / TAU + 1 / TAU_RISE)
PEAK = CHARGE / (TAU - TAU_BOTH)


def charged(x):
    """Charge delivered x after the edge by a current PEAK e^(-x/TAU) (1 - e^(-x/TAU_RISE))."""
    x = np.maximum(x, 0)
    return PEAK * (TAU * (1 - np.exp(-x / TAU)) - TAU_BOTH * (1 - np.exp(-x / TAU_BOTH)))


def rc_edge(leak_before, leak_after, stop=5 * NS):
    t = np.arange(0, stop + 0.5e-12, 1e-12)
    x = np.maximum(t - EDGE, 0)
    rc = PEAK * np.exp(-x / TAU) * (1 - np.exp(-x / TAU_RISE))
    current = -(rc + np.where(t < EDGE, leak_before, leak_after))
    nodes = {"y": VDD * charged(t - EDGE) / CHARGE}
    return t, nodes, current


def tail_drift(close):
    """Energy the rc current still delivers over STRETCH after close."""
    x = close - EDGE
    return VDD * PEAK * TAU * math.exp(-x / TAU) * (1 - math.exp(-STRETCH / TAU))


def rc_window(leak_before=66e-12, leak_after=66e-12, hold=1 * NS, stop=5 * NS):
    t, nodes, current = rc_edge(leak_before, leak_after, stop)
    return measure.edge_window(t, nodes, {"y": VDD}, current, VDD, EDGE - 0.05 * NS, EDGE, stop, hold,
                               leak_before, leak_after)


def rc_settle(stop=5 * NS):
    t, nodes, _ = rc_edge(0, 0, stop)
    return measure.settled(t, nodes, {"y": VDD}, VDD, EDGE, stop)


def test_edge_window_closes_on_an_rc_charge():
    window = rc_window()
    assert window.settle == rc_settle()
    assert window.close == pytest.approx(window.settle + 1 * NS)
    assert window.net == pytest.approx(VDD * charged(window.close - EDGE), rel=1e-4)


def test_edge_window_flatness_limit():
    # the last of the holds: just flat passes, just not flat fails the point
    settle = rc_settle()
    for share, fails in ((0.98, False), (1.02, True)):
        close = EDGE - TAU * math.log(share * FLAT / tail_drift(EDGE))
        assert tail_drift(close) == pytest.approx(share * FLAT)
        hold = (close - settle) / measure.HOLDS
        if fails:
            with pytest.raises(MeasureError, match=r"supply integral still moves 0.010\d fJ over the 0.2 ns "
                                                   rf"after {measure.HOLDS} holds"):
                rc_window(hold=hold)
        else:
            assert rc_window(hold=hold).close == pytest.approx(close)


def test_edge_window_takes_another_hold_while_not_flat():
    # the drift after one hold is past the limit and after two within it
    settle = rc_settle()
    flat = EDGE - TAU * math.log(FLAT / tail_drift(EDGE))
    hold = (flat - settle) / 1.5
    assert tail_drift(settle + hold) > FLAT > tail_drift(settle + 2 * hold)
    window = rc_window(hold=hold)
    assert window.close == pytest.approx(settle + 2 * hold)
    assert window.net == pytest.approx(VDD * charged(window.close - EDGE), rel=1e-4)


def test_edge_window_leakage_split_at_middle():
    low, high = 66e-12, 130e-12
    for before, after in ((low, high), (high, low)):
        window = rc_window(before, after)
        expected = VDD * (before * 0.05 * NS + after * (window.close - EDGE))
        assert window.leakage == pytest.approx(expected, rel=1e-9)
        assert window.net == pytest.approx(VDD * charged(window.close - EDGE), rel=1e-4)


def test_edge_window_too_late_for_its_stretch():
    stop = 3 * NS
    settle = rc_settle(stop)
    assert rc_window(hold=stop - STRETCH - settle - 1e-12, stop=stop)
    with pytest.raises(MeasureError, match="too late for its flatness stretch"):
        rc_window(hold=stop - STRETCH - settle + 1e-12, stop=stop)


# internal power

def test_rise_and_fall_power():
    window = Window(open=0.0, close=1 * NS, supply=20e-15, leakage=1e-18, settle=0.5 * NS)
    assert measure.rise_power(window, 5e-15, VDD) == pytest.approx(20e-15 - 1e-18 - 5e-15 * VDD ** 2)
    assert measure.fall_power(window) == pytest.approx(20e-15 - 1e-18)


# a21oi_1 B1 into 0.3 pF

SLEW = 0.0186e-9
LOAD = 0.3e-12
SIDE = (("A1", True), ("A2", False))


def a21oi_b1_run(build, fine_steps):
    cell = load_cell("sg13g2_a21oi_1", kit.corner("typ_1p20V_25C"))
    cell.fine_steps = fine_steps
    leak, states = leak_deck(cell)
    (result,), _ = run.run_decks([leak], 2, build)
    ops = read_leakage(cell, result, states)

    # pilot at the fastest slew and both ends of the load axis
    state = next(state for state in arcs.arc_states(cell.inputs, "Y", cell.functions["Y"])
                 if state.pin == "B1" and state.side == SIDE)
    ends = [cell.loads[0] * 1e-12, cell.loads[-1] * 1e-12]
    assert cell.slews[0] * 1e-9 == pytest.approx(SLEW) and ends[1] == pytest.approx(LOAD)
    pilot_points = [(SLEW, load, schedule.pilot_schedule(SLEW, rising)) for load in ends for rising in (True, False)]
    (result,), _ = run.run_decks([timing.arc_deck(cell, state, pilot_points, "pilot")], 2, build)
    expected = timing.expected_transitions(cell, state, result, pilot_points, [SLEW], ends)

    points = timing.arc_points(cell, state, expected, [(cell.slews[0], cell.loads[0]), (cell.slews[0], cell.loads[-1])])
    (result,), _ = run.run_decks([timing.arc_deck(cell, state, points, "arc")], 2, build)

    edges = {}
    for plot, plan in edge_pair(result, points, 1):
        edge = measure_edge(cell, plot, "B1", "Y", SIDE, plan.rising, plan.window(), ops)
        leak_after = ops[op_key({**dict(SIDE), "B1": plan.rising})].current
        edges["falling" if plan.rising else "rising"] = (edge, leak_after, plot, plan)
    return {"cell": cell, "state": state, "points": points, "edges": edges}


@pytest.fixture(scope="module", params=[False, True], ids=["step rule", "fine step"])
def a21oi_b1(request, tmp_path_factory):
    return a21oi_b1_run(tmp_path_factory.mktemp("a21oi_b1"), request.param)


@pytest.fixture(scope="module")
def a21oi_b1_fine(tmp_path_factory):
    """The same edges at the fine step throughout, where trapezoidal integration rings longest."""
    return a21oi_b1_run(tmp_path_factory.mktemp("a21oi_b1_fine"), True)


def test_a21oi_windows_close(a21oi_b1):
    for output, (edge, leak_after, plot, plan) in a21oi_b1["edges"].items():
        t, current = plot["time"].real, plot["i(vdd)"].real
        window = edge.window
        assert edge.delay > 0 and edge.transition > 0, output
        assert window.settle < window.close < plan.stop - STRETCH, output
        drift = measure.energy(t, current, VDD, window.close, window.close + STRETCH) - VDD * leak_after * STRETCH
        assert abs(drift) < FLAT, f"{output} output: integral moves {drift * 1e15:.5f} fJ after the close"


def test_a21oi_settled_current_rings(a21oi_b1_fine):
    for output, (edge, leak_after, plot, _) in a21oi_b1_fine["edges"].items():
        t = plot["time"].real
        supply = measure.delivered(plot["i(vdd)"].real)
        close = edge.window.close
        after = supply[(t >= close) & (t <= close + STRETCH)]
        steps = np.diff(after)
        assert np.all(steps[1:] * steps[:-1] < 0), (
            f"{output} output: i(vdd) after the close does not alternate on every time point "
            f"(even samples {after[::2].mean() * 1e12:.0f} pA, odd {after[1::2].mean() * 1e12:.0f} pA, "
            f".op leakage {leak_after * 1e12:.0f} pA)")


def test_a21oi_leakage_from_one_sample(a21oi_b1_fine):
    # leakage read from one sample moves by more than FLAT with the sample's parity on at least
    # one edge, which is the hazard the window's .op leakage avoids
    spreads, notes = [], []
    for output, (edge, _, plot, _) in a21oi_b1_fine["edges"].items():
        t = plot["time"].real
        supply = measure.delivered(plot["i(vdd)"].real)
        window = edge.window
        end = int(np.searchsorted(t, window.close))
        errors = [window.supply - VDD * supply[k] * (window.close - window.open) - window.net
                  for k in (end, end - 1)]
        spreads.append(abs(errors[0] - errors[1]))
        notes.append(f"{output} output: net {window.net * 1e15:.4f} fJ with the window's leakage, "
                     f"off by {errors[0] * 1e15:+.4f} fJ with leakage from the sample at the close "
                     f"and by {errors[1] * 1e15:+.4f} fJ with the sample before it")
    assert max(spreads) > FLAT, "; ".join(notes)


def test_arc_deck_of_one_point(a21oi_b1, tmp_path):
    deck = timing.arc_deck(a21oi_b1["cell"], a21oi_b1["state"], a21oi_b1["points"][:1], "arc")
    (result,), _ = run.run_decks([deck], 2, tmp_path / "build")
    assert result.failures == {}

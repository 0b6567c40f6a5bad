import math

import pytest
from scipy.optimize import brentq

from rejoule.devices import fits, flow, leakage, subthreshold
from rejoule.devices.floor import Floor
from rejoule.devices.records import Leakage
from rejoule.devices.sweeps import Device, DeviceError
from rejoule.liberty import kit
from rejoule.liberty.kit import CdlCell, Device as CdlDevice

VDD = 1.2
DRAINS = subthreshold.FAMILY + (VDD,)
NMOS = Device("sg13_lv_nmos", 0.74e-6, 0.13e-6, 1)
PMOS = Device("sg13_lv_pmos", 1.12e-6, 0.13e-6, 1)


def model(device, gate=(1e-16, 2e-16, 5e-16, 1e-15, 1e-12), junction=(1e-17,) * 5, gate_on=2e-11, **values):
    found = {"vt0": 0.45, "n": 1.4, "eta": 0.1, "vk": 0.7, "n1": -0.03}
    found.update(values)
    channel = subthreshold.Channel.from_values(found, fits.VTCC_CURRENT * device.squares, VDD, 25.0)
    # the on device's gate current falls with the cube of its gate-to-channel voltage
    channel_gate = tuple(gate_on * (volts / VDD) ** 3 for volts in DRAINS)
    return Leakage(device, "synthetic", channel, Floor(device, DRAINS, gate, junction, gate_on, DRAINS, channel_gate))


MODELS = [model(NMOS), model(PMOS, vt0=0.43, n=1.5)]


def test_buf_8_by_hand():
    nmos, pmos = MODELS
    cell = kit.cdl_cell("sg13g2_buf_8")
    power, floating = leakage.predict_cell(cell, {"A": True}, MODELS, VDD)
    # A high: net1 low and X high, so the input pmos (3 fingers of 1.12 um) and the output nmos
    # (8 of 0.74 um) are off with the whole supply across them, and the input nmos (3 fingers) and
    # the output pmos (8) are on with the supply across their gates
    off = 3 * (pmos.channel.current(0.0, VDD) + pmos.floor.total(VDD)) + 8 * (nmos.channel.current(0.0, VDD) + nmos.floor.total(VDD))
    on = (nmos.floor.gate_on_per_area * 2.22e-6 * 0.13e-6 + pmos.floor.gate_on_per_area * 8.96e-6 * 0.13e-6)
    assert not floating
    assert power == pytest.approx(VDD * (off + on), rel=1e-9)


def test_gate_current_of_an_on_device_counts_once():
    # an inverter with its input high: the nmos is on with its gate at VDD over a channel at 0
    cell = CdlCell("inv", ["A", "Y", "VDD", "VSS"], {}, [
        CdlDevice("MN0", "Y", "A", "VSS", "VSS", "sg13_lv_nmos", {"w": "0.74u", "l": "0.13u", "ng": "1"}),
        CdlDevice("MP0", "Y", "A", "VDD", "VDD", "sg13_lv_pmos", {"w": "1.12u", "l": "0.13u", "ng": "1"}),
    ])
    nmos, pmos = MODELS
    power, _ = leakage.predict_cell(cell, {"A": True}, MODELS, VDD)
    # the pmos is off with its source and gate at VDD and its drain at 0
    hand = pmos.channel.current(0.0, VDD) + pmos.floor.total(VDD) + nmos.floor.gate_on
    assert power == pytest.approx(VDD * hand, rel=1e-9)


def test_nearest_finger_width_is_taken_and_scaled():
    wide = model(Device("sg13_lv_nmos", 1.0e-6, 0.13e-6, 1), vt0=0.40)
    cell = CdlCell("one", ["A", "VDD", "VSS"], {}, [
        CdlDevice("MN0", "VDD", "A", "VSS", "VSS", "sg13_lv_nmos", {"w": "0.55u", "l": "0.13u", "ng": "1"})])
    parts = leakage.cell_parts(cell, [wide, MODELS[0]])
    assert parts[0].model is MODELS[0]
    assert parts[0].scale == pytest.approx(0.55 / 0.74)


def test_two_floating_nodes_settle_together():
    # three off nmos in series from VDD to VSS leave two middle nodes floating; each path must carry
    # the same current, and the solution must not depend on where the nodes start
    size = {"w": "0.74u", "l": "0.13u", "ng": "1", "m": "1"}
    cell = CdlCell("stack3", ["A", "VDD", "VSS"], {}, [
        CdlDevice("MN0", "VDD", "A", "upper", "VSS", "sg13_lv_nmos", size),
        CdlDevice("MN1", "upper", "A", "lower", "VSS", "sg13_lv_nmos", size),
        CdlDevice("MN2", "lower", "A", "VSS", "VSS", "sg13_lv_nmos", size),
    ])
    power, floating = leakage.predict_cell(cell, {"A": False}, MODELS[:1], VDD)
    upper, lower = floating["upper"], floating["lower"]
    assert 0 < lower < upper < VDD
    for part in leakage.cell_parts(cell, MODELS[:1]):
        voltages = {"VDD": VDD, "VSS": 0.0, "A": 0.0, **floating}
        assert leakage.elements(part, voltages, VDD)
    voltages = {"VDD": VDD, "VSS": 0.0, "A": 0.0, **floating}
    for node in ("upper", "lower"):
        into = sum(current * ((to == node) - (start == node))
                   for part in leakage.cell_parts(cell, MODELS[:1])
                   for start, to, current in leakage.elements(part, voltages, VDD))
        assert abs(into) < 1e-3 * power / VDD


def test_stack_hand_against_a_direct_solution():
    found = MODELS[0]
    channel, floor = found.channel, found.floor

    def balance(middle):
        upper = channel.current(-middle, VDD - middle)
        lower = channel.current(0.0, middle) + floor.total(middle)
        # the upper device's source side leaks to its gate as well
        return upper - lower - floor.gate_current(middle)

    middle = brentq(balance, 1e-6, VDD - 1e-6, xtol=1e-12)
    single = channel.current(0.0, VDD) + floor.total(VDD)
    stacked = channel.current(-middle, VDD - middle) + floor.total(VDD)
    factor, found_middle = leakage.stack_hand(found, VDD)
    assert found_middle == pytest.approx(middle, abs=1e-6)
    assert factor == pytest.approx(single / stacked, rel=1e-4)


def test_bulk_off_its_rail_is_refused():
    cell = CdlCell("one", ["A", "VDD", "VSS"], {}, [
        CdlDevice("MN0", "VDD", "A", "VSS", "VDD", "sg13_lv_nmos", {"w": "0.74u", "l": "0.13u", "ng": "1"})])
    with pytest.raises(DeviceError, match="bulk"):
        leakage.predict_cell(cell, {"A": False}, MODELS, VDD)


def test_conducting_device_between_floating_nodes():
    # MN1 is on and joins x and y, which no conducting path ties to a rail, so they share one
    # voltage; its gate then sits neither 0 nor VDD above its channel, and takes the gate current
    # at that voltage, which a record without the sweep cannot give
    size = {"w": "0.74u", "l": "0.13u", "ng": "1"}
    cell = CdlCell("float", ["A", "B", "VDD", "VSS"], {}, [
        CdlDevice("MN0", "VDD", "B", "x", "VSS", "sg13_lv_nmos", size),
        CdlDevice("MN1", "x", "A", "y", "VSS", "sg13_lv_nmos", size),
        CdlDevice("MN2", "y", "B", "VSS", "VSS", "sg13_lv_nmos", size),
    ])
    parts = leakage.cell_parts(cell, MODELS)
    levels = leakage.node_levels(cell, {"A": True, "B": False}, VDD)
    assert leakage.floating_groups(parts, {"x", "y"}, levels, VDD) == [("x", "y")]
    power, floating = leakage.predict_cell(cell, {"A": True, "B": False}, MODELS, VDD)
    assert 0 < floating["x"] == floating["y"] < VDD and power > 0
    nmos = MODELS[0]
    bare = Leakage(nmos.device, nmos.corner, nmos.channel, Floor(nmos.device, DRAINS, nmos.floor.gate,
                                                                 nmos.floor.junction, nmos.floor.gate_on))
    with pytest.raises(DeviceError, match="no gate current over the gate-to-channel voltage"):
        leakage.predict_cell(cell, {"A": True, "B": False}, [bare], VDD)


@pytest.mark.parametrize("ratio, missed", [(0.79, True), (0.81, False), (1.24, False), (1.26, True)])
def test_leakage_ratio_limits(ratio, missed):
    row = flow.CellState("cell", "A", 100e-12, predicted=ratio * 100e-12)
    assert row.missed is missed


def test_a_state_that_could_not_be_predicted_is_a_miss():
    row = flow.CellState("cell", "A", 100e-12, failure="its gate floats")
    assert row.missed and math.isnan(row.predicted)


def test_floating_output_takes_the_gate_current_at_its_own_voltage():
    # ebufn_2 with A and TE_B high: Z floats with net2 behind the on MP3, whose gate at 0 lies less
    # than VDD from a channel at Z's level, and MN2 is off with its gate at 0 under Z
    cell = kit.cdl_cell("sg13g2_ebufn_2")
    power, floating = leakage.predict_cell(cell, {"A": True, "TE_B": True}, MODELS, VDD)
    assert set(floating) == {"Z", "net2", "net4"} and floating["Z"] == floating["net2"]
    assert 0 < floating["Z"] < VDD and power > 0
    parts = {part.device.name: part for part in leakage.cell_parts(cell, MODELS)}
    voltages = {"VDD": VDD, "VSS": 0.0, "A": VDD, "TE_B": VDD, "net1": 0.0, "net3": 0.0, **floating}
    gate_paths = [path for path in leakage.elements(parts["MP3"], voltages, VDD) if "net1" in path[:2]]
    area = parts["MP3"].width * parts["MP3"].length
    expected = MODELS[1].floor.gate_channel_current(floating["Z"], area)
    assert gate_paths == [("Z", "net1", pytest.approx(expected, rel=1e-12))]
    # the full supply's gate current, which the records gave before, is larger
    full = MODELS[1].floor.gate_on_per_area * area
    assert MODELS[1].floor.gate_channel_current(VDD, area) == pytest.approx(full) and full > 1.1 * expected

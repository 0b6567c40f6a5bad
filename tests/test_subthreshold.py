import math
import tomllib

import numpy as np
import pytest

from rejoule.devices import fits, flow, records, subthreshold, sweeps
from rejoule.devices.fits import FitError
from rejoule.devices.floor import Floor
from rejoule.devices.sweeps import Device, DeviceError, Table, thermal_voltage

DEVICE = Device("sg13_lv_nmos", 1e-6, 0.13e-6, 1)
VDD = 1.2
VGS = sweeps.axis(sweeps.VGS_STOP, sweeps.VGS_STEP)
VDS = np.union1d(sweeps.axis(sweeps.VDS_STOP, sweeps.VDS_STEP), sweeps.axis(sweeps.FINE_STOP, sweeps.FINE_STEP))
DRAINS = subthreshold.FAMILY + (VDD,)
ICC = fits.VTCC_CURRENT * DEVICE.squares


def channel(temp=25.0, **changes):
    values = {"vt0": 0.45, "n": 1.4, "eta": 0.1, "vk": 0.7, "n1": -0.03}
    values.update(changes)
    return subthreshold.Channel.from_values(values, ICC, VDD, temp)


def flat_floor(current):
    """A floor of the same current at every drain voltage, shared equally by gate and junction."""
    return Floor(DEVICE, DRAINS, (current / 2,) * len(DRAINS), (current / 2,) * len(DRAINS), 1e-11)


def channel_table(found, floor):
    """The channel's current plus the floor, with a square-law top so that VTcc exists."""
    gate, drain = np.meshgrid(VGS, VDS, indexing="ij")
    current = np.zeros(gate.shape)
    positive = drain > 0
    current[positive] = found.current(gate[positive], drain[positive])
    current[positive] += np.vectorize(lambda v: floor.total(min(v, VDD)))(drain[positive])
    return Table(DEVICE, "synthetic", found.temp, VDD, VGS, VDS, current)


# the record over the drain family

def test_family_record_recovers_its_terms():
    truth = channel()
    floor = flat_floor(1e-14)
    fit = subthreshold.subthreshold(channel_table(truth, floor), floor)
    assert not fit.miss, fit.miss
    for key in ("vt0", "n", "eta", "vk", "n1"):
        assert fit.values[key] == pytest.approx(getattr(truth, key), rel=1e-4), key
    assert fit.rms < 1e-3
    assert fit.extra["drains"] == list(DRAINS)
    assert fit.values["eta_low"] > fit.values["eta_vdd"]


@pytest.mark.parametrize("form", subthreshold.FORMS)
def test_every_form_fits_the_family(form):
    floor = flat_floor(1e-14)
    fit = subthreshold.subthreshold(channel_table(channel(), floor), floor, form)
    assert not fit.miss and fit.extra["form"] == form
    # only the last form holds both drain terms, so only it fits this table exactly
    assert (fit.rms < 1e-3) is (form == subthreshold.FORM)


def test_linear_form_is_the_chapters_eta():
    found = channel(vk=math.inf, n1=0.0)
    assert found.shift(0.6) == pytest.approx(0.1 * 0.6)
    assert found.threshold(VDD) == pytest.approx(0.45 - 0.12)


def test_channel_current_by_hand():
    found = channel()
    thermal = thermal_voltage(25.0)
    shift = 0.1 * 0.7 * (1 - math.exp(-0.3 / 0.7))
    n = 1.4 - 0.03 * (0.3 - VDD)
    hand = ICC * math.exp((0.2 - 0.45 + shift) / (n * thermal)) * (1 - math.exp(-0.3 / thermal))
    assert float(found.current(0.2, 0.3)) == pytest.approx(hand, rel=1e-12)
    assert float(found.current(0.2, 0.3, scale=2.0)) == pytest.approx(2 * hand, rel=1e-12)


# the window and the slope

def test_window_stops_at_ten_times_the_floor():
    floor = flat_floor(2e-11)
    table = channel_table(channel(), floor)
    found = subthreshold.window(table, VDD, floor.total(VDD))
    column = table.column(VDD)
    first = int(np.flatnonzero(table.vgs == found.gate[0])[0])
    assert found.current[0] >= subthreshold.FLOOR_MARGIN * 2e-11
    assert column[first - 1] < subthreshold.FLOOR_MARGIN * 2e-11
    assert found.current[-1] <= subthreshold.WINDOW_TOP * ICC < column[first + found.gate.size]


def test_window_reaches_vgs_zero_under_a_low_floor():
    floor = flat_floor(1e-16)
    found = subthreshold.window(channel_table(channel(), floor), VDD, floor.total(VDD))
    assert found.gate[0] == 0.0


def test_window_shorter_than_a_decade_is_a_listed_miss():
    # the top is 7.7 nA, so a floor of 60 pA leaves 0.6 pA to 7.7 nA, less than a decade
    floor = flat_floor(6e-11)
    table = channel_table(channel(), floor)
    record = records.fit_table(table, floor, [1.2])
    assert record.slope.listed and "shorter than" in record.slope.miss and "decades" in record.slope.miss
    assert record.slope.extra["window_decades"] < 1
    assert not any("slope" in miss for miss in record.misses)
    assert any("slope" in miss for miss in record.listed)
    # just over a decade is a figure
    record = records.fit_table(channel_table(channel(), flat_floor(4e-11)), flat_floor(4e-11), [1.2])
    assert not record.slope.miss and record.slope.extra["window_decades"] >= 1


def test_slope_comes_from_the_table_not_the_record():
    truth = channel()
    floor = flat_floor(1e-16)
    record = records.fit_table(channel_table(truth, floor), floor, [1.2])
    expected = truth.n * thermal_voltage(25.0) * math.log(10) * 1000
    # the table's own straight line over the window, not the record's n
    assert record.slope.values["s"] != pytest.approx(expected, rel=1e-9)
    assert record.slope.values["s"] == pytest.approx(expected, rel=5e-3)
    assert record.slope_error < subthreshold.SLOPE_LIMIT


def test_slope_takes_the_corners_temperature():
    # at 125 C kT/q is a third larger than at 25 C, so a fixed temperature fails by far more than 2%
    floor = flat_floor(1e-16)
    record = records.fit_table(channel_table(channel(temp=125.0), floor), floor, [1.2])
    assert record.slope_error < subthreshold.SLOPE_LIMIT
    assert record.slope_expected == pytest.approx(1.4 * thermal_voltage(125) * math.log(10) * 1000, rel=1e-4)


@pytest.mark.parametrize("error, passes", [(0.0199, True), (0.0201, False), (math.nan, False)])
def test_slope_invariant_limit(error, passes):
    if passes:
        subthreshold.check_slope(error)
    else:
        with pytest.raises(FitError):
            subthreshold.check_slope(error)


def test_slope_error_just_past_two_percent():
    sub = fits.Fit("subthreshold", values={"n": 1.4})
    expected = 1.4 * thermal_voltage(25) * math.log(10) * 1000
    for factor, passes in ((1.019, True), (1.021, False), (0.979, False), (0.981, True)):
        error, _ = subthreshold.slope_error(fits.Fit("slope", values={"s": factor * expected}), sub, 25.0)
        assert (error <= subthreshold.SLOPE_LIMIT) is passes, factor


# the mos_ss_125C pmos, where junction leakage takes over below Vgs 0.06 V

@pytest.fixture(scope="module")
def hot_pmos(tmp_path_factory):
    build = tmp_path_factory.mktemp("hot")
    corner = sweeps.device_corner("mos_ss_125C")
    device = Device("sg13_lv_pmos", 1e-6, 0.13e-6, 1)
    tables, _ = sweeps.sweep(corner, corner.models, 2, build, [device])
    floors, _ = flow.floors(corner, corner.models, 2, build, [device])
    return tables[device.name], floors[device.name]


def test_hot_pmos_window_is_a_listed_miss_with_its_span(hot_pmos):
    table, floor = hot_pmos
    record = records.fit_table(table, floor, fits.corner_voltages())
    assert record.slope.listed
    assert 0.5 < record.slope.extra["window_decades"] < 1
    assert record.slope.extra["vgs_low"] > 0.03
    assert not record.misses, record.misses


def test_hot_pmos_slope_bends_where_the_floor_takes_over(hot_pmos):
    table, floor = hot_pmos
    column = table.column(VDD)

    def inverse_slope(low, high):
        chosen = (table.vgs >= low - 1e-9) & (table.vgs <= high + 1e-9)
        decades, _ = np.polyfit(table.vgs[chosen], np.log10(column[chosen]), 1)
        return 1000 / decades

    channel_slope = inverse_slope(0.10, 0.20)
    assert 105 < channel_slope < 115
    # a window that runs down to Vgs = 0 reads the floor's bend, several per cent above the channel
    assert inverse_slope(0.0, 0.10) > 1.05 * channel_slope
    # the floor at Vgs = 0 is a tenth or more of the drain current there
    assert floor.total(VDD) > 0.1 * column[0]


# held-out scores

def test_held_out_of_an_exact_record_is_zero():
    truth = channel()
    floor = flat_floor(1e-14)
    record = records.fit_table(channel_table(truth, floor), floor, [1.2])
    score = record.held_out["subthreshold"]
    assert score.region == "below" and score.points > 20
    assert score.worst < 1e-3 and not score.missed


@pytest.mark.parametrize("worst, missed", [(0.0999, False), (0.1001, True), (math.nan, True)])
def test_held_out_limit(worst, missed):
    assert records.Score("above", 10, 0.01, worst, 1.0).missed is missed


@pytest.mark.parametrize("errors", [(0.02, 0.12), (0.12, 0.02)])
def test_held_out_takes_the_worst_point(errors):
    gate = np.array([0.1, 0.2])
    measured = np.array([1e-9, 2e-9])
    score = records.score(measured * (1 + np.array(errors)), measured, gate, "below")
    assert score.worst == pytest.approx(0.12)
    assert score.worst_vgs == gate[int(np.argmax(errors))]


def test_held_out_is_never_fitted():
    for drains in (subthreshold.FAMILY, fits.DRAIN_FAMILY):
        assert records.HELD_OUT not in drains


class WatchedTable(Table):
    """A table that notes every drain voltage read from it."""

    def column(self, vds):
        self.read.add(round(float(vds), 9))
        return super().column(vds)


def test_no_fit_reads_the_held_out_drain():
    # K (Vgs - VT)^alpha above a low VT and an exponential tail below it, over a small floor
    floor = flat_floor(1e-15)
    gate, drain = np.meshgrid(VGS, VDS, indexing="ij")
    above = 6e-4 * np.clip(gate - 0.3, 0, None) ** 1.5
    tail = 6e-4 * 0.01 ** 1.5 * np.exp((gate - 0.31) / 0.04)
    current = np.where(gate > 0.31, above, tail) * (1 - np.exp(-drain / thermal_voltage(25.0))) + 1e-15
    table = WatchedTable(DEVICE, "synthetic", 25.0, VDD, VGS, VDS, current)
    table.read = set()
    # the diagonal would hold Vgs = Vds = HELD_OUT, since it lies OVERDRIVE above VTcc
    assert fits.vtcc(table, VDD) + fits.OVERDRIVE <= records.HELD_OUT
    table.read.clear()
    found = [fits.alpha_power(table, [1.2]), fits.alpha_drain(table, [1.2]), subthreshold.subthreshold(table, floor),
             subthreshold.slope(table, floor)]
    assert records.HELD_OUT not in table.read
    assert {1.2, 0.3, 0.9, 0.05} <= table.read
    assert not found[0].miss, found[0].miss

    record = records.fit_table(table, floor, [1.2])
    for name, drains, supplies in flow.fit_points(record):
        assert records.HELD_OUT not in drains + supplies, name
    assert record.held_out["alpha_power"].region == "diagonal"
    assert record.held_out["alpha_power"].worst_vgs in fits.corner_supplies(table, [1.2], fits.vtcc(table, VDD))


# records on file

def _written(tmp_path):
    floor = flat_floor(1e-14)
    record = records.fit_table(channel_table(channel(), floor), floor, [1.2])
    path = tmp_path / "device.toml"
    path.write_text(records.record_text(record, "a test"))
    return record, path


def test_record_reads_back(tmp_path):
    record, path = _written(tmp_path)
    found = records.read_record(path)
    assert found.device == DEVICE and found.corner == "synthetic"
    assert found.channel.n == pytest.approx(record.fits["subthreshold"].values["n"], rel=1e-8)
    assert found.floor.total(0.6) == pytest.approx(record.floor.total(0.6), rel=1e-8)
    assert tomllib.loads(path.read_text())["held_out"]["subthreshold"]["region"] == "below"


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("n = ", "n = high # ", 1), "not a record"),
    (lambda text: text.replace("[floor]", "[flour]"), "no floor"),
    (lambda text: text.replace('device = "sg13_lv_nmos"', 'device = "nokit_nmos"'), "nokit_nmos"),
    (lambda text: text.replace("junction_a = [", "junction_a = [-1, "), "floor"),
    (lambda text: text.replace("\nvt0 = ", "\nvt_zero = "), "vt0"),
    (lambda text: text[:len(text) // 2], "not a record"),
    (lambda text: text.replace("gate_channel_a = [", "gate_channel_a = [-1, "), "gate-to-channel|floor"),
    (lambda text: text.replace("gate_channel_a", "gate_channel_amps"), "gate_channel_a"),
])
def test_garbled_record_fails(tmp_path, change, message):
    _, path = _written(tmp_path)
    path.write_text(change(path.read_text()))
    with pytest.raises(FitError, match=message):
        records.read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(FitError, match="no record"):
        records.read_record(tmp_path / "none.toml")


# the floor

def test_floor_between_its_points():
    floor = Floor(DEVICE, (0.05, 0.1, 1.2), (1e-15, 4e-15, 1e-12), (2e-16, 2e-16, 2e-15), 3e-11)
    # log-linear off the grid and in the last interval, linear from zero below the first point
    assert floor.gate_current(0.075) == pytest.approx(2e-15, rel=1e-12)
    assert floor.junction_current(0.65) == pytest.approx(2e-16 * 10 ** 0.5, rel=1e-12)
    assert floor.gate_current(0.025) == pytest.approx(0.5e-15, rel=1e-12)
    assert floor.total(1.2, width=2e-6) == pytest.approx(2 * (1e-12 + 2e-15), rel=1e-12)
    assert floor.gate_on_per_area == pytest.approx(3e-11 / 0.13e-12)
    with pytest.raises(DeviceError, match="outside"):
        floor.total(1.21)


@pytest.mark.parametrize("gate", [(1e-15, 0.0, 1e-12), (1e-15, math.nan, 1e-12), (1e-15, 4e-15)])
def test_floor_refuses_a_garbled_measurement(gate):
    with pytest.raises(DeviceError):
        Floor(DEVICE, (0.05, 0.1, 1.2), gate, (2e-16, 2e-16, 2e-15), 3e-11)


def test_floor_against_a_direct_op(tmp_path, deck_figures):
    corner = sweeps.device_corner("mos_tt_25C")
    found = {}
    for polarity, model in (("n", "sg13_lv_nmos"), ("p", "sg13_lv_pmos")):
        device = Device(model, 1e-6, 0.13e-6, 1)
        floors, _ = flow.floors(corner, corner.models, 1, tmp_path / "build", [device])
        found[polarity] = floors[device.name]
    second = deck_figures("second_floor.sp", tmp_path / "op")["second"]
    for polarity, floor in found.items():
        numbers = f"{polarity}: floor {floor}, .op {second}"
        assert floor.gate_current(VDD) == pytest.approx(second[f"gate_{polarity}"], rel=1e-3), numbers
        assert floor.junction_current(VDD) == pytest.approx(second[f"junction_{polarity}"], rel=1e-3), numbers
        assert floor.gate_on == pytest.approx(second[f"gate_on_{polarity}"], rel=1e-3), numbers
    # the two devices' gate currents differ by more than the tolerance, so a swap would be caught
    assert found["n"].gate_on != pytest.approx(second["gate_on_p"], rel=0.1)

    # an on device under a channel at a floating output's level, off the sweep's 25 mV grid for the
    # nmos (0.54 V from gate to channel) and on it for the pmos (1.075 V)
    channel = deck_figures("second_gate_channel.sp", tmp_path / "channel")["second"]
    area = 1e-6 * 0.13e-6
    for polarity, across in (("n", 0.54), ("p", 1.075)):
        numbers = f"{polarity}: sweep {found[polarity].gate_channel}, .op {channel}"
        assert found[polarity].gate_channel_current(across, area) == pytest.approx(channel[f"channel_{polarity}"],
                                                                                   rel=0.01), numbers
    assert found["n"].gate_channel_current(1.075, area) != pytest.approx(channel["channel_p"], rel=0.1)


@pytest.mark.parametrize("volts, currents, says", [
    ((0.6, 1.2), (1e-13,), "one value a gate-to-channel voltage"),
    ((1.2, 0.6), (1e-11, 1e-13), "must rise from above 0"),
    ((0.0, 1.2), (1e-15, 1e-11), "must rise from above 0"),
    ((0.6, 1.2), (1e-13, 0.0), "not a positive number"),
])
def test_floor_refuses_a_garbled_gate_channel_sweep(volts, currents, says):
    with pytest.raises(DeviceError, match=says):
        Floor(DEVICE, (0.05, 0.1, 1.2), (1e-15, 4e-15, 1e-12), (2e-16, 2e-16, 2e-15), 3e-11, volts, currents)


def test_gate_channel_between_its_points():
    floor = Floor(DEVICE, (0.05, 0.1, 1.2), (1e-15, 4e-15, 1e-12), (2e-16, 2e-16, 2e-15), 3e-11,
                  (0.3, 0.6, 1.2), (1e-14, 1e-13, 3e-11))
    area = DEVICE.w * DEVICE.l
    # log-linear off the grid and in the last interval, linear from zero below the first, scaled by area
    assert floor.gate_channel_current(0.45, area) == pytest.approx(math.sqrt(1e-14 * 1e-13))
    assert floor.gate_channel_current(0.9, 2 * area) == pytest.approx(2 * math.sqrt(1e-13 * 3e-11))
    assert floor.gate_channel_current(0.15, area) == pytest.approx(0.5e-14)
    with pytest.raises(DeviceError, match="outside"):
        floor.gate_channel_current(1.21, area)

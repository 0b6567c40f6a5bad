import math
import tomllib

import numpy as np
import pytest
from scipy.optimize import brentq

from rejoule import devices, fits, kit, leakage
from rejoule.devices import Device, Table, thermal_voltage
from rejoule.fits import FitError

DEVICE = Device("sg13_lv_nmos", 1e-6, 0.13e-6, 1)
VDD = 1.2
VGS = devices.axis(devices.VGS_STOP, devices.VGS_STEP)
VDS = np.union1d(devices.axis(devices.VDS_STOP, devices.VDS_STEP), devices.axis(devices.FINE_STOP, devices.FINE_STEP))


def subthreshold_table(n=1.4, vt=0.38, i0=8e-7, eta=0.06, temp=25.0):
    """I0 exp((Vgs - VT + eta (Vds - VDD))/(n kT/q)) (1 - exp(-Vds/(kT/q))) everywhere."""
    thermal = thermal_voltage(temp)
    gate, drain = np.meshgrid(VGS, VDS, indexing="ij")
    current = i0 * np.exp((gate - vt + eta * (drain - VDD)) / (n * thermal)) * (1 - np.exp(-drain / thermal))
    return Table(DEVICE, "synthetic", temp, VDD, VGS, VDS, current)


def alpha_table(alpha=1.5, vt=0.45, k=6e-4, temp=25.0):
    """K (Vgs - VT)^alpha above VT, an exponential tail below it, times the drain factor."""
    thermal = thermal_voltage(temp)
    gate, drain = np.meshgrid(VGS, VDS, indexing="ij")
    tail = k * 0.01 ** alpha * np.exp((gate - vt - 0.01) / 0.03)
    above = k * np.clip(gate - vt, 0, None) ** alpha
    current = np.where(gate > vt + 0.01, above, tail) * (1 - np.exp(-drain / thermal))
    return Table(DEVICE, "synthetic", temp, VDD, VGS, VDS, current)


def vtcc_expected(n, vt, i0, eta, vds, temp=25.0):
    thermal = thermal_voltage(temp)
    target = fits.VTCC_CURRENT * DEVICE.squares
    return vt - eta * (vds - VDD) + n * thermal * math.log(target / (i0 * (1 - math.exp(-vds / thermal))))


# subthreshold, slope and DIBL on a table whose n, VT and eta are known

def test_subthreshold_recovers_n_and_slope():
    record = fits.fit_table(subthreshold_table(), [1.08, 1.2])
    sub, slope = record.fits["subthreshold"], record.fits["slope"]
    assert not sub.miss and not slope.miss
    assert sub.values["n"] == pytest.approx(1.4, rel=1e-6)
    assert slope.values["s"] == pytest.approx(1.4 * thermal_voltage(25) * math.log(10) * 1000, rel=1e-6)
    assert sub.points >= fits.MIN_POINTS and sub.rms < 1e-6
    assert record.slope_error < 1e-6


def test_dibl_and_vtcc_match_the_formula():
    record = fits.fit_table(subthreshold_table(), [1.2])
    low = vtcc_expected(1.4, 0.38, 8e-7, 0.06, fits.DIBL_LOW)
    high = vtcc_expected(1.4, 0.38, 8e-7, 0.06, VDD)
    dibl = record.fits["dibl"].values
    assert dibl["vtcc_low"] == pytest.approx(low, abs=1e-9)
    assert dibl["vtcc_vdd"] == pytest.approx(high, abs=1e-9)
    assert dibl["eta"] == pytest.approx((low - high) / (VDD - fits.DIBL_LOW), abs=1e-8)


def test_slope_takes_the_corners_temperature():
    # at 125 C kT/q is a third larger than at 25 C, so a fixed temperature fails by far more than 2%
    record = fits.fit_table(subthreshold_table(temp=125.0), [1.2])
    assert record.slope_error < 1e-6
    assert record.slope_expected == pytest.approx(1.4 * thermal_voltage(125) * math.log(10) * 1000, rel=1e-9)


@pytest.mark.parametrize("n, missed", [(0.97, True), (1.03, False)])
def test_n_bound(n, missed):
    fit = fits.subthreshold(subthreshold_table(n=n))
    if missed:
        assert "bound" in fit.miss and not fit.values
    else:
        assert not fit.miss and fit.values["n"] == pytest.approx(n, rel=1e-5)


def test_too_few_subthreshold_points_is_a_miss():
    table = subthreshold_table()
    column = np.flatnonzero(np.isclose(table.vds, VDD))[0]
    target = fits.VTCC_CURRENT * DEVICE.squares
    table.current[:, column] = np.where(table.current[:, column] < target * fits.SUB_HIGH, target * 1e-6,
                                        table.current[:, column])
    record = fits.fit_table(table, [1.2])
    assert record.fits["subthreshold"].miss and not record.fits["subthreshold"].values
    assert record.fits["slope"].miss and not math.isfinite(record.slope_error)
    assert any("subthreshold" in miss for miss in record.misses)


# alpha power

def test_alpha_power_recovers_its_values():
    fit = fits.alpha_power(alpha_table(), [1.08, 1.2, 1.32, 1.35, 1.5, 1.65])
    assert not fit.miss
    assert fit.values["alpha"] == pytest.approx(1.5, rel=1e-5)
    assert fit.values["vt"] == pytest.approx(0.45, abs=1e-5)
    assert fit.values["k"] == pytest.approx(6e-4, rel=1e-4)
    for volts in (1.1, 1.2, 1.3, 1.35, 1.5, 1.65):
        assert volts not in fit.extra["supplies"]
    assert 1.05 in fit.extra["supplies"] and 1.4 in fit.extra["supplies"]


@pytest.mark.parametrize("alpha, missed", [(2.05, True), (1.95, False), (0.95, True), (1.05, False)])
def test_alpha_bounds(alpha, missed):
    fit = fits.alpha_power(alpha_table(alpha=alpha), [1.2])
    if missed:
        assert "bound" in fit.miss and not fit.values
    else:
        assert not fit.miss and fit.values["alpha"] == pytest.approx(alpha, rel=1e-4)


@pytest.mark.parametrize("corner_volts, kept", [([1.125], False), ([1.126], True)])
def test_supply_just_past_the_unseen_margin(corner_volts, kept):
    table = alpha_table()
    supplies = fits.training_supplies(table, corner_volts, fits.vtcc(table, VDD))
    # 1.1 V lies 25 mV below 1.125 V (left out) and 26 mV below 1.126 V (kept); 1.15 V is within 25 mV of both
    assert (1.1 in supplies) is kept
    assert 1.15 not in supplies


def test_alpha_power_needs_training_points():
    fit = fits.alpha_power(alpha_table(), [round(v, 2) for v in np.arange(0.3, 1.7, 0.05)])
    assert "training supplies" in fit.miss and not fit.values


# threshold interpolation

def _column_table(values):
    current = np.tile(np.asarray(values)[:, None], (1, len(VDS)))
    return Table(DEVICE, "synthetic", 25.0, VDD, VGS[:len(values)], VDS, current)


def test_vtcc_off_grid():
    target = fits.VTCC_CURRENT * DEVICE.squares
    values = target * np.array([1e-3, 1e-2, 0.1, 10.0, 100.0])
    # log-linear between 0.1 and 10 times the target crosses at the midpoint of that interval
    assert fits.vtcc(_column_table(values), VDD) == pytest.approx(0.025, abs=1e-12)


def test_vtcc_in_the_last_interval():
    target = fits.VTCC_CURRENT * DEVICE.squares
    values = target * np.array([1e-4, 1e-3, 1e-2, 0.1, 1e3])
    assert fits.vtcc(_column_table(values), VDD) == pytest.approx(0.03 + 0.01 / 4, abs=1e-12)


def test_vtcc_without_a_crossing_fails():
    target = fits.VTCC_CURRENT * DEVICE.squares
    with pytest.raises(FitError, match="never crosses"):
        fits.vtcc(_column_table(target * np.array([1e-4, 1e-3, 1e-2])), VDD)
    with pytest.raises(FitError, match="falls back"):
        fits.vtcc(_column_table(target * np.array([1e-3, 10.0, 0.5])), VDD)


# invariant 4

@pytest.mark.parametrize("error, passes", [(0.0199, True), (0.0201, False), (math.nan, False)])
def test_slope_invariant_limit(error, passes):
    if passes:
        fits.check_slope(error)
    else:
        with pytest.raises(FitError):
            fits.check_slope(error)


def test_slope_error_just_past_two_percent():
    sub = fits.Fit("subthreshold", values={"n": 1.4})
    expected = 1.4 * thermal_voltage(25) * math.log(10) * 1000
    for factor, passes in ((1.019, True), (1.021, False), (0.979, False), (0.981, True)):
        error, _ = fits.slope_error(fits.Fit("slope", values={"s": factor * expected}), sub, 25.0)
        assert (error <= fits.SLOPE_LIMIT) is passes, factor


# records

def test_record_reads_back_as_toml_and_a_miss_has_no_number():
    record = fits.fit_table(alpha_table(alpha=2.05), [1.2])
    text = fits.record_text(record, "a test")
    parsed = tomllib.loads(text)
    assert parsed["device"] == "sg13_lv_nmos" and parsed["w_um"] == pytest.approx(1.0)
    assert "miss" in parsed["alpha_power"] and "alpha" not in parsed["alpha_power"]
    assert parsed["alpha_power"]["supplies"]


# stack factor by hand

def test_stack_hand_against_a_direct_solution():
    model = leakage.OffModel(i0=8e-7, vt=0.38, n=1.4, eta=0.06, vdd=VDD, temp=25.0, squares=DEVICE.squares)
    thermal = thermal_voltage(25.0)
    nkt = 1.4 * thermal

    def balance(x):
        lower = math.exp(0.06 * (x - VDD) / nkt) * (1 - math.exp(-x / thermal))
        upper = math.exp((-x + 0.06 * (VDD - x - VDD)) / nkt) * (1 - math.exp(-(VDD - x) / thermal))
        return lower - upper

    middle = brentq(balance, 1e-6, VDD - 1e-6, xtol=1e-14)
    factor, found = leakage.stack_hand(model)
    assert found == pytest.approx(middle, abs=1e-9)
    expected = (1 - math.exp(-VDD / thermal)) / (math.exp(0.06 * (middle - VDD) / nkt) * (1 - math.exp(-middle / thermal)))
    assert factor == pytest.approx(expected, rel=1e-9)


def test_cell_leakage_by_hand_for_buf_8():
    models = {
        "sg13_lv_nmos": leakage.OffModel(6e-7, 0.38, 1.41, 0.063, VDD, 25.0, 0.74 / 0.13),
        "sg13_lv_pmos": leakage.OffModel(9e-7, 0.38, 1.50, 0.058, VDD, 25.0, 1.12 / 0.13),
    }
    cell = kit.cdl_cell("sg13g2_buf_8")
    sizes = leakage.cell_sizes(cell)
    supply, floating = leakage.predict_cell(cell, {"A": True}, models, VDD, sizes)
    # A high: net1 low and X high, so the input stage's pmos (3 fingers of 1.12 um) and the
    # output stage's nmos (8 fingers of 0.74 um) are off with the whole supply across them
    hand = 3 * models["sg13_lv_pmos"].current(0.0, VDD) + 8 * models["sg13_lv_nmos"].current(0.0, VDD)
    assert not floating
    assert supply == pytest.approx(hand, rel=1e-9)
    low, _ = leakage.predict_cell(cell, {"A": False}, models, VDD, sizes)
    assert low == pytest.approx(3 * models["sg13_lv_nmos"].current(0.0, VDD) + 8 * models["sg13_lv_pmos"].current(0.0, VDD),
                                rel=1e-9)


def test_two_floating_nodes_settle_together():
    # three off nmos in series from VDD to VSS leave two middle nodes floating; each must carry the
    # same current, and the solution must not depend on where the nodes start
    from rejoule.kit import CdlCell, Device as CdlDevice
    size = {"w": "0.74u", "l": "0.13u", "ng": "1", "m": "1"}
    cell = CdlCell("stack3", ["A", "VDD", "VSS"], {}, [
        CdlDevice("MN0", "VDD", "A", "upper", "VSS", "sg13_lv_nmos", size),
        CdlDevice("MN1", "upper", "A", "lower", "VSS", "sg13_lv_nmos", size),
        CdlDevice("MN2", "lower", "A", "VSS", "VSS", "sg13_lv_nmos", size),
    ])
    model = leakage.OffModel(6e-7, 0.38, 1.41, 0.063, VDD, 25.0, 0.74 / 0.13)
    sizes = leakage.cell_sizes(cell)
    supply, floating = leakage.predict_cell(cell, {"A": False}, {"sg13_lv_nmos": model}, VDD, sizes)
    upper, lower = floating["upper"], floating["lower"]
    assert 0 < lower < upper < VDD
    currents = [model.current(-upper, VDD - upper), model.current(-lower, upper - lower), model.current(0.0, lower)]
    assert currents[0] == pytest.approx(currents[1], rel=1e-4)
    assert currents[1] == pytest.approx(currents[2], rel=1e-4)
    assert supply == pytest.approx(currents[0], rel=1e-4)

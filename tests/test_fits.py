import numpy as np
import pytest

from rejoule.devices import fits, sweeps
from rejoule.devices.fits import FitError
from rejoule.devices.sweeps import Device, Table, thermal_voltage

DEVICE = Device("sg13_lv_nmos", 1e-6, 0.13e-6, 1)
VDD = 1.2
VGS = sweeps.axis(sweeps.VGS_STOP, sweeps.VGS_STEP)
VDS = np.union1d(sweeps.axis(sweeps.VDS_STOP, sweeps.VDS_STEP), sweeps.axis(sweeps.FINE_STOP, sweeps.FINE_STEP))


def alpha_table(alpha=1.5, vt=0.45, k=6e-4, temp=25.0):
    """K (Vgs - VT)^alpha above VT, an exponential tail below it, times the drain factor."""
    thermal = thermal_voltage(temp)
    gate, drain = np.meshgrid(VGS, VDS, indexing="ij")
    tail = k * 0.01 ** alpha * np.exp((gate - vt - 0.01) / 0.03)
    above = k * np.clip(gate - vt, 0, None) ** alpha
    current = np.where(gate > vt + 0.01, above, tail) * (1 - np.exp(-drain / thermal))
    return Table(DEVICE, "synthetic", temp, VDD, VGS, VDS, current)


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




# alpha power with drain

def drain_table(lam=0.3, alpha=1.6, vt=0.45, k=4e-4, kv=0.55, temp=25.0):
    """Sakurai and Newton's form with lambda above VT and an exponential tail below it."""
    thermal = thermal_voltage(temp)
    gate, drain = np.meshgrid(VGS, VDS, indexing="ij")
    values = {"k": k, "vt": vt, "alpha": alpha, "kv": kv, "lambda": lam}
    above = fits.drain_current(values, gate, drain)
    tail = fits.drain_current(values, vt + 0.01, drain) * np.exp((gate - vt - 0.01) / 0.03)
    return Table(DEVICE, "synthetic", temp, VDD, VGS, VDS, np.where(gate > vt + 0.01, above, tail))


@pytest.mark.parametrize("lam", [0.0, 0.3, 0.8])
def test_drain_record_recovers_a_known_lambda(lam):
    fit = fits.alpha_drain(drain_table(lam=lam), [1.08, 1.2, 1.32, 1.35, 1.5, 1.65])
    if lam == 0.0:
        # a device without channel-length modulation ends lambda on its bound of 0, a miss
        assert "lambda ended on its bound" in fit.miss and not fit.values
        return
    assert not fit.miss, fit.miss
    assert fit.values["lambda"] == pytest.approx(lam, rel=1e-4)
    assert fit.values["alpha"] == pytest.approx(1.6, rel=1e-4)
    assert fit.values["vt"] == pytest.approx(0.45, abs=1e-5)
    assert fit.values["kv"] == pytest.approx(0.55, rel=1e-4)
    assert fit.rms < 1e-4


def test_drain_record_uses_its_family_and_the_diagonal():
    table = drain_table()
    threshold = fits.vtcc(table, VDD)
    gate, drain, _ = fits.drain_points(table, [1.2], threshold)
    assert set(np.round(drain, 9)) >= {0.3, 0.9, 1.2}
    assert 0.6 not in set(np.round(drain, 9))
    assert gate.min() >= threshold + fits.OVERDRIVE - 1e-9
    # the diagonal's points are there too, and none at a Liberty voltage
    diagonal = np.isclose(gate, drain) & ~np.isin(np.round(drain, 9), [0.3, 0.9, 1.2])
    assert diagonal.sum() >= fits.MIN_POINTS


def test_drain_current_by_hand():
    values = {"k": 4e-4, "vt": 0.4, "alpha": 1.6, "kv": 0.5, "lambda": 0.2}
    overdrive = 0.8
    saturated = 4e-4 * overdrive ** 1.6
    vdsat = 0.5 * overdrive ** 0.8
    # saturation, and halfway up the linear region
    assert fits.drain_current(values, 1.2, 1.0) == pytest.approx(saturated * 1.2, rel=1e-12)
    share = 0.5
    linear = saturated * share * (2 - share) * (1 + 0.2 * share * vdsat)
    assert fits.drain_current(values, 1.2, share * vdsat) == pytest.approx(linear, rel=1e-12)
    assert fits.drain_current(values, 0.3, 1.0) == 0.0

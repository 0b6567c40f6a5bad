import math
from dataclasses import dataclass

import lmfit
import numpy as np

from .fits import MIN_POINTS, VTCC_CURRENT, Fit, FitError, on_bound, residuals_pct, vtcc
from .sweeps import DeviceError, Table, thermal_voltage

# the window runs from two decades below the constant-current threshold down to ten times the
# gate and junction floor, and must span a decade
WINDOW_TOP = 1e-2
FLOOR_MARGIN = 10.0
WINDOW_DECADES = 1.0

# drain voltages of the subthreshold record, beside VDD
FAMILY = (0.05, 0.1, 0.2, 0.3)

# candidate forms of the drain terms, each adding to the one before; the record takes the last,
# which cut the residuals most (reports/fits.md)
FORMS = ("linear", "saturating", "saturating_slope")
FORM = "saturating_slope"

N_MIN = 1.0
SLOPE_LIMIT = 0.02          # invariant 4: S against n kT/q ln10


@dataclass
class Window:
    gate: np.ndarray
    current: np.ndarray

    @property
    def decades(self):
        return float(math.log10(self.current[-1] / self.current[0])) if self.current.size > 1 else 0.0

    def describe(self):
        return f"{self.decades:.2f} decades, Vgs {self.gate[0]:.2f} to {self.gate[-1]:.2f} V"


def window(table: Table, vds, floor):
    """The table's column at vds between ten times floor (A) and two decades below VTcc."""
    top = WINDOW_TOP * VTCC_CURRENT * table.device.squares
    column = table.column(vds)
    chosen = (column <= top) & (column >= FLOOR_MARGIN * floor)
    gate, current = table.vgs[chosen], column[chosen]
    if gate.size < 2:
        raise FitError(f"Vds {vds:g} V: no window between {FLOOR_MARGIN:g} times the floor "
                       f"({FLOOR_MARGIN * floor:.3g} A) and {top:.3g} A")
    if (np.diff(current) <= 0).any() or (np.diff(np.flatnonzero(chosen)) != 1).any():
        raise FitError(f"Vds {vds:g} V: Id does not rise steadily with Vgs through the window")
    return Window(gate, current)


# slope S from the table itself

def slope(table: Table, floor):
    """Inverse slope of log10(Id) against Vgs at VDD over the window, in mV a decade."""
    fit = Fit("slope")
    try:
        found = window(table, table.vdd, floor.total(table.vdd))
    except (FitError, DeviceError) as error:
        fit.miss = str(error)
        return fit
    fit.extra = {"vgs_low": float(found.gate[0]), "vgs_high": float(found.gate[-1]), "window_decades": found.decades}
    if found.decades < WINDOW_DECADES or found.gate.size < MIN_POINTS:
        fit.miss = f"window of {found.describe()}, shorter than {WINDOW_DECADES:g} decade or {MIN_POINTS} points"
        fit.listed = True
        return fit
    decades, offset = np.polyfit(found.gate, np.log10(found.current), 1)
    if decades <= 0:
        fit.miss = f"log10(Id) falls with Vgs ({decades:.3g} decades a volt)"
        return fit
    fit.values = {"s": 1000 / decades}
    fit.points = int(found.gate.size)
    fit.rms, fit.worst = residuals_pct(10 ** (offset + decades * found.gate), found.current)
    return fit


# the record over the drain family

@dataclass
class Channel:
    """Icc exp((Vgs - VT0 + eta(Vds) Vds)/(n(Vds) kT/q)) (1 - exp(-Vds/(kT/q))) of one device.

    Icc is the constant-threshold current, 100 nA times W/L. eta(Vds) Vds is eta Vds in the
    linear form and eta vk (1 - exp(-Vds/vk)) in the saturating ones; n(Vds) is n + n1 (Vds - VDD),
    so n is the record's slope factor at VDD.
    """
    icc: float
    vt0: float
    n: float
    eta: float
    vk: float           # inf in the linear form
    n1: float
    vdd: float
    temp: float

    @classmethod
    def from_values(cls, values, icc, vdd, temp):
        return cls(icc, values["vt0"], values["n"], values["eta"], values.get("vk", math.inf),
                   values.get("n1", 0.0), vdd, temp)

    def shift(self, vds):
        vds = np.asarray(vds, dtype=float)
        if math.isinf(self.vk):
            return self.eta * vds
        return self.eta * self.vk * (1 - np.exp(-vds / self.vk))

    def slope_factor(self, vds):
        return self.n + self.n1 * (np.asarray(vds, dtype=float) - self.vdd)

    def threshold(self, vds):
        """The gate voltage at which the exponential reaches Icc, drain factor aside."""
        return float(self.vt0 - self.shift(vds))

    def log_current(self, vgs, vds):
        thermal = thermal_voltage(self.temp)
        vds = np.asarray(vds, dtype=float)
        return (math.log(self.icc) + (np.asarray(vgs, dtype=float) - self.vt0 + self.shift(vds))
                / (self.slope_factor(vds) * thermal) + np.log(-np.expm1(-vds / thermal)))

    def current(self, vgs, vds, scale=1.0):
        """Channel current for Vds > 0, times scale (a width over the record's)."""
        return scale * np.exp(self.log_current(vgs, vds))


def family_points(table: Table, floor):
    """Every window of the family, as gate and drain voltages and the channel's current."""
    gates, drains, currents, windows = [], [], [], {}
    for vds in FAMILY + (table.vdd,):
        found = window(table, vds, floor.total(vds))
        windows[vds] = found
        gates.append(found.gate)
        drains.append(np.full(found.gate.size, vds))
        currents.append(found.current - floor.total(vds))
    return np.concatenate(gates), np.concatenate(drains), np.concatenate(currents), windows


def subthreshold(table: Table, floor, form=FORM):
    """The channel's record over the drain family, the floor taken out of every point."""
    fit = Fit("subthreshold")
    try:
        gate, drain, current, windows = family_points(table, floor)
        threshold = vtcc(table, table.vdd)
    except (FitError, DeviceError) as error:
        fit.miss = str(error)
        return fit
    fit.extra = {"form": form, "drains": [float(v) for v in windows],
                 "vgs_low": [float(found.gate[0]) for found in windows.values()],
                 "vgs_high": [float(found.gate[-1]) for found in windows.values()]}
    if gate.size < MIN_POINTS * len(windows):
        fit.miss = f"{gate.size} points in the family's windows, fewer than {MIN_POINTS} a drain voltage"
        return fit
    icc = VTCC_CURRENT * table.device.squares

    params = lmfit.Parameters()
    params.add("vt0", value=threshold + 0.05)
    params.add("n", value=1.4, min=N_MIN)
    params.add("eta", value=0.08, min=0.0)
    if form != "linear":
        params.add("vk", value=1.0, min=0.01, max=100.0)
    if form == "saturating_slope":
        params.add("n1", value=0.0)

    def channel(p):
        return Channel.from_values({name: p[name].value for name in p}, icc, table.vdd, table.temp)

    result = lmfit.minimize(lambda p: channel(p).log_current(gate, drain) - np.log(current), params)
    fit.points = int(gate.size)
    if not result.success:
        fit.miss = f"did not converge ({result.message})"
        return fit
    for name, parameter in result.params.items():
        bound = on_bound(parameter)
        if bound is not None:
            fit.miss = f"{name} ended on its bound {bound:g}"
            return fit
    found = channel(result.params)
    lowest = float(np.min(found.slope_factor(np.array(fit.extra["drains"]))))
    if lowest < N_MIN:
        fit.miss = f"n(Vds) falls to {lowest:.3g} inside the family, below {N_MIN:g}"
        return fit
    fit.values = {name: float(parameter.value) for name, parameter in result.params.items()}
    fit.values.update(vt_vdd=found.threshold(table.vdd), eta_low=float(found.shift(FAMILY[0])) / FAMILY[0],
                      eta_vdd=float(found.shift(table.vdd)) / table.vdd)
    fit.rms, fit.worst = residuals_pct(found.current(gate, drain), current)
    return fit


def channel_of(fit: Fit, table: Table):
    if fit.miss:
        raise FitError(f"{table.device.name} at {table.corner}: the subthreshold record missed ({fit.miss})")
    return Channel.from_values(fit.values, VTCC_CURRENT * table.device.squares, table.vdd, table.temp)


# invariant 4

def slope_error(slope_fit: Fit, subthreshold_fit: Fit, temp):
    """|S - n kT/q ln10| over n kT/q ln10, S from the table and n from the record at VDD."""
    if slope_fit.miss or subthreshold_fit.miss:
        raise FitError("no slope or no n to compare")
    expected = subthreshold_fit.values["n"] * thermal_voltage(temp) * math.log(10) * 1000
    return abs(slope_fit.values["s"] - expected) / expected, expected


def check_slope(error):
    if not math.isfinite(error):
        raise FitError(f"slope invariant error is {error}")
    if error > SLOPE_LIMIT:
        raise FitError(f"S differs from n kT/q ln10 by {100 * error:.3g}%, past {100 * SLOPE_LIMIT:g}%")

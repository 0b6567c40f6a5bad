import math
from dataclasses import dataclass, field

import lmfit
import numpy as np

from . import kit
from .devices import DeviceError, Table, thermal_voltage

VTCC_CURRENT = 100e-9       # A per square (W/L) at the constant-current threshold
DIBL_LOW = 0.05             # V, the low drain voltage of the DIBL coefficient

# subthreshold points lie two to four decades below the constant-current threshold
SUB_HIGH = 1e-2
SUB_LOW = 1e-4

# alpha-power points: supplies on the table's diagonal at least this far above VTcc at VDD,
# and none within UNSEEN of a Liberty corner voltage
OVERDRIVE = 0.2             # V
UNSEEN = 0.025              # V
ALPHA_BOUNDS = (1.0, 2.0)
N_MIN = 1.0

MIN_POINTS = 5
SLOPE_LIMIT = 0.02          # invariant 4: S against n kT/q ln10
BOUND_CLOSE = 1e-6          # a value this near a bound has ended on it


class FitError(Exception):
    pass


@dataclass
class Fit:
    """One fit: its values, its residuals in per cent of the current, and its points."""
    name: str
    values: dict = field(default_factory=dict)
    points: int = 0
    rms: float = math.nan
    worst: float = math.nan
    miss: str = ""
    extra: dict = field(default_factory=dict)


def corner_voltages(folder=None):
    return sorted({kit.split_corner_name(name)[1] for name in kit.liberty_corners(folder)})


# constant-current threshold

def vtcc(table: Table, vds):
    """Gate voltage at which Id reaches 100 nA times W/L, by log-linear interpolation."""
    target = VTCC_CURRENT * table.device.squares
    column = table.column(vds)
    above = np.flatnonzero(column >= target)
    if not above.size or above[0] == 0:
        raise FitError(f"Id at Vds {vds:g} V never crosses {target:.3g} A from below")
    high = above[0]
    low = high - 1
    if column[low] <= 0:
        raise FitError(f"Id at Vds {vds:g} V is not positive below the threshold")
    if (column[high:] < target).any():
        raise FitError(f"Id at Vds {vds:g} V falls back below {target:.3g} A past Vgs {table.vgs[high]:g} V")
    share = (math.log(target) - math.log(column[low])) / (math.log(column[high]) - math.log(column[low]))
    return float(table.vgs[low] + share * (table.vgs[high] - table.vgs[low]))


def dibl(table: Table):
    fit = Fit("dibl")
    try:
        low = vtcc(table, DIBL_LOW)
        high = vtcc(table, table.vdd)
    except (FitError, DeviceError) as error:
        fit.miss = str(error)
        return fit
    fit.values = {"eta": (low - high) / (table.vdd - DIBL_LOW), "vtcc_low": low, "vtcc_vdd": high}
    fit.points = 2
    return fit


# subthreshold

def subthreshold_points(table: Table, vds):
    target = VTCC_CURRENT * table.device.squares
    column = table.column(vds)
    chosen = (column >= target * SUB_LOW) & (column <= target * SUB_HIGH)
    gate, current = table.vgs[chosen], column[chosen]
    if gate.size < MIN_POINTS:
        raise FitError(f"{gate.size} points between {SUB_LOW:g} and {SUB_HIGH:g} of {target:.3g} A at Vds {vds:g} V, "
                       f"fewer than {MIN_POINTS}")
    if (np.diff(current) <= 0).any():
        raise FitError(f"Id at Vds {vds:g} V does not rise with Vgs in the subthreshold points")
    return gate, current


def _residuals_pct(model, data):
    ratio = np.asarray(model) / np.asarray(data) - 1
    return 100 * math.sqrt(float(np.mean(ratio ** 2))), 100 * float(np.max(np.abs(ratio)))


def _on_bound(parameter):
    span = max(1.0, abs(parameter.value))
    for bound in (parameter.min, parameter.max):
        if math.isfinite(bound) and abs(parameter.value - bound) <= BOUND_CLOSE * span:
            return bound
    return None


def subthreshold(table: Table):
    """I0 exp((Vgs - VT)/(n kT/q)) (1 - exp(-Vds/(kT/q))) at Vds = VDD, with VT the VTcc there."""
    fit = Fit("subthreshold")
    thermal = thermal_voltage(table.temp)
    try:
        gate, current = subthreshold_points(table, table.vdd)
        threshold = vtcc(table, table.vdd)
    except (FitError, DeviceError) as error:
        fit.miss = str(error)
        return fit
    drain = math.log(1 - math.exp(-table.vdd / thermal))

    def log_model(params, vgs):
        return params["log_i0"] + (vgs - threshold) / (params["n"] * thermal) + drain

    params = lmfit.Parameters()
    params.add("log_i0", value=math.log(VTCC_CURRENT * table.device.squares))
    params.add("n", value=1.3, min=N_MIN)
    result = lmfit.minimize(lambda p: log_model(p, gate) - np.log(current), params)
    fit.points = int(gate.size)
    if not result.success:
        fit.miss = f"did not converge ({result.message})"
        return fit
    bound = _on_bound(result.params["n"])
    if bound is not None:
        fit.miss = f"n ended on its bound {bound:g}"
        return fit
    n = float(result.params["n"].value)
    i0 = math.exp(float(result.params["log_i0"].value))
    fit.values = {"i0": i0, "vt": threshold, "n": n}
    fit.rms, fit.worst = _residuals_pct(np.exp(log_model(result.params, gate)), current)
    fit.extra = {"vds": table.vdd, "vgs_low": float(gate[0]), "vgs_high": float(gate[-1])}
    return fit


def slope(table: Table):
    """Inverse slope of log10(Id) against Vgs over the subthreshold points, in mV a decade."""
    fit = Fit("slope")
    try:
        gate, current = subthreshold_points(table, table.vdd)
    except (FitError, DeviceError) as error:
        fit.miss = str(error)
        return fit
    decades, offset = np.polyfit(gate, np.log10(current), 1)
    if decades <= 0:
        fit.miss = f"log10(Id) falls with Vgs ({decades:.3g} decades a volt)"
        return fit
    fit.values = {"s": 1000 / decades}
    fit.points = int(gate.size)
    fit.rms, fit.worst = _residuals_pct(10 ** (offset + decades * gate), current)
    return fit


def slope_error(slope_fit: Fit, subthreshold_fit: Fit, temp):
    """Invariant 4: |S - n kT/q ln10| over n kT/q ln10, from the fitted n and the corner's temperature."""
    if slope_fit.miss or subthreshold_fit.miss:
        raise FitError("no slope or no n to compare")
    expected = subthreshold_fit.values["n"] * thermal_voltage(temp) * math.log(10) * 1000
    return abs(slope_fit.values["s"] - expected) / expected, expected


def check_slope(error):
    if not math.isfinite(error):
        raise FitError(f"slope invariant error is {error}")
    if error > SLOPE_LIMIT:
        raise FitError(f"S differs from n kT/q ln10 by {100 * error:.3g}%, past {100 * SLOPE_LIMIT:g}%")


# alpha power

def training_supplies(table: Table, corner_volts, threshold):
    """Diagonal points (Vgs = Vds) above threshold and away from every Liberty corner voltage."""
    chosen = []
    for vds in table.vds:
        rows = np.flatnonzero(np.isclose(table.vgs, vds, rtol=0, atol=1e-9))
        if not rows.size or vds < threshold + OVERDRIVE:
            continue
        if any(abs(vds - volts) <= UNSEEN + 1e-9 for volts in corner_volts):
            continue
        chosen.append(float(vds))
    return chosen


def alpha_power(table: Table, corner_volts):
    """Id = K (V - VT)^alpha on the diagonal Vgs = Vds = V, 1 <= alpha <= 2."""
    fit = Fit("alpha_power")
    try:
        threshold = vtcc(table, table.vdd)
    except (FitError, DeviceError) as error:
        fit.miss = str(error)
        return fit
    supplies = training_supplies(table, corner_volts, threshold)
    fit.extra = {"supplies": supplies}
    if len(supplies) < MIN_POINTS:
        fit.miss = f"{len(supplies)} training supplies, fewer than {MIN_POINTS}"
        return fit
    volts = np.array(supplies)
    current = np.array([table.at(v, v) for v in volts])
    if (current <= 0).any():
        fit.miss = "a training point has no positive current"
        return fit

    def log_model(params, v):
        return params["log_k"] + params["alpha"] * np.log(v - params["vt"])

    params = lmfit.Parameters()
    params.add("vt", value=threshold, min=0.0, max=float(volts[0]) - 0.001)
    params.add("alpha", value=1.3, min=ALPHA_BOUNDS[0], max=ALPHA_BOUNDS[1])
    params.add("log_k", value=math.log(current[-1] / (volts[-1] - threshold) ** 1.3))
    result = lmfit.minimize(lambda p: log_model(p, volts) - np.log(current), params)
    fit.points = int(volts.size)
    if not result.success:
        fit.miss = f"did not converge ({result.message})"
        return fit
    for name in ("vt", "alpha"):
        bound = _on_bound(result.params[name])
        if bound is not None:
            fit.miss = f"{name} ended on its bound {bound:g}"
            return fit
    fit.values = {"k": math.exp(float(result.params["log_k"].value)), "vt": float(result.params["vt"].value),
                  "alpha": float(result.params["alpha"].value)}
    fit.rms, fit.worst = _residuals_pct(np.exp(log_model(result.params, volts)), current)
    return fit


# records

@dataclass
class Record:
    table: Table
    fits: dict
    slope_error: float = math.nan
    slope_expected: float = math.nan

    @property
    def misses(self):
        found = [f"{name}: {fit.miss}" for name, fit in self.fits.items() if fit.miss]
        if not found and not math.isfinite(self.slope_error):
            found.append("slope invariant: not computed")
        return found


def fit_table(table: Table, corner_volts) -> Record:
    fits = {"alpha_power": alpha_power(table, corner_volts), "subthreshold": subthreshold(table),
            "slope": slope(table), "dibl": dibl(table)}
    record = Record(table, fits)
    try:
        record.slope_error, record.slope_expected = slope_error(fits["slope"], fits["subthreshold"], table.temp)
    except FitError:
        pass
    return record


def _toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def record_text(record: Record, command):
    table = record.table
    device = table.device
    lines = [
        f"# generated by {command}; do not edit",
        f"device = {_toml_value(device.model)}",
        f"w_um = {_toml_value(device.w * 1e6)}",
        f"l_um = {_toml_value(device.l * 1e6)}",
        f"ng = {device.ng}",
        f"corner = {_toml_value(table.corner)}",
        f"temp_c = {_toml_value(table.temp)}",
        f"vdd = {_toml_value(table.vdd)}",
    ]
    for name, fit in record.fits.items():
        lines += ["", f"[{name}]"]
        if fit.miss:
            lines.append(f"miss = {_toml_value(fit.miss)}")
        for key, value in fit.values.items():
            lines.append(f"{key} = {_toml_value(value)}")
        lines.append(f"points = {fit.points}")
        if math.isfinite(fit.rms):
            lines.append(f"rms_residual_pct = {_toml_value(fit.rms)}")
            lines.append(f"worst_residual_pct = {_toml_value(fit.worst)}")
        for key, value in fit.extra.items():
            lines.append(f"{key} = {_toml_value(value)}")
    lines += ["", "[slope_invariant]"]
    if math.isfinite(record.slope_error):
        lines.append(f"s_from_n = {_toml_value(record.slope_expected)}")
        lines.append(f"error_pct = {_toml_value(100 * record.slope_error)}")
    else:
        lines.append('miss = "no slope or no n to compare"')
    return "\n".join(lines) + "\n"

import math
from dataclasses import dataclass, field

import lmfit
import numpy as np

from ..liberty import kit
from .sweeps import DeviceError, Table

VTCC_CURRENT = 100e-9       # A per square (W/L) at the constant-current threshold

# above-threshold points: at least this far above VTcc at VDD, and no supply on the diagonal
# within UNSEEN of a Liberty corner voltage
OVERDRIVE = 0.2             # V
UNSEEN = 0.025              # V
ALPHA_BOUNDS = (1.0, 2.0)

# drain voltages of the alpha-power record with drain, beside VDD and the diagonal
DRAIN_FAMILY = (0.3, 0.9)

# the drain voltage that no fit sees, the diagonal's point there included
HELD_OUT = 0.6

MIN_POINTS = 5
BOUND_CLOSE = 1e-6          # a value this near a bound has ended on it


class FitError(Exception):
    pass


@dataclass
class Fit:
    """One fit: its values, its residuals in per cent of the current, and its points.

    A listed miss stands in the pending list with its figure rather than failing the corner.
    """
    name: str
    values: dict = field(default_factory=dict)
    points: int = 0
    rms: float = math.nan
    worst: float = math.nan
    miss: str = ""
    listed: bool = False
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


# residuals and bounds

def residuals_pct(model, data):
    ratio = np.asarray(model) / np.asarray(data) - 1
    return 100 * math.sqrt(float(np.mean(ratio ** 2))), 100 * float(np.max(np.abs(ratio)))


def on_bound(parameter):
    span = max(1.0, abs(parameter.value))
    for bound in (parameter.min, parameter.max):
        if math.isfinite(bound) and abs(parameter.value - bound) <= BOUND_CLOSE * span:
            return bound
    return None


# alpha power

def _diagonal(table: Table, threshold):
    """Supplies on the table's diagonal (Vgs = Vds) from threshold plus OVERDRIVE."""
    return [float(vds) for vds in table.vds
            if np.isclose(table.vgs, vds, rtol=0, atol=1e-9).any() and vds >= threshold + OVERDRIVE]


def near_corner(volts, corner_volts):
    return any(abs(volts - corner) <= UNSEEN + 1e-9 for corner in corner_volts)


def training_supplies(table: Table, corner_volts, threshold):
    """Diagonal points above threshold, away from every Liberty corner voltage and off HELD_OUT."""
    return [volts for volts in _diagonal(table, threshold)
            if not near_corner(volts, corner_volts) and not math.isclose(volts, HELD_OUT, abs_tol=1e-9)]


def corner_supplies(table: Table, corner_volts, threshold):
    """The diagonal points that the training set leaves out for lying near a Liberty corner voltage."""
    return [volts for volts in _diagonal(table, threshold) if near_corner(volts, corner_volts)]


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
        bound = on_bound(result.params[name])
        if bound is not None:
            fit.miss = f"{name} ended on its bound {bound:g}"
            return fit
    fit.values = {"k": math.exp(float(result.params["log_k"].value)), "vt": float(result.params["vt"].value),
                  "alpha": float(result.params["alpha"].value)}
    fit.rms, fit.worst = residuals_pct(np.exp(log_model(result.params, volts)), current)
    return fit


def alpha_current(values, vgs):
    """The diagonal record's Id at a gate voltage, zero at and below its VT."""
    overdrive = np.clip(np.asarray(vgs, dtype=float) - values["vt"], 0.0, None)
    return values["k"] * overdrive ** values["alpha"]


# alpha power with drain

def drain_current(values, vgs, vds):
    """Sakurai and Newton's form with lambda: Idsat (1 + lambda Vds) at and above Vdsat, and
    Idsat (2 - Vds/Vdsat) (Vds/Vdsat) (1 + lambda Vds) below it."""
    overdrive = np.clip(np.asarray(vgs, dtype=float) - values["vt"], 0.0, None)
    saturated = values["k"] * overdrive ** values["alpha"]
    vdsat = values["kv"] * overdrive ** (values["alpha"] / 2)
    share = np.divide(vds, vdsat, out=np.full(np.broadcast(vds, vdsat).shape, np.inf), where=vdsat > 0)
    shape = np.where(share < 1, share * (2 - share), 1.0)
    return saturated * shape * (1 + values["lambda"] * np.asarray(vds, dtype=float))


def drain_points(table: Table, corner_volts, threshold):
    """The diagonal's training supplies and the family's columns, each from threshold plus OVERDRIVE."""
    points = [(volts, volts) for volts in training_supplies(table, corner_volts, threshold)]
    for vds in DRAIN_FAMILY + (table.vdd,):
        points += [(float(vgs), vds) for vgs in table.vgs if vgs >= threshold + OVERDRIVE - 1e-9]
    gate, drain = np.array(points).T
    current = np.array([table.at(g, d) for g, d in points])
    return gate, drain, current


def alpha_drain(table: Table, corner_volts):
    """Sakurai and Newton's Vdsat form with lambda, on the diagonal and Vds 0.3 V, 0.9 V and VDD."""
    fit = Fit("alpha_drain")
    try:
        threshold = vtcc(table, table.vdd)
        gate, drain, current = drain_points(table, corner_volts, threshold)
    except (FitError, DeviceError) as error:
        fit.miss = str(error)
        return fit
    fit.extra = {"drains": [float(v) for v in DRAIN_FAMILY + (table.vdd,)],
                 "supplies": training_supplies(table, corner_volts, threshold)}
    if gate.size < MIN_POINTS:
        fit.miss = f"{gate.size} points, fewer than {MIN_POINTS}"
        return fit
    if (current <= 0).any():
        fit.miss = "a training point has no positive current"
        return fit

    def values_of(params):
        return {"k": math.exp(params["log_k"].value), "vt": params["vt"].value, "alpha": params["alpha"].value,
                "kv": math.exp(params["log_kv"].value), "lambda": params["lam"].value}

    params = lmfit.Parameters()
    params.add("vt", value=threshold, min=0.0, max=float(gate.min()) - 0.001)
    params.add("alpha", value=1.5, min=ALPHA_BOUNDS[0], max=ALPHA_BOUNDS[1])
    params.add("log_k", value=math.log(current.max() / (gate.max() - threshold) ** 1.5))
    params.add("log_kv", value=math.log(0.5))
    params.add("lam", value=0.1, min=0.0)
    result = lmfit.minimize(lambda p: np.log(drain_current(values_of(p), gate, drain)) - np.log(current), params)
    fit.points = int(gate.size)
    if not result.success:
        fit.miss = f"did not converge ({result.message})"
        return fit
    for name, printed in (("vt", "vt"), ("alpha", "alpha"), ("lam", "lambda")):
        bound = on_bound(result.params[name])
        if bound is not None:
            fit.miss = f"{printed} ended on its bound {bound:g}"
            return fit
    fit.values = values_of(result.params)
    fit.rms, fit.worst = residuals_pct(drain_current(fit.values, gate, drain), current)
    return fit

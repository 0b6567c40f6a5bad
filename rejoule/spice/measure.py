from dataclasses import dataclass

import numpy as np
from scipy import integrate

# window rules
BAND = 1e-3             # share of VDD within which a node counts as at its rail
STRETCH = 0.2e-9        # over which the integral must then stay flat
FLAT = 0.01e-15         # J, largest change of the leakage-corrected integral over the stretch
HOLDS = 3               # holds a window may take while a slow node still creeps


class MeasureError(Exception):
    pass


def delivered(current):
    """Current a source delivers from its positive terminal.

    ngspice reports the current flowing into a source's positive node, so the sign is turned here,
    and only here, for supplies and input drivers alike.
    """
    return -np.asarray(current, dtype=float)


def _waveform(t, values, name="waveform"):
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.shape != t.shape:
        raise MeasureError(f"{name} has {values.size} samples against {t.size} time points")
    return t, values


def crossing(t, v, level, rising, start, stop):
    """Time of the first crossing of level in the given direction within [start, stop]."""
    t, v = _waveform(t, v)
    inside = np.nonzero((t >= start) & (t <= stop))[0]
    if inside.size < 2:
        raise MeasureError(f"too few time points between {start:.4g} s and {stop:.4g} s")
    first, last = inside[0], inside[-1]
    if not np.isfinite(v[first:last + 1]).all():
        raise MeasureError(f"waveform is not finite between {start:.4g} s and {stop:.4g} s")
    above = v[first:last + 1] >= level
    change = np.diff(above.astype(np.int8))
    hits = np.nonzero(change == (1 if rising else -1))[0]
    if hits.size == 0:
        edge = "rising" if rising else "falling"
        raise MeasureError(f"no {edge} crossing of {level:.4g} V between {start:.4g} s and {stop:.4g} s")
    left = first + hits[0]
    t0, t1, v0, v1 = t[left], t[left + 1], v[left], v[left + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def delay(t, vin, vout, vdd, in_rising, out_rising, start, stop, in_pct=0.5, out_pct=0.5):
    """Input threshold to output threshold; negative where the output moves first."""
    t_in = crossing(t, vin, in_pct * vdd, in_rising, start, stop)
    t_out = crossing(t, vout, out_pct * vdd, out_rising, start, stop)
    return t_out - t_in


def transition(t, v, vdd, rising, start, stop, lower=0.2, upper=0.8, derate=1.0):
    """Lower to upper threshold time of an edge, scaled by slew_derate_from_library."""
    t = np.asarray(t, dtype=float)
    first, second = (lower, upper) if rising else (upper, lower)
    t_first = crossing(t, v, first * vdd, rising, start, stop)

    # both thresholds can fall in one sample interval, so the search restarts at its left end
    left = np.searchsorted(t, t_first, side="right") - 1
    t_second = crossing(t, v, second * vdd, rising, t[left], stop)
    return (t_second - t_first) * derate


def energy(t, current, vdd, start, stop):
    """Energy delivered by a source of voltage vdd between start and stop, in J."""
    t, current = _waveform(t, current, "current")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:.4g} s to {stop:.4g} s is not inside the waveform "
                           f"({t[0]:.4g} s to {t[-1]:.4g} s)")
    if not np.isfinite(current).all():
        raise MeasureError("current is not finite")
    power = vdd * delivered(current)
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, power)], power[inside], [np.interp(stop, t, power)]))
    return float(integrate.trapezoid(values, times))


def settled(t, nodes, targets, vdd, start, stop):
    """Earliest time after start from which every watched node stays in its rail's band up to stop."""
    t = np.asarray(t, dtype=float)
    span = (t >= start) & (t <= stop)
    if span.sum() < 2:
        raise MeasureError(f"no time points between {start:.4g} s and {stop:.4g} s")
    waves = {}
    for name in targets:
        if name not in nodes:
            raise MeasureError(f"no waveform for the watched node {name}")
        waves[name] = _waveform(t, nodes[name], name)[1][span]

    # written so that a NaN sample counts as outside the band
    inside = {name: np.abs(waves[name] - rail) <= BAND * vdd for name, rail in targets.items()}
    outside = np.zeros(span.sum(), dtype=bool)
    for name in targets:
        outside |= ~inside[name]
    times = t[span]
    if outside[-1]:
        late = [name for name in targets if not inside[name][-1]]
        raise MeasureError(f"{', '.join(late)} not within {BAND:.1%} of the rail by {stop:.4g} s")
    if not outside.any():
        return float(times[0])
    return float(times[np.nonzero(outside)[0][-1] + 1])


@dataclass
class Window:
    open: float
    close: float
    supply: float        # J delivered by VDD over the window
    leakage: float       # J of .op leakage over the window
    settle: float        # time every watched node reached its band

    @property
    def net(self):
        return self.supply - self.leakage


def edge_window(t, nodes, targets, current, vdd, open_at, middle, stop, hold, leak_before, leak_after):
    """Energy window of one input edge.

    The window closes a hold after the watched nodes settle, once the leakage-corrected integral
    moves by less than FLAT over the STRETCH that follows. A floating node can creep past the first
    hold, so the close moves out by a hold at a time, HOLDS times at most. Settled supply current
    rings from point to point under trapezoidal integration, so it is never read from one sample.
    """
    settle = settled(t, nodes, targets, vdd, middle, stop)
    for count in range(1, HOLDS + 1):
        close = settle + count * hold
        if close + STRETCH > stop:
            raise MeasureError(f"window closes at {close:.4g} s after {count} of {HOLDS} holds, too late "
                               f"for its flatness stretch before {stop:.4g} s")
        drift = energy(t, current, vdd, close, close + STRETCH) - vdd * leak_after * STRETCH
        if abs(drift) < FLAT:
            break
    else:
        raise MeasureError(f"supply integral still moves {drift * 1e15:.4f} fJ over the {STRETCH * 1e9:.1f} ns "
                           f"after {HOLDS} holds")
    supply = energy(t, current, vdd, open_at, close)
    leakage = vdd * (leak_before * (middle - open_at) + leak_after * (close - middle))
    return Window(open_at, close, supply, leakage, settle)


def charge(t, current, start, stop):
    """Charge delivered by a source between start and stop, in C."""
    return energy(t, current, 1.0, start, stop)


def rise_power(window, load, vdd):
    """Internal energy of a rising output: the load's C VDD^2 is switching power, not internal."""
    return window.net - load * vdd * vdd


def fall_power(window):
    return window.net

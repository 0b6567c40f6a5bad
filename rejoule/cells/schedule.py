import math
from dataclasses import dataclass

from ..spice import measure, run

# deck timing
LEAD = 0.1e-9           # the input edge starts here; its window opens half of it before
MAX_STEP = 20e-12       # largest time step of any point
STEP_SHARE = 50         # fine step is the faster of ramp and expected transition over this
PACE_SHARE = 5          # fine steps between the breakpoints that hold the step down
FINE_SPAN = 4           # expected output transitions past the ramp and the delay held at fine steps
QUIET_FINE = 0.2e-9     # past the ramp held at fine steps where the outputs hold
SETTLE_SPAN = 12        # expected output transitions allowed for settling after the ramp
SETTLE_MARGIN = 1.5e-9
HOLD_SPAN = 3           # expected output transitions the window stays open after settling
HOLD_MIN = 1e-9         # floating stack nodes creep for about this long after an edge
PILOT_SPAN = 10e-9      # after the edge in the pilot runs, which find the expected transitions
PILOT_STEP = 1e-12
QUIET_SPAN = 2.5e-9     # after the edge where the output holds (hidden power, pin capacitance)


def round_up(value, digits=4):
    """Round up to a number that ngspice's six-digit vector print gives back unchanged."""
    exponent = math.floor(math.log10(abs(value))) - digits + 1
    return math.ceil(round(value / 10 ** exponent, 6)) * 10 ** exponent


def round_down(value, digits=3):
    exponent = math.floor(math.log10(abs(value))) - digits + 1
    return math.floor(round(value / 10 ** exponent, 6)) * 10 ** exponent


@dataclass
class Schedule:
    """Timing of one input edge, a transient of its own from the .op of the state before it."""
    slew: float      # s, the table's transition
    rising: bool     # input edge
    stop: float
    step: float      # the comparison rule's step, over the whole transient
    hold: float = HOLD_MIN
    fine: float = 0.0    # s, end of the stretch held at fine steps
    gap: float = 0.0     # s between the breakpoints of that stretch
    cap: float = MAX_STEP    # largest step past that stretch
    role: str = ""           # which run of a three-state point this is
    start: tuple = ()        # a flop's levels before the edge, its inputs and stored bit

    def window(self):
        """(open, stop, hold) of the edge."""
        return LEAD / 2, self.stop, self.hold

    def pacing(self, fine_steps=False):
        """(largest step, first breakpoint, gap, count) of the deck's step control.

        ngspice keeps one largest step for a whole transient, so the fine step is held by
        breakpoints: a pulse source whose corners fall every gap from the input edge to the end of
        the fine stretch. After each breakpoint ngspice restarts at a tenth of the gap and doubles
        its step, which keeps it under about half the gap. Past the last corner the simulator's
        own error control sets the step, up to cap. The comparison rule runs its step
        throughout, with the pulse moved past the stop time.
        """
        if fine_steps:
            return self.step, round_up(2 * self.stop), self.gap, 1
        return self.cap, LEAD, self.gap, max(1, math.ceil((self.fine - LEAD) / (4 * self.gap)))


def _room(hold):
    """Time after settling for the window's holds and its flatness stretch."""
    return (measure.HOLDS - 1) * hold


def _fine_step(ramp, transition):
    return round_down(min(MAX_STEP, min(ramp, transition) / STEP_SHARE))


def schedule(slew, rising, expected, delay=0.0, here=None):
    """Edge timing from its own window.

    The step is a fiftieth of the faster of the ramp and the output transition, at most MAX_STEP,
    held through the ramp, the expected delay and FINE_SPAN transitions by breakpoints every
    PACE_SHARE steps. expected is the output transition at the fastest slew, which sets the
    window and the comparison rule's step; here is the transition expected at this point's own
    slew, which sets the breakpoints.
    """
    here = expected if here is None else here
    ramp = slew / 0.6
    hold = HOLD_MIN + HOLD_SPAN * expected
    stop = round_up(LEAD + ramp + SETTLE_SPAN * expected + SETTLE_MARGIN + _room(hold))
    fine = min(stop, round_up(LEAD + ramp + max(delay, 0.0) + FINE_SPAN * here))
    gap = round_down(PACE_SHARE * _fine_step(ramp, here))
    return Schedule(slew, rising, stop, _fine_step(ramp, expected), hold, fine, gap)


def quiet_schedule(slew, rising):
    ramp = slew / 0.6
    step = _fine_step(ramp, ramp)
    stop = round_up(LEAD + ramp + QUIET_SPAN + _room(HOLD_MIN))
    return Schedule(slew, rising, stop, step, fine=round_up(LEAD + ramp + QUIET_FINE),
                    gap=round_down(PACE_SHARE * step))


def pilot_schedule(slew, rising):
    stop = round_up(LEAD + slew / 0.6 + PILOT_SPAN)
    return Schedule(slew, rising, stop, PILOT_STEP, fine=stop, gap=round_down(PACE_SHARE * PILOT_STEP))


def quiet_points(slews, load):
    """The rising and the falling edge at each slew, with the outputs held."""
    return [(slew, load, quiet_schedule(slew, rising)) for slew in slews for rising in (True, False)]


# deck lists

def point_lists(cell, points):
    """The per-point lists of a looping deck, from (slew s, load F, Schedule) points."""
    vdd = cell.corner.vdd
    pacing = [p[2].pacing(cell.fine_steps) for p in points]
    return {"points": len(points), "slews": run.spice_numbers(p[0] for p in points),
            "firsts": run.spice_numbers(0.0 if p[2].rising else vdd for p in points),
            "stops": run.spice_numbers(p[2].stop for p in points),
            "steps": run.spice_numbers(p[2].step for p in points),
            "caps": run.spice_numbers(cap for cap, _, _, _ in pacing),
            "paces": run.spice_numbers(start for _, start, _, _ in pacing),
            "gaps": run.spice_numbers(gap for _, _, gap, _ in pacing),
            "counts": " ".join(str(count) for _, _, _, count in pacing)}

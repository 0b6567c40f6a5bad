import dataclasses

from ..spice import run
from ..spice.measure import MeasureError
from . import costs
from .edges import measure_edge, measure_event, three_state_levels
from .schedule import LEAD, round_down, round_up


class Session:
    """Runs the stages of a characterisation on one process pool and cache, keeping the tallies."""

    def __init__(self, jobs, build, label=""):
        self.jobs = jobs
        self.build = build
        self.label = label
        self.tallies = []
        self.rates = costs.read_rates()

    def batch(self, decks, stage):
        results, tally = run.run_decks(decks, self.jobs, self.build, f"{self.label}{stage}: ", self.rates)
        self.tallies.append(tally)
        return results

    def points(self, jobs, stage):
        """Run jobs of (render, points), where render(points, tag) gives a Deck, and return one
        Result each.

        ngspice 45 now and then lands a few rounding steps short of a breakpoint, cuts its step
        below the minimum and aborts with "timestep too small". A point that aborts is run once
        more in a deck of its own with a 10% smaller step, and takes that run's plot; a point whose
        repeat fails too keeps both reasons and stays failed.
        """
        results = self.batch([render(points, "") for render, points in jobs], stage)
        aborted = {}
        for index, ((_, points), result) in enumerate(zip(jobs, results)):
            for point, reason in sorted(result.failures.items()):
                if run.ABORT.search(reason):
                    aborted.setdefault(index, {})[point] = smaller_step(points[point])
        self.again(jobs, results, aborted, f"{stage} repeats", "repeat", "repeated with a smaller step")
        return results

    def again(self, jobs, results, changed, stage, tag, why):
        """Run the points of changed ({job index: {point: new point}}) again in decks of their own,
        and give each its new plot, or its new failure beside the first."""
        repeats = [(index, sorted(points), jobs[index][0]([points[p] for p in sorted(points)], tag))
                   for index, points in changed.items() if points]
        if not repeats:
            return
        for (index, positions, _), result in zip(repeats, self.batch([deck for _, _, deck in repeats], stage)):
            first = results[index]
            for position, point in enumerate(positions):
                if position in result.failures:
                    first.failures[point] = "; ".join(
                        filter(None, [first.failures.get(point), f"{why}: {result.failures[position]}"]))
                else:
                    first.failures.pop(point, None)
                    first.plots[point] = result.plots[position]


def smaller_step(point):
    slew, load, plan = point
    return slew, load, dataclasses.replace(plan, step=round_down(plan.step * 0.9), gap=round_down(plan.gap * 0.9),
                                           cap=round_down(plan.cap * 0.9))


def renderer(deck, cell, what, tag):
    """A render(points, tag) for Session.points; what is an arc or hidden state, or (pin, side)."""
    def render(points, repeat):
        return deck(cell, what, points, f"{tag}_{repeat}" if repeat else tag)
    return render


# edges of every kind

def run_edges(session, jobs, ops_by_cell, stage):
    """Run jobs of (kind, cell, what, render, points), with the repeats of aborted points and of
    edges that outlast their fine stretch, and return one Result each."""
    results = session.points([(job[3], job[4]) for job in jobs], stage)
    lengthen(session, jobs, results, ops_by_cell)
    return results


def lengthen(session, jobs, results, ops_by_cell):
    """Run again, with a longer fine stretch, every edge whose driven nodes settled after the
    stretch ended, since its estimate of the delay or the transition was short.

    jobs are (kind, cell, what, render, points) with kind arc, event, tristate, hidden or pincap. An edge that
    cannot be measured is left to the measurement that follows, which names its failure.
    """
    changed = {}
    for index, ((kind, cell, what, _, points), result) in enumerate(zip(jobs, results)):
        if cell.fine_steps:
            continue
        for position, (slew, load, plan) in enumerate(points):
            held, left = {}, {}
            if kind == "tristate":
                # the timing run of a disable takes no window
                if plan.role == "disable_time":
                    continue
                held, left = three_state_levels(what, plan.role)
            try:
                plot, ops = result.plot(position), ops_by_cell[cell.name, cell.corner.name]
                if kind == "event":
                    before = dict(plan.start)
                    edge = measure_event(cell, plot, what.pin, what.output, before,
                                         cell.storage.after(before, what.pin, plan.rising), plan.window(), ops)
                else:
                    pin, output, side = (what.pin, what.output, what.side) if kind == "arc" else (
                        (what.pin, None, what.side) if kind in ("hidden", "tristate") else (what[0], None, what[1]))
                    edge = measure_edge(cell, plot, pin, output, side, plan.rising, plan.window(), ops, held, left)
            except (MeasureError, run.RunError):
                continue
            if edge.window.settle > plan.fine:
                fine = min(plan.stop, round_up(edge.window.settle + (plan.fine - LEAD)))
                changed.setdefault(index, {})[position] = (slew, load, dataclasses.replace(plan, fine=fine))
    session.again([(job[3], job[4]) for job in jobs], results, changed, "longer fine stretches", "longer",
                  "run again with a longer fine stretch")

import datetime
import subprocess
from dataclasses import dataclass

import numpy as np

from . import characterise, kit, run, states, timing
from .cell import CharacteriseError, load_cell
from .measure import MeasureError
from .session import Session, renderer, run_edges
from .tables import interpolate

# signoff's bound between table points, and the unseen-energy bound
BOUNDS = {"cell_rise": (0.05, 2e-12), "rise_transition": (0.05, 2e-12),
          "cell_fall": (0.05, 2e-12), "fall_transition": (0.05, 2e-12),
          "rise_power": (0.05, 0.2e-15), "fall_power": (0.05, 0.2e-15)}
ROUNDS = 4


@dataclass
class Miss:
    ratio: float
    cell: str
    arc: str
    table: str
    slew: float
    load: float
    simulated: float
    interpolated: float


def value(axis, position):
    """Index value at a position in shipped-axis coordinates (interval k, fraction f as k + f)."""
    k = min(int(position), len(axis) - 2)
    fraction = position - k
    return float(f"{axis[k] + fraction * (axis[k + 1] - axis[k]):.6g}") if fraction else axis[k]


def inserts(positions):
    """grid.toml entries [k, f] for the positions that are not shipped points."""
    return [[int(p) + 1, round(p - int(p), 6)] for p in positions if p != int(p)]


def _midpoints(positions):
    return [(a + b) / 2 for a, b in zip(positions, positions[1:])]


def probe(corner_name, cell_names, jobs, build):
    corner = kit.corner(corner_name)
    cells = []
    for name in cell_names:
        cell = load_cell(name, corner)
        shipped = kit.cell_logic(corner, name).axes
        cell.slews, cell.loads = shipped
        cells.append(cell)
    session = Session(jobs, build, "probe ")
    data = {(c.name, c.corner.name): characterise.new_data(c) for c in cells}
    ops = states.leakage(session, cells, data)
    expected = timing.pilots(session, cells, data)
    misses = [m for d in data.values() for m in d.misses]
    if misses:
        raise CharacteriseError(f"probe cannot start: {misses}")

    slew_positions = list(range(len(cells[0].slews)))
    load_positions = list(range(len(cells[0].loads)))
    measured = {}
    rounds = []
    for number in range(ROUNDS):
        slew_mids, load_mids = _midpoints(slew_positions), _midpoints(load_positions)
        wanted = ([(s, l) for s in slew_positions for l in load_positions]
                  + [(s, l) for s in slew_mids for l in load_positions + load_mids]
                  + [(s, l) for s in slew_positions for l in load_mids])
        jobs_list = []
        for (name, corner_name_, state), function in expected.items():
            cell = next(c for c in cells if c.name == name)
            missing = [p for p in wanted if (name, state, p) not in measured]
            if not missing:
                continue
            grid = [(value(cell.slews, s), value(cell.loads, l)) for s, l in missing]
            points = timing.arc_points(cell, state, function, grid)
            render = renderer(timing.arc_deck, cell, state, f"probe{number}")
            jobs_list.append((cell, state, missing, points, render))
        results = run_edges(session, [("arc", cell, state, render, points)
                                      for cell, state, _, points, render in jobs_list],
                            ops, f"round {number}")
        for (cell, state, missing, points, _), result in zip(jobs_list, results):
            for index, position in enumerate(missing):
                slew, load, _ = points[2 * index]
                try:
                    measured[cell.name, state, position] = timing.measure_arc_point(
                        cell, state, result, points, index, ops[cell.name, cell.corner.name])
                except (MeasureError, run.RunError) as error:
                    raise CharacteriseError(
                        f"probe point {cell.name} {timing.arc_item(state)} at {slew * 1e9:g} ns, "
                        f"{load * 1e12:g} pF failed: {error}") from None

        slew_worst, load_worst, centre_worst = _judge(cells, expected, measured, slew_positions, load_positions)
        rounds.append((list(slew_positions), list(load_positions), slew_worst, load_worst, centre_worst))
        split_slews = {mid for mid, miss in slew_worst.items() if miss.ratio > 1}
        split_loads = {mid for mid, miss in load_worst.items() if miss.ratio > 1}

        # a centre miss in an interval that a midline miss splits is judged again in the next round
        midline_slews, midline_loads = set(split_slews), set(split_loads)
        for (slew, load), miss in centre_worst.items():
            if miss.ratio > 1 and slew not in midline_slews and load not in midline_loads:
                split_slews.add(slew)
                split_loads.add(load)
        if not split_slews and not split_loads:
            break
        slew_positions = sorted(set(slew_positions) | set(split_slews))
        load_positions = sorted(set(load_positions) | set(split_loads))
    return cells, rounds, session.tallies


def _judge(cells, expected, measured, slew_positions, load_positions):
    """Worst error ratio at each interval's midpoints, against the grid of the given positions."""
    slew_worst, load_worst, centre_worst = {}, {}, {}
    for (name, _, state), _ in expected.items():
        cell = next(c for c in cells if c.name == name)
        slews = [value(cell.slews, s) for s in slew_positions]
        loads = [value(cell.loads, l) for l in load_positions]
        for table, (share, floor) in BOUNDS.items():
            grid = np.array([[measured[name, state, (s, l)][table] for l in load_positions]
                             for s in slew_positions])

            def check(s, l):
                simulated = measured[name, state, (s, l)][table]
                slew, load = value(cell.slews, s), value(cell.loads, l)
                guess = interpolate(grid, slews, slew, loads, load)
                ratio = abs(guess - simulated) / max(share * abs(simulated), floor)
                return Miss(ratio, name, timing.arc_item(state), table, slew, load, simulated, guess)

            for s in _midpoints(slew_positions):
                for l in load_positions:
                    _keep(slew_worst, s, check(s, l))
            for l in _midpoints(load_positions):
                for s in slew_positions:
                    _keep(load_worst, l, check(s, l))
            for s in _midpoints(slew_positions):
                for l in _midpoints(load_positions):
                    _keep(centre_worst, (s, l), check(s, l))
    return slew_worst, load_worst, centre_worst


def _keep(worst, key, miss):
    if key not in worst or miss.ratio > worst[key].ratio:
        worst[key] = miss


def _unit(table, number):
    return f"{number * 1e15:.3f} fJ" if "power" in table else f"{number * 1e12:.1f} ps"


def report(corner_name, cells, rounds, tallies, command):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain", "--", "rejoule"], capture_output=True, text=True).stdout
    lines = [
        f"# Off-grid probe at {corner_name}",
        "",
        f"Run: `{command}` on commit {commit or 'unknown'}{' with local changes to rejoule/' if status else ''},"
        f" {datetime.date.today().isoformat()}. Cells: {', '.join(c.name for c in cells)}.",
        f"Points {sum(t.points for t in tallies)}, of which {sum(t.simulated_points for t in tallies)} "
        f"were simulated in {sum(t.ngspice_cpu for t in tallies) / 60:.1f} ngspice CPU minutes.",
        "",
        "Each round simulates every arc state at the midpoint of every interval of both axes, on the",
        "other axis's grid lines and at the interval centres, and compares the result with bilinear",
        "interpolation of the round's grid. The error is divided by the bound (5% or 2 ps for delay",
        "and transition, 5% or 0.2 fJ for energy, whichever is larger), so a ratio above 1 is a miss.",
        "An interval with a miss on a midline gets its midpoint added to the index, for every cell.",
        "A miss at an interval centre splits both intervals, unless a midline miss splits one of them.",
        "The next round judges the refined grid.",
    ]
    for number, (slews, loads, slew_worst, load_worst, centre_worst) in enumerate(rounds):
        lines += ["", f"## Round {number}", "",
                  f"Slew positions {slews}, load positions {loads} (k + f is fraction f of the shipped interval k + 1).",
                  "", "| interval midpoint | worst ratio | cell | arc | table | slew (ns) | load (pF) | simulated | interpolated |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for label, worst in (("slew", slew_worst), ("load", load_worst)):
            for key, miss in sorted(worst.items()):
                lines.append(f"| {label} {key:g} | {miss.ratio:.2f} | {miss.cell} | {miss.arc} | {miss.table} | "
                             f"{miss.slew:g} | {miss.load:g} | {_unit(miss.table, miss.simulated)} | "
                             f"{_unit(miss.table, miss.interpolated)} |")
        centre = max(centre_worst.values(), key=lambda miss: miss.ratio)
        lines += ["", f"Worst interval centre: ratio {centre.ratio:.2f}, {centre.cell} {centre.arc} {centre.table} "
                  f"at {centre.slew:g} ns and {centre.load:g} pF ({_unit(centre.table, centre.simulated)} simulated, "
                  f"{_unit(centre.table, centre.interpolated)} interpolated)."]
    final_slews, final_loads = rounds[-1][0], rounds[-1][1]
    worst_final = max([m.ratio for m in rounds[-1][2].values()] + [m.ratio for m in rounds[-1][3].values()]
                      + [m.ratio for m in rounds[-1][4].values()])
    lines += ["", "## Result", "",
              f"The last round's worst ratio is {worst_final:.2f}.",
              "The index points to add, as rejoule/grid.toml writes them:", "",
              "```", f"slew_inserts = {inserts(final_slews)}", f"load_inserts = {inserts(final_loads)}", "```"]
    return "\n".join(lines) + "\n"

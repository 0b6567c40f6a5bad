import datetime
import math
import tomllib
from dataclasses import dataclass, field

import numpy as np

from ..cells import capacitance, characterise, clocked, states, timing, tristate
from ..cells.cell import CharacteriseError, GRID, external_axes, load_cell
from ..cells.session import Session, renderer, run_edges
from ..liberty import kit
from ..liberty.tables import interpolate
from ..spice import run
from ..spice.measure import MeasureError

# signoff's bound between table points, and the unseen-energy bound
BOUNDS = {"cell_rise": (0.05, 2e-12), "rise_transition": (0.05, 2e-12),
          "cell_fall": (0.05, 2e-12), "fall_transition": (0.05, 2e-12),
          "rise_power": (0.05, 0.2e-15), "fall_power": (0.05, 0.2e-15)}
ROUNDS = 8     # ebufn_2's enable delay at slow slews and small loads takes seven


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


@dataclass
class Probed:
    """One arc state, three-state state or flop event state of a cell, with its pilot's expected
    timing and the output's own capacitance where the output is three-state."""
    cell: object
    kind: str
    state: object
    expected: object
    own: float = 0.0

    @property
    def name(self):
        if self.kind == "event":
            return clocked.item(self.state)
        return timing.arc_item(self.state) if self.kind == "arc" else tristate.item(self.state)

    @property
    def edges(self):
        """Runs per grid point."""
        if self.kind == "event":
            return len(self.state.starts)
        return 2 if self.kind == "arc" else len(tristate.ROLES)

    def grid(self, asked):
        """The (slew ns, load pF) points to run for those asked. An event state needs each slew's
        first load as well, since the energy it shares between Q and Q_N comes from that column."""
        if self.kind != "event":
            return list(asked)
        return clocked.with_first_loads(self.cell, asked)

    def points(self, grid):
        if self.kind == "event":
            return clocked.arc_points(self.cell, self.state, self.expected, self.grid(grid))
        if self.kind == "arc":
            return timing.arc_points(self.cell, self.state, self.expected, grid)
        return tristate.points(self.cell, self.state, self.expected, grid)

    def renderer(self, tag):
        if self.kind == "event":
            return renderer(clocked.event_deck, self.cell, self.state, tag)
        deck = timing.arc_deck if self.kind == "arc" else tristate.tristate_deck
        return renderer(deck, self.cell, self.state, tag)

    def measure(self, result, points, index, ops):
        """Every table value of one grid point, the three-state ones named by their group."""
        if self.kind == "arc":
            return timing.measure_arc_point(self.cell, self.state, result, points, index, ops, self.own)
        enable, disable = tristate.measure_point(self.cell, self.state, result, points, index, ops, self.own)
        return {**{f"enable {name}": value for name, value in enable.items()},
                **{f"disable {name}": value for name, value in disable.items()}}

    def values(self, result, points, grid, ops):
        """The table values at each point of grid, in its order. An event state's energies are
        each output's share, as its tables hold them."""
        if self.kind == "event":
            try:
                found = clocked.values_at(self.cell, self.state, result, points, self.grid(grid), ops)
            except (MeasureError, run.RunError) as error:
                raise CharacteriseError(f"probe point {self.cell.name} {self.name} {error}") from None
            return [found[point] for point in grid]
        found = []
        for index in range(len(grid)):
            slew, load, _ = points[self.edges * index]
            try:
                found.append(self.measure(result, points, index, ops))
            except (MeasureError, run.RunError) as error:
                raise CharacteriseError(
                    f"probe point {self.cell.name} {self.name} at {slew * 1e9:g} ns, "
                    f"{load * 1e12:g} pF failed: {error}") from None
        return found


@dataclass
class Default:
    """The group without when of a pin with several arc states: at every point the slowest delay
    and the largest transition of its states, as the writer takes them."""
    cell: object
    name: str
    members: list       # the arc states' Probed


DEFAULT_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def defaults(probed):
    """A Default for every pin and output of a cell with more than one arc state."""
    found = {}
    for item in probed:
        if item.kind == "arc":
            found.setdefault((item.cell.name, item.state.pin, item.state.output), []).append(item)
    return [Default(items[0].cell, f"{pin}->{output} without when", items)
            for (_, pin, output), items in found.items() if len(items) > 1]


def default_values(default, measured):
    """The Default's table values at every position that all its states have been measured at."""
    name = default.cell.name
    positions = {key[2] for key in measured if key[:2] == (name, default.members[0].name)}
    for position in positions:
        found = [measured.get((name, member.name, position)) for member in default.members]
        if any(values is None for values in found):
            continue
        tables = [table for table in DEFAULT_TABLES if all(table in values for values in found)]
        measured[name, default.name, position] = {table: max(values[table] for values in found) for table in tables}


@dataclass
class Round:
    slews: list                 # positions judged
    loads: list
    slew_worst: dict            # slew midpoint -> Miss
    load_worst: dict
    centre_worst: dict          # (slew, load) midpoints -> Miss
    by_kind: dict               # (cell, kind) -> [worst midline Miss, worst centre Miss]
    split_slews: set = field(default_factory=set)
    split_loads: set = field(default_factory=set)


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


def shipped_axes(cell):
    """The kit's index values, with a three-state output's load axis as the external load that the
    decks place on it, which is the axis grid.toml's inserts apply to."""
    return external_axes(cell.name, kit.cell_logic(cell.corner, cell.name), cell.three_states)


def table_kind(table):
    """delay, transition or energy, after enable or disable for a three-state table."""
    group, _, name = table.rpartition(" ")
    kind = "delay" if name.startswith("cell_") else "transition" if name.endswith("_transition") else "energy"
    return f"{group} {kind}" if group else kind


def bound(table):
    share_floor = BOUNDS.get(table.rpartition(" ")[2])
    if share_floor is None:
        raise CharacteriseError(f"the probe has no bound for table {table!r}")
    return share_floor


# set-up

def _set_up(session, cells):
    """The .op states, the pilots and the three-state outputs' own capacitance, as one Probed for
    every arc, three-state and flop event state."""
    data = {(c.name, c.corner.name): characterise.new_data(c) for c in cells}
    ops = states.leakage(session, cells, data)
    output_jobs = [job for cell in cells for job in capacitance.output_jobs(cell)]
    if output_jobs:
        characterise.measure_jobs(output_jobs, run_edges(session, output_jobs, ops, "output capacitance"),
                                  ops, data)
    expected = timing.pilots(session, cells, data)
    enables = tristate.pilots(session, cells, data)
    events = clocked.pilots(session, cells, data) if any(cell.storage for cell in cells) else {}
    misses = [m for d in data.values() for m in d.misses]
    if misses:
        raise CharacteriseError(f"probe cannot start: {misses}")

    probed = []
    for kind, found in (("arc", expected), ("tristate", enables), ("event", events)):
        for (name, _, state), function in found.items():
            cell = next(c for c in cells if c.name == name)
            own = 0.0
            if state.output in cell.three_states:
                own = data[cell.name, cell.corner.name].outputs.get(state.output, {}).get("rise_capacitance")
                if own is None:
                    raise CharacteriseError(f"probe cannot start: {name} {state.output} has no capacitance")
            probed.append(Probed(cell, kind, state, function, own))
    return probed, ops


def written_positions(cell):
    """Slew and load positions of the axes that a cell is written on, the shipped points with
    those that grid.toml adds for every cell and for this one."""
    grid = tomllib.loads(GRID.read_text())
    own = grid.get("cells", {}).get(cell.name, {})
    slews, loads = shipped_axes(cell)

    def positions(key, count):
        added = [round(interval - 1 + fraction, 6) for interval, fraction in grid[key] + own.get(key, [])]
        return sorted(set(range(count)) | set(added))

    return positions("slew_inserts", len(slews)), positions("load_inserts", len(loads))


def probe(corner_name, cell_names, jobs, build, written=False):
    """written: the first round judges the axes the cells are written on, rather than the
    shipped axes."""
    run.source("rejoule")
    corner = kit.corner(corner_name)
    cells = []
    for name in cell_names:
        cell = load_cell(name, corner)
        cell.slews, cell.loads = shipped_axes(cell)
        cells.append(cell)
    if len({(len(c.slews), len(c.loads)) for c in cells}) > 1:
        raise CharacteriseError("the probed cells' shipped axes differ in length, so one insert list cannot serve them")
    session = Session(jobs, build, "probe ")
    probed, ops = _set_up(session, cells)

    slew_positions = list(range(len(cells[0].slews)))
    load_positions = list(range(len(cells[0].loads)))
    if written:
        slew_positions = sorted({p for cell in cells for p in written_positions(cell)[0]})
        load_positions = sorted({p for cell in cells for p in written_positions(cell)[1]})
    measured = {}
    rounds = []
    for number in range(ROUNDS):
        slew_mids, load_mids = _midpoints(slew_positions), _midpoints(load_positions)
        wanted = ([(s, l) for s in slew_positions for l in load_positions]
                  + [(s, l) for s in slew_mids for l in load_positions + load_mids]
                  + [(s, l) for s in slew_positions for l in load_mids])
        jobs_list = []
        for item in probed:
            missing = [p for p in wanted if (item.cell.name, item.name, p) not in measured]
            if not missing:
                continue
            grid = [(value(item.cell.slews, s), value(item.cell.loads, l)) for s, l in missing]
            jobs_list.append((item, missing, grid, item.points(grid), item.renderer(f"probe{number}")))
        results = run_edges(session, [(item.kind, item.cell, item.state, render, points)
                                      for item, _, _, points, render in jobs_list],
                            ops, f"round {number}")
        for (item, missing, grid, points, _), result in zip(jobs_list, results):
            cell = item.cell
            found = item.values(result, points, grid, ops[cell.name, cell.corner.name])
            for position, values in zip(missing, found):
                measured[cell.name, item.name, position] = values

        judged = judge(probed, measured, slew_positions, load_positions)
        judged.split_slews, judged.split_loads = splits(judged)
        rounds.append(judged)
        if not judged.split_slews and not judged.split_loads:
            break
        slew_positions = sorted(set(slew_positions) | judged.split_slews)
        load_positions = sorted(set(load_positions) | judged.split_loads)
    return cells, rounds, session.tallies


# judging a round

def splits(judged):
    """The midpoints to add: every midline with a miss, and both midlines of a centre miss whose
    intervals no midline miss splits, so that it is judged again in the next round."""
    split_slews = {mid for mid, miss in judged.slew_worst.items() if miss.ratio > 1}
    split_loads = {mid for mid, miss in judged.load_worst.items() if miss.ratio > 1}
    midline_slews, midline_loads = set(split_slews), set(split_loads)
    for (slew, load), miss in judged.centre_worst.items():
        if miss.ratio > 1 and slew not in midline_slews and load not in midline_loads:
            split_slews.add(slew)
            split_loads.add(load)
    return split_slews, split_loads


def judge(probed, measured, slew_positions, load_positions):
    """Worst error ratio at each interval's midpoints, against the grid of the given positions,
    of every state and of every group without when that takes several states."""
    judged = Round(list(slew_positions), list(load_positions), {}, {}, {}, {})
    groups = defaults(probed)
    for default in groups:
        default_values(default, measured)
    for item in list(probed) + groups:
        cell, name = item.cell, item.cell.name

        def simulated(s, l):
            found = measured.get((name, item.name, (s, l)))
            if found is None:
                raise CharacteriseError(f"probe: no point of {name} {item.name} at slew position {s:g}, "
                                        f"load position {l:g}")
            return found

        slews = [value(cell.slews, s) for s in slew_positions]
        loads = [value(cell.loads, l) for l in load_positions]
        tables = list(simulated(slew_positions[0], load_positions[0]))
        for table in tables:
            share, floor = bound(table)
            grid = np.array([[simulated(s, l)[table] for l in load_positions] for s in slew_positions])
            if not np.all(np.isfinite(grid)):
                raise CharacteriseError(f"probe: {name} {item.name} {table} holds a value that is not a number")

            def check(s, l):
                truth = simulated(s, l).get(table, math.nan)
                if not math.isfinite(truth):
                    raise CharacteriseError(f"probe: {name} {item.name} {table} has no finite value at slew "
                                            f"position {s:g}, load position {l:g}")
                slew, load = value(cell.slews, s), value(cell.loads, l)
                guess = interpolate(grid, slews, slew, loads, load)
                ratio = abs(guess - truth) / max(share * abs(truth), floor)
                return Miss(ratio, name, item.name, table, slew, load, truth, guess)

            worst = judged.by_kind.setdefault((name, table_kind(table)), [None, None])
            for s in _midpoints(slew_positions):
                for l in load_positions:
                    worst[0] = _worse(worst[0], _keep(judged.slew_worst, s, check(s, l)))
            for l in _midpoints(load_positions):
                for s in slew_positions:
                    worst[0] = _worse(worst[0], _keep(judged.load_worst, l, check(s, l)))
            for s in _midpoints(slew_positions):
                for l in _midpoints(load_positions):
                    worst[1] = _worse(worst[1], _keep(judged.centre_worst, (s, l), check(s, l)))
    return judged


def _worse(held, miss):
    return miss if held is None or miss.ratio > held.ratio else held


def _keep(worst, key, miss):
    worst[key] = _worse(worst.get(key), miss)
    return miss


# report

def _unit(table, number):
    return f"{number * 1e15:.3f} fJ" if "power" in table else f"{number * 1e12:.1f} ps"


def _at(miss):
    return f"{miss.arc} {miss.table} at {miss.slew:g} ns, {miss.load:g} pF"


def _where(miss):
    return (f"{miss.arc} {miss.table} at {miss.slew:g} ns and {miss.load:g} pF "
            f"({_unit(miss.table, miss.simulated)} simulated, {_unit(miss.table, miss.interpolated)} interpolated)")


def by_kind(judged):
    """((cell, kind), [worst midline Miss, worst centre Miss]) in the order of the cells' names."""
    return sorted(judged.by_kind.items(), key=lambda entry: entry[0][0])


def by_cell(judged):
    """(cell, worst midline Miss, worst centre Miss) of every cell, in the order of their names."""
    found = {}
    for (cell, _), (midline, centre) in by_kind(judged):
        held = found.setdefault(cell, [None, None])
        held[0], held[1] = _worse(held[0], midline), _worse(held[1], centre)
    return [(cell, midline, centre) for cell, (midline, centre) in found.items()]


def conclusion(rounds):
    """The Result's sentences on the last round: its worst ratio, and each cell's."""
    last = rounds[-1]
    cells = by_cell(last)
    worst = max((miss for _, midline, centre in cells for miss in (midline, centre)), key=lambda miss: miss.ratio)
    lines = [f"The last round ({len(rounds) - 1}) has a worst ratio of {worst.ratio:.2f}, {worst.cell} {_where(worst)}."]
    for cell, midline, centre in cells:
        lines.append(f"The worst ratio of {cell} is {midline.ratio:.2f} at the interval midpoints and "
                     f"{centre.ratio:.2f} at the interval centres.")
    if last.split_slews or last.split_loads:
        lines.append(f"The probe stops after {len(rounds)} rounds with a miss left, and a further round would "
                     f"add slew positions {sorted(last.split_slews)} and load positions {sorted(last.split_loads)}.")
    else:
        lines.append("No interval of the last round's grid misses at its midpoints or its centre.")
    return lines


def report(corner_name, cells, rounds, tallies, command):
    commit, changed = run.source("rejoule")
    three_state = [c.name for c in cells if c.three_states]
    flops = [c.name for c in cells if c.storage]
    lines = [
        f"# Off-grid probe at {corner_name}",
        "",
        f"Run: `{command}` on commit {commit or 'unknown'}{' with local changes to ' + ', '.join(changed) if changed else ''},"
        f" {datetime.date.today().isoformat()}. Cells: {', '.join(c.name for c in cells)}.",
        f"Points {sum(t.points for t in tallies)}, of which {sum(t.simulated_points for t in tallies)} "
        f"were simulated in {sum(t.ngspice_cpu for t in tallies) / 60:.1f} ngspice CPU minutes.",
        "",
        "Each round simulates every arc state at the midpoint of every interval of both axes, on the",
        "other axis's grid lines and at the interval centres, and compares the result with bilinear",
        "interpolation of the round's grid. A pin with several arc states is judged as its group without",
        "`when` as well, whose delay is the slowest state's and whose transition the largest, point by",
        "point, as the library writes them. The error is divided by the bound (5% or 2 ps for delay",
        "and transition, 5% or 0.2 fJ for energy, whichever is larger), so a ratio above 1 is a miss.",
        "An interval with a miss on a midline gets its midpoint added to the index, for every cell.",
        "A miss at an interval centre splits both intervals, unless a midline miss splits one of them.",
        "The next round judges the refined grid.",
    ]
    if rounds and any(p != int(p) for p in rounds[0].slews + rounds[0].loads):
        lines += ["", "The first round judges the axes that the cells are written on, the shipped points with "
                  "those of", "`rejoule/cells/grid.toml`, rather than the shipped axes alone."]
    if flops:
        lines += [
            "",
            f"The clock and clear or preset edges of {', '.join(flops)} are probed as further states, each",
            "edge from its own stored state as the characterisation runs it. Where one edge moves Q and Q_N,",
            "each output's energy is its share of the event, as its tables hold it, so every probed slew",
            "runs at the first load as well, which the shares are taken from. Hidden power is not probed,",
            "for a flop as for the other cells.",
        ]
    if three_state:
        lines += [
            "",
            f"The three-state enable and disable edges of {', '.join(three_state)} are probed as further",
            "states beside the arcs, each with its delay, transition and energy tables. The load of a",
            "three-state output is the external load on the net, without the output's own capacitance,",
            "which the written tables add to their index. The same capacitance added to every index",
            "value leaves every interpolation unchanged, so the ratios hold for the written tables.",
        ]
    for number, judged in enumerate(rounds):
        lines += ["", f"## Round {number}", "",
                  f"Slew positions {judged.slews}, load positions {judged.loads} "
                  "(k + f is fraction f of the shipped interval k + 1).",
                  "", "| interval midpoint | worst ratio | cell | arc | table | slew (ns) | load (pF) | simulated | interpolated |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for label, worst in (("slew", judged.slew_worst), ("load", judged.load_worst)):
            for key, miss in sorted(worst.items()):
                lines.append(f"| {label} {key:g} | {miss.ratio:.2f} | {miss.cell} | {miss.arc} | {miss.table} | "
                             f"{miss.slew:g} | {miss.load:g} | {_unit(miss.table, miss.simulated)} | "
                             f"{_unit(miss.table, miss.interpolated)} |")
        centre = max(judged.centre_worst.values(), key=lambda miss: miss.ratio)
        lines += ["", f"Worst interval centre: ratio {centre.ratio:.2f}, {centre.cell} {_where(centre)}.",
                  "", "| cell | worst midpoint ratio | where | worst centre ratio | where |", "|---|---|---|---|---|"]
        for cell, midline, centre in by_cell(judged):
            lines.append(f"| {cell} | {midline.ratio:.2f} | {_at(midline)} | {centre.ratio:.2f} | {_at(centre)} |")

    last = rounds[-1]
    lines += ["", "## Result", "", *conclusion(rounds), "",
              "The worst ratio of each cell and kind of table in the last round:", "",
              "| cell | tables | worst midpoint ratio | worst centre ratio |", "|---|---|---|---|"]
    for (cell, kind), (midline, centre) in by_kind(last):
        lines.append(f"| {cell} | {kind} | {midline.ratio:.2f} | {centre.ratio:.2f} |")
    lines += ["", "The index points to add, as rejoule/cells/grid.toml writes them:", "",
              "```", f"slew_inserts = {inserts(last.slews)}", f"load_inserts = {inserts(last.loads)}", "```"]
    return "\n".join(lines) + "\n"

import functools
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from rejoule.checks import bench

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
# the committed sample, or the library that the build has just written
LIBRARY = Path(os.environ.get("REJOULE_LIBRARY", ROOT / "liberty" / "rejoule_sg13g2_typ_1p20V_25C.lib"))
CELL = "sg13g2_dfrbp_1"
VDD = 1.2
SLEW, RELATED_SLEW = 0.51636, 0.0186    # ns, the entry's index_1 and index_2
MARGIN = 5.0            # ps each side of the written value
LIMIT = 0.1             # push-out of the clk to q delay
BAND = 0.1 * VDD
PLACED = 0.05           # ps
# the step need not land on a pulse's corner
TURN = 0.002            # V
TOUCH = 1e-6            # ps
FIGURE = re.compile(r"^second (\w+) = ([-+0-9.eE]+)\s*$", re.M)

PUSHOUT, STAYS, CLEARS = "pushout", "stays", "clears"
RUNS = ("far", "inside", "outside")


@dataclass(frozen=True)
class Kind:
    deck: str
    pin: str
    related: str
    timing_type: str
    table: str
    ramps: tuple        # deck parameters of the constrained and the related pin's ramp
    slews: dict         # figure of a measured 20-80% slew: its table transition, ns
    test: str
    starts: dict        # figure infix of each start: the level that q moves to or ends at
    wrong: tuple        # factors that make a wrong value of the written one
    pulse: tuple = ()   # (figure, sense) of the level at which a narrow pulse turns
    far: bool = True    # whether the deck has a run long before the edge


KINDS = {
    "setup": Kind("second_setup_dfrbp_1.sp", "D", "CLK", "setup_rising", "rise_constraint",
                  ("d_ramp_ps", "clk_ramp_ps"), {"d_slew": SLEW, "clk_slew": RELATED_SLEW}, PUSHOUT, {"": 1},
                  (2.0, 0.5)),
    "hold": Kind("second_hold_dfrbp_1.sp", "D", "CLK", "hold_rising", "rise_constraint",
                 ("d_ramp_ps", "clk_ramp_ps"), {"d_slew": SLEW, "clk_slew": RELATED_SLEW}, PUSHOUT, {"": 0},
                 (-1.0,)),
    "recovery": Kind("second_recovery_dfrbp_1.sp", "RESET_B", "CLK", "recovery_rising", "rise_constraint",
                     ("reset_ramp_ps", "clk_ramp_ps"), {"reset_slew": SLEW, "clk_slew": RELATED_SLEW}, PUSHOUT,
                     {"": 1}, (2.0, 0.5)),
    "removal": Kind("second_removal_dfrbp_1.sp", "RESET_B", "CLK", "removal_rising", "rise_constraint",
                    ("reset_ramp_ps", "clk_ramp_ps"), {"reset_slew": SLEW, "clk_slew": RELATED_SLEW}, STAYS,
                    {"": 0}, (-1.0,), far=False),
    "clk_pulse": Kind("second_clk_pulse_dfrbp_1.sp", "CLK", "CLK", "min_pulse_width", "rise_constraint",
                      ("clk_ramp_ps",), {"clk_slew": SLEW}, PUSHOUT, {"_d1": 1, "_d0": 0}, (2.0, 0.5),
                      pulse=("clk_peak", 1)),
    "reset_pulse": Kind("second_reset_pulse_dfrbp_1.sp", "RESET_B", "RESET_B", "min_pulse_width", "fall_constraint",
                        ("reset_ramp_ps",), {}, CLEARS, {"_clk0": 0, "_clk1": 0}, (2.0, 0.5),
                        pulse=("reset_low", -1), far=False),
}


@dataclass
class Run:
    case: str
    x: float            # ps, as placed
    passed: bool
    shown: str


@dataclass
class Runs:
    """The runs of one deck, by start, with what they showed."""
    by_start: dict = field(default_factory=dict)

    def merged(self, other):
        return Runs({start: runs + other.by_start[start] for start, runs in self.by_start.items()})

    def text(self):
        return "; ".join(f"{run.case}{start} at {run.x:.3f} ps {run.shown}"
                         for start, runs in self.by_start.items() for run in runs)


# the written entry

@functools.cache
def _library_cell():
    return bench.library_cell(bench.read_library(LIBRARY), CELL, LIBRARY)


def _index(values, wanted, where):
    found = [k for k, value in enumerate(values) if abs(value - wanted) < 1e-9]
    if len(found) != 1:
        pytest.fail(f"{where}: no index value {wanted} ns among {values}")
    return found[0]


def written(kind):
    """The entry at the chosen transitions, ps; a library without the table fails the test."""
    where = f"{LIBRARY} {CELL} pin {kind.pin} {kind.timing_type} against {kind.related}"
    try:
        cell = _library_cell()
    except bench.GateError as error:
        pytest.fail(str(error))
    groups = [timing for pin in cell.get_groups("pin") if bench.text(pin.args[0]) == kind.pin
              for timing in pin.get_groups("timing")
              if bench.text(timing.get("related_pin")) == kind.related
              and bench.text(timing.get("timing_type")) == kind.timing_type]
    if len(groups) != 1:
        pytest.fail(f"{where}: {len(groups)} timing groups, not one, so there is no {kind.table} to check")
    try:
        table = bench.table(groups[0], kind.table, 1e-3, where)
    except bench.GateError as error:
        pytest.fail(str(error))
    i = _index(table.index_1, SLEW, f"{where} {kind.table} index_1")
    if len(kind.ramps) == 1:
        if table.index_2:
            pytest.fail(f"{where} {kind.table} has an index_2, but a pulse width is over one transition")
        return float(table.values[i])
    j = _index(table.index_2, RELATED_SLEW, f"{where} {kind.table} index_2")
    return float(table.values[i, j])


# the direct runs

def _run_deck(kind, value, run_ngspice, folder):
    text = (CASES / kind.deck).read_text()
    settings = {"written_ps": value, "margin_ps": MARGIN, kind.ramps[0]: SLEW / 0.6 * 1e3}
    if len(kind.ramps) > 1:
        settings[kind.ramps[1]] = RELATED_SLEW / 0.6 * 1e3
    for name, number in settings.items():
        text, count = re.subn(rf"^\.param {name} = \S+$", f".param {name} = {number:.9g}", text, flags=re.M)
        assert count == 1, f"{kind.deck} holds {count} lines .param {name}, not one"
    (folder / "deck").mkdir()
    path = folder / "deck" / kind.deck
    path.write_text(text)

    log = (run_ngspice(path, folder / "run") / f"{path.stem}.log").read_text()
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    assert not errors, "\n".join(errors)
    return {name: float(number) for name, number in FIGURE.findall(log)}


@pytest.fixture(scope="module")
def figures(run_ngspice, tmp_path_factory):
    """Figures of a kind's deck with its edges placed around a value (ps), each deck run once."""
    found = {}

    def of(name, value):
        if (name, value) not in found:
            folder = tmp_path_factory.mktemp(f"second_{name}")
            found[name, value] = _run_deck(KINDS[name], value, run_ngspice, folder)
        return found[name, value]

    return of


def misplaced(kind, shown, value):
    """Edges, slews and q levels that a deck did not place as the kind asks."""
    wrong = []
    planned = {"inside": value + MARGIN, "outside": value - MARGIN}
    ramp = SLEW / 0.6 * 1e3
    for start, level in kind.starts.items():
        for case in RUNS if kind.far else RUNS[1:]:
            prefix = f"{case}{start}"
            x = shown.get(f"{prefix}_x")
            if x is None:
                wrong.append(f"{prefix} printed no x")
                continue
            if case in planned and abs(x - planned[case]) > PLACED:
                wrong.append(f"{prefix} placed at {x:.3f} ps, not {planned[case]:.3f} ps")
            if kind.pulse:
                figure, sense = kind.pulse
                turn = VDD * min(1.0, max(0.0, 0.5 + sense * x / (2 * ramp)))
                if abs(shown[f"{prefix}_{figure}"] - turn) > TURN:
                    wrong.append(f"{prefix} turns at {shown[f'{prefix}_{figure}']:.4f} V, not {turn:.4f} V")
            start_level = shown.get(f"{prefix}_q_start")
            old = VDD * (1 - level) if kind.test == PUSHOUT else VDD
            if start_level is not None and abs(start_level - old) > BAND:
                wrong.append(f"{prefix} starts with q at {start_level:.3f} V, not {old:g} V")
    for figure, slew in kind.slews.items():
        measured = {name: v for name, v in shown.items() if name.endswith(f"_{figure}")}
        if not measured:
            wrong.append(f"no run printed {figure}")
        wrong += [f"{name} is {v:.3f} ps, not {slew * 1e3:g} ps" for name, v in measured.items()
                  if abs(v - slew * 1e3) > PLACED]
    return wrong


def runs_of(kind, shown, value):
    """Each start's runs at their planned x, judged by the kind's test."""
    runs = Runs()
    for start, level in kind.starts.items():
        found = []
        if kind.test == PUSHOUT:
            far = shown.get(f"far{start}_delay")
            if far is None:
                pytest.fail(f"{kind.deck}: the run long before the edge did not capture, q ends at "
                            f"{shown.get(f'far{start}_q_end')} V")
            found.append(Run("far", shown[f"far{start}_x"], True, f"delay {far:.3f} ps"))
        for case, x in (("inside", value + MARGIN), ("outside", value - MARGIN)):
            prefix = f"{case}{start}"
            end = shown[f"{prefix}_q_end"]
            if kind.test == PUSHOUT:
                if abs(end - level * VDD) <= BAND:
                    delay = shown[f"{prefix}_delay"]
                    push = delay / far - 1
                    found.append(Run(case, x, push <= LIMIT, f"delay {delay:.3f} ps, push-out {push:.2%}"))
                else:
                    found.append(Run(case, x, False, f"no capture, q ends at {end:.3f} V"))
            elif kind.test == STAYS:
                peak = shown[f"{prefix}_q_peak"]
                found.append(Run(case, x, peak <= BAND, f"q peaks at {peak:.3f} V and ends at {end:.3f} V"))
            else:
                found.append(Run(case, x, end <= BAND, f"q ends at {end:.3f} V"))
        runs.by_start[start] = found
    return runs


# the check

def outcome(runs, x):
    """Whether x passes, where a larger x is easier: a pass at or below x passes it and a failure at
    or above fails it; None where the runs do not show it or contradict each other."""
    passes = any(run.passed and run.x <= x + TOUCH for run in runs)
    fails = any(not run.passed and run.x >= x - TOUCH for run in runs)
    return None if passes == fails else passes


def verdict(runs, value):
    """(inside, outside): whether value + MARGIN and value - MARGIN pass for every start, or None."""
    def every_start(x):
        found = [outcome(start_runs, x) for start_runs in runs.by_start.values()]
        return False if False in found else None if None in found else True

    return every_start(value + MARGIN), every_start(value - MARGIN)


def entry_name(kind):
    index = f"{SLEW} ns" if len(kind.ramps) == 1 else f"{SLEW} and {RELATED_SLEW} ns"
    return f"{kind.pin} {kind.timing_type} {kind.table} against {kind.related} at {index}"


@pytest.mark.parametrize("name", list(KINDS))
def test_written_value_agrees_with_direct_runs(name, figures):
    kind = KINDS[name]
    value = written(kind)
    shown = figures(name, value)
    problems = misplaced(kind, shown, value)
    assert not problems, f"{kind.deck}: " + "; ".join(problems)

    runs = runs_of(kind, shown, value)
    inside, outside = verdict(runs, value)
    numbers = f"{entry_name(kind)} is written {value:.3f} ps, and the runs give {runs.text()}"
    assert inside is True, f"just inside fails: {numbers}"
    assert outside is False, f"just outside passes: {numbers}"


WRONG = [(name, factor) for name, kind in KINDS.items() for factor in kind.wrong]


@pytest.mark.parametrize("name, factor", WRONG, ids=[f"{name}-{factor:g}" for name, factor in WRONG])
def test_wrong_value_fails_the_check(name, factor, figures):
    kind = KINDS[name]
    value = written(kind)
    wrong = factor * value
    runs = runs_of(kind, figures(name, value), value)
    inside, outside = verdict(runs, wrong)
    if inside is None or outside is None:
        # the runs around the written value do not bracket this one, so its own deck is run
        shown = figures(name, wrong)
        problems = misplaced(kind, shown, wrong)
        assert not problems, f"{kind.deck}: " + "; ".join(problems)
        runs = runs.merged(runs_of(kind, shown, wrong))
        inside, outside = verdict(runs, wrong)
    numbers = (f"{wrong:.3f} ps, {factor:g} times the written {value:.3f} ps of {entry_name(kind)}, "
               f"is judged inside {inside} and outside {outside} from {runs.text()}")
    assert inside is not None and outside is not None, numbers
    assert not inside or outside, numbers

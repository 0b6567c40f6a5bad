import concurrent.futures
import hashlib
import json
import multiprocessing
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from functools import cache
from pathlib import Path

from ..liberty import kit
from . import raw

DECKS = Path(__file__).parent / "decks"
FAILURE = re.compile(r"\berror\b|aborted|timestep too small", re.IGNORECASE)
TITLE = re.compile(r"^(Circuit:|Reset re-loads circuit)")   # echo the deck's title line
MARKER = re.compile(r"^rejoule point (\d+)\s*$")
ABORT = re.compile(r"aborted|timestep too small", re.IGNORECASE)
PROGRESS_PERIOD = 2.0   # s between looks at the running decks' logs


class RunError(Exception):
    pass


@dataclass
class Deck:
    name: str
    text: str
    stops: list  # stop time of each point in seconds, or None for each .op point
    group: str = ""  # decks of one group cost about the same CPU time a point

    @property
    def points(self):
        return len(self.stops)


@dataclass
class Result:
    deck: Deck
    key: str
    folder: Path
    cpu: float
    simulated: bool
    plots: dict = field(default_factory=dict)
    failures: dict = field(default_factory=dict)

    def plot(self, point):
        if point in self.failures:
            raise RunError(f"{self.deck.name} point {point}: {self.failures[point]}")
        return self.plots[point]


@dataclass
class Tally:
    decks: int = 0
    points: int = 0
    simulated_points: int = 0
    ngspice_cpu: float = 0.0
    worker_cpu: float = 0.0
    wall: float = 0.0


def render(template, **fields):
    text = (DECKS / template).read_text()
    try:
        return text.format(**fields)
    except KeyError as missing:
        raise RunError(f"deck template {template} needs the field {missing}") from None


def spice_numbers(values):
    """Values for a `compose` line; ngspice prints them back with six digits, so they must fit."""
    out = []
    for value in values:
        text = f"{value:.6g}"
        if abs(float(text) - value) > 1e-9 * abs(value):
            raise RunError(f"{value!r} does not survive ngspice's six-digit vector print")
        out.append(text)
    return " ".join(out)


@cache
def source(*paths):
    """(commit, changed files under paths) of the tree that a report's run started from. A run reads
    them first, because other commits can land in the tree before it writes its report."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain", "--", *paths], capture_output=True, text=True).stdout
    return commit, [line[3:] for line in status.splitlines() if line.strip()]


@cache
def ngspice_version():
    proc = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, env=environment())
    for line in proc.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* \n")
    raise RunError("ngspice -v printed no version line")


def environment():
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env["OMP_NUM_THREADS"] = "1"
    env["PDK_ROOT"] = str(kit.kit_root().parent)
    return env


@cache
def _file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def cache_key(deck):
    digest = hashlib.sha256()
    digest.update(deck.text.encode())
    digest.update(kit.spiceinit().read_bytes())
    for path in kit.model_files(deck.text):
        digest.update(str(Path(path).name).encode())
        digest.update(_file_digest(str(path)).encode())
    digest.update(ngspice_version().encode())
    return digest.hexdigest()


def _simulate(deck_text, key, cache_dir, run_root, label=None):
    """Worker: one ngspice run in this worker's own folder, stored under its key when complete.

    label holds the deck's name, group and points, which the run record keeps beside its CPU
    time so that a later run of the same deck can be placed by its cost."""
    started = os.times()
    folder = Path(run_root) / f"worker-{os.getpid()}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck_text)

    # ngspice block-buffers stdout into a file but not stderr, which moves error lines ahead of
    # the point marker they belong to, so stdout is line-buffered here
    with open(folder / "ngspice.log", "w") as log:
        proc = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                env=environment())
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    (folder / "meta.json").write_text(json.dumps({"exit": proc.returncode, "cpu": cpu, **(label or {})}))

    # a whole-deck failure is kept apart from results and run again next time
    cache_dir = Path(cache_dir)
    failed = proc.returncode != 0 or _deck_failure(folder / "ngspice.log") is not None
    final = cache_dir / ("failed" if failed else "") / key
    final.parent.mkdir(parents=True, exist_ok=True)
    staging = cache_dir / f".tmp-{key}-{os.getpid()}"
    if staging.exists():
        shutil.rmtree(staging)
    staging.mkdir(parents=True)
    for name in ("deck.sp", "deck.raw", "ngspice.log", "meta.json"):
        if (folder / name).exists():
            shutil.move(folder / name, staging / name)
    if final.exists():
        shutil.rmtree(final)
    os.rename(staging, final)
    own = os.times()
    python_cpu = (own.user - started.user) + (own.system - started.system)
    return {"key": key, "cpu": cpu, "python_cpu": python_cpu, "failed": failed}


def _deck_failure(log_path):
    """The first failure line printed before the first point starts, if any."""
    if not log_path.exists():
        return "no ngspice log"
    for line in log_path.read_text(errors="replace").splitlines():
        if MARKER.match(line):
            return None
        if FAILURE.search(line) and not TITLE.match(line):
            return line.strip()
    return None


def point_failures(deck, folder):
    """Map each failed point to its reason, from the exit code, the log and the plots."""
    points = range(deck.points)
    meta_path = folder / "meta.json"
    if not meta_path.exists():
        return {point: "no run record" for point in points}, {}
    try:
        status = json.loads(meta_path.read_text())["exit"]
    except (ValueError, TypeError, KeyError) as error:
        return {point: f"run record {meta_path} is unreadable ({error!r})" for point in points}, {}
    if status != 0:
        return {point: f"ngspice exited with {status}" for point in points}, {}
    log = folder / "ngspice.log"
    early = _deck_failure(log)
    if early:
        return {point: f"log: {early}" for point in points}, {}

    failures = {}
    current = None
    for line in log.read_text(errors="replace").splitlines():
        marker = MARKER.match(line)
        if marker:
            current = int(marker.group(1))
        elif current is not None and FAILURE.search(line) and not TITLE.match(line) and current not in failures:
            failures[current] = f"log: {line.strip()}"

    try:
        plots = raw.read(folder / "deck.raw")
    except (raw.RawError, FileNotFoundError) as error:
        return {point: f"raw file: {error}" for point in points}, {}

    by_point = {}
    expected = 0
    for plot in plots:
        if "point" not in plot.names:
            return {point: "a plot carries no point index" for point in points}, {}
        index = plot["point"]
        number = int(round(float(index[0].real)))
        if not (index == index[0]).all():
            failures.setdefault(number, "point index is not constant")
        if number != expected:
            failures.setdefault(number, f"plot out of order (expected point {expected})")
        expected = number + 1
        by_point[number] = plot
    for point in points:
        if point not in by_point:
            failures.setdefault(point, "plot missing")
            continue
        stop = deck.stops[point]
        if stop is not None:
            end = float(by_point[point]["time"][-1].real)
            if end < stop * (1 - 1e-9):
                failures.setdefault(point, f"plot ends at {end:.4g} s before its stop time {stop:.4g} s")
    return failures, by_point


@dataclass
class Cost:
    cpu: float      # s
    points: int
    group: str
    when: float     # the run record's time stamp

    @property
    def rate(self):
        return self.cpu / self.points


def logged_costs(cache_dir):
    """The CPU time of the last complete run of each deck name that the cache holds."""
    found = {}
    for meta in Path(cache_dir).glob("*/meta.json"):
        try:
            record = json.loads(meta.read_text())
        except (OSError, ValueError) as error:
            raise RunError(f"run record {meta} is unreadable ({error})") from None
        if not isinstance(record, dict) or "name" not in record:
            continue
        try:
            cost = Cost(float(record["cpu"]), int(record["points"]), str(record["group"]), meta.stat().st_mtime)
        except (KeyError, TypeError, ValueError) as error:
            raise RunError(f"run record {meta} is garbled ({error!r})") from None
        if cost.points < 1 or not cost.cpu >= 0:
            raise RunError(f"run record {meta} holds {cost.points} points and {cost.cpu} s")
        name = record["name"]
        if name not in found or cost.when > found[name].when:
            found[name] = cost
    return found


def expected_cpu(decks, logged, rates=None):
    """Expected CPU seconds of each deck: its own last run, else its group's logged cost a point,
    else the measured rate that rates gives its group, else the median of those known, in turn."""
    by_group = {}
    for cost in logged.values():
        total = by_group.setdefault(cost.group, [0.0, 0])
        total[0] += cost.cpu
        total[1] += cost.points
    group_rates = {group: cpu / points for group, (cpu, points) in by_group.items() if group}
    known = list(group_rates.values()) + list((rates or {}).values())
    fallback = float(sorted(known)[len(known) // 2]) if known else 1.0
    found = []
    for deck in decks:
        if deck.name in logged:
            found.append(logged[deck.name].rate * deck.points)
        elif deck.group in group_rates:
            found.append(group_rates[deck.group] * deck.points)
        elif rates and deck.group in rates:
            found.append(rates[deck.group] * deck.points)
        else:
            found.append(fallback * deck.points)
    return found


def start_order(items, cache_dir, rates=None):
    """(key, deck) pairs in falling order of expected CPU time, equal ones in their given order."""
    costs = expected_cpu([deck for _, deck in items], logged_costs(cache_dir), rates)
    return [items[index] for index in sorted(range(len(items)), key=lambda index: -costs[index])]


def run_decks(decks, jobs, build, label="", rates=None):
    """Run every deck that is not cached yet, and return one Result each, in order.

    The decks to run start in falling order of their expected CPU time, so that the longest do
    not start last and run alone while the other workers idle; rates maps a deck group to its
    measured CPU seconds a point, for groups that the cache has no run of.
    """
    build = Path(build)
    cache_dir = build / "cache"
    run_root = build / "run"
    cache_dir.mkdir(parents=True, exist_ok=True)
    tally = Tally(decks=len(decks), points=sum(d.points for d in decks))
    keys = [cache_key(deck) for deck in decks]
    cpu = {}
    todo = {}
    for deck, key in zip(decks, keys):
        if not (cache_dir / key / "meta.json").exists() and key not in todo:
            todo[key] = deck
    if len(todo) > 1:
        todo = dict(start_order(list(todo.items()), cache_dir, rates))

    started = time.monotonic()
    done_decks = len(decks) - sum(1 for d, k in zip(decks, keys) if k in todo)
    done_points = sum(d.points for d, k in zip(decks, keys) if k not in todo)
    progress = Progress(label, tally)
    progress.show(done_decks, done_points)
    if todo:
        _clear_stale(run_root)
        context = multiprocessing.get_context("fork")
        with concurrent.futures.ProcessPoolExecutor(max_workers=jobs, mp_context=context) as pool:
            futures = {pool.submit(_simulate, deck.text, key, str(cache_dir), str(run_root),
                                   {"name": deck.name, "group": deck.group, "points": deck.points}): key
                       for key, deck in todo.items()}
            pending = set(futures)
            while pending:
                finished, pending = concurrent.futures.wait(pending, timeout=PROGRESS_PERIOD,
                                                            return_when=concurrent.futures.FIRST_COMPLETED)
                for future in finished:
                    outcome = future.result()
                    key = outcome["key"]
                    cpu[key] = outcome["cpu"]
                    tally.ngspice_cpu += outcome["cpu"]
                    tally.worker_cpu += outcome["python_cpu"]
                    tally.simulated_points += todo[key].points
                    done_decks += 1
                    done_points += todo[key].points
                progress.show(done_decks, done_points + (_points_reached(run_root) if pending else 0))
    tally.wall = time.monotonic() - started
    progress.close()

    results = []
    for deck, key in zip(decks, keys):
        folder = cache_dir / key
        if not folder.exists():
            folder = cache_dir / "failed" / key
        failures, plots = point_failures(deck, folder)
        results.append(Result(deck, key, folder, cpu.get(key, 0.0), key in todo, plots, failures))
    return results, tally


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def _clear_stale(run_root):
    """Remove the run folders of workers that are gone, so that their logs are not counted."""
    for folder in Path(run_root).glob("worker-*"):
        pid = folder.name.removeprefix("worker-")
        if not pid.isdigit() or not _alive(int(pid)):
            shutil.rmtree(folder, ignore_errors=True)


def _points_reached(run_root):
    """Points that the decks still running have started, from the markers in their logs."""
    reached = 0
    for log in Path(run_root).glob("worker-*/ngspice.log"):
        try:
            text = log.read_text(errors="replace")
        except OSError:
            continue
        reached += sum(1 for line in text.splitlines() if MARKER.match(line))
    return reached


class Progress:
    def __init__(self, label, tally):
        self.label = label
        self.tally = tally
        self.tty = sys.stderr.isatty()
        self.last = ""
        self.points = 0
        self.printed = 0
        self.decks = None

    def show(self, decks, points):
        # a worker clears its folder when it starts a deck, so a look can miss points it counted
        # before, and the count is held from going back
        points = min(max(points, self.points), self.tally.points)
        self.points = points
        line = (f"{self.label}decks {decks}/{self.tally.decks}  points {points}/{self.tally.points}"
                f"  ngspice cpu {self.tally.ngspice_cpu:.1f} s")
        if line == self.last:
            return
        # a log file gets a line a deck or a twentieth of the points, a terminal every change
        if not self.tty and decks == self.decks and points - self.printed < self.tally.points / 20:
            return
        self.last, self.decks, self.printed = line, decks, points
        if self.tty:
            print("\r" + line, end="", file=sys.stderr, flush=True)
        else:
            print(line, file=sys.stderr, flush=True)

    def close(self):
        if self.tty:
            print(file=sys.stderr)

import json
import os
import shutil
from pathlib import Path

import pytest

from rejoule.spice import run

CASES = Path(__file__).parent / "cases"
STOP = 3e-9
POINTS = {"run_rejected": 1}


def case_deck(name, stops=None):
    if stops is None:
        stops = [STOP] * POINTS.get(name, 3)
    return run.Deck(name, (CASES / f"{name}.sp").read_text(), stops)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    decks = [case_deck(path.stem) for path in sorted(CASES.glob("run_*.sp"))]
    results, _ = run.run_decks(decks, 2, tmp_path_factory.mktemp("build"))
    return {result.deck.name: result for result in results}


def copy_run(result, tmp_path):
    folder = tmp_path / "copy"
    shutil.copytree(result.folder, folder)
    return folder


def end_time(plot):
    return float(plot["time"][-1].real)


# points of one deck

def test_abort_fails_that_point_alone(cases):
    result = cases["run_abort_one_point"]
    assert result.folder.parent.name == "cache"
    assert list(result.failures) == [1]
    assert "Timestep too small" in result.failures[1]
    assert end_time(result.plots[1]) == pytest.approx(0.5e-9, rel=1e-3)
    assert end_time(result.plot(0)) >= STOP
    assert end_time(result.plot(2)) >= STOP
    with pytest.raises(run.RunError, match="run_abort_one_point point 1: log: .*Timestep too small"):
        result.plot(1)


def test_short_plot_fails_without_a_log_line(cases, tmp_path):
    folder = copy_run(cases["run_abort_one_point"], tmp_path)
    log = folder / "ngspice.log"
    lines = log.read_text().splitlines()
    log.write_text("\n".join(line for line in lines if not run.FAILURE.search(line)) + "\n")

    failures, plots = run.point_failures(case_deck("run_abort_one_point"), folder)
    assert list(failures) == [1]
    assert failures[1].startswith("plot ends at 5e-10 s before its stop time 3e-09 s")
    assert sorted(plots) == [0, 1, 2]


def test_fault_inside_a_point(cases):
    result = cases["run_fault_in_point"]
    assert result.failures == {1: 'log: Error: RHS "nosuchvector * 2" invalid'}


def test_plot_missing(cases):
    result = cases["run_skip_point"]
    assert result.failures == {2: "plot missing"}
    assert sorted(result.plots) == [0, 1]


def test_plots_out_of_order(cases):
    assert cases["run_out_of_order"].failures == {
        2: "plot out of order (expected point 1)",
        1: "plot out of order (expected point 3)",
    }


def test_point_index_not_constant(cases):
    assert cases["run_index_drift"].failures == {1: "point index is not constant"}


def test_stop_time_limit(cases):
    # a plot may end short of its stop time by a relative 1e-9
    stops = [STOP, STOP * (1 + 0.5e-9), STOP * (1 + 2e-9)]
    failures, _ = run.point_failures(case_deck("run_clean", stops), cases["run_clean"].folder)
    assert list(failures) == [2]
    assert "before its stop time" in failures[2]


# whole decks

def test_rejected_deck(cases):
    result = cases["run_rejected"]
    assert result.failures == {0: "ngspice exited with 1"}
    assert result.folder.parent.name == "failed"
    assert not (result.folder.parents[1] / result.key).exists()


def test_fault_before_the_first_point(cases):
    result = cases["run_fault_before_points"]
    assert json.loads((result.folder / "meta.json").read_text())["exit"] == 0
    assert (result.folder / "deck.raw").exists()
    assert result.failures == {point: 'log: Error: RHS "nosuchvector * 2" invalid' for point in range(3)}
    assert result.plots == {}
    assert result.folder.parent.name == "failed"
    assert not (result.folder.parents[1] / result.key).exists()


def test_truncated_raw(cases, tmp_path):
    folder = copy_run(cases["run_clean"], tmp_path)
    raw_path = folder / "deck.raw"
    content = raw_path.read_bytes()
    raw_path.write_bytes(content[:len(content) * 5 // 6])

    failures, plots = run.point_failures(case_deck("run_clean"), folder)
    assert plots == {}
    assert sorted(failures) == [0, 1, 2]
    for reason in failures.values():
        assert reason.startswith(f"raw file: {raw_path}: byte ")
        assert "plot 3: data needs" in reason


def test_missing_and_garbled_run_files(cases, tmp_path):
    deck = case_deck("run_clean")
    folder = copy_run(cases["run_clean"], tmp_path)

    (folder / "ngspice.log").unlink()
    assert run.point_failures(deck, folder)[0] == {point: "log: no ngspice log" for point in range(3)}

    (folder / "meta.json").write_text('{"exit": ')
    failures, _ = run.point_failures(deck, folder)
    assert sorted(failures) == [0, 1, 2]
    assert failures[0].startswith(f"run record {folder / 'meta.json'} is unreadable")

    (folder / "meta.json").unlink()
    assert run.point_failures(deck, folder)[0] == {point: "no run record" for point in range(3)}


# cache

def test_second_run_simulates_nothing(tmp_path):
    decks = [case_deck("run_clean"), case_deck("run_abort_one_point")]
    build = tmp_path / "build"
    first, tally = run.run_decks(decks, 2, build)
    assert tally.simulated_points == 6
    assert [result.simulated for result in first] == [True, True]

    second, tally = run.run_decks(decks, 2, build)
    assert tally.simulated_points == 0
    assert [result.simulated for result in second] == [False, False]
    assert [result.folder for result in second] == [result.folder for result in first]
    assert [result.failures for result in second] == [{}, first[1].failures]

    cache = build / "cache"
    assert sorted(path.name for path in cache.iterdir()) == sorted(result.key for result in first)
    assert sorted(path.name for path in first[0].folder.iterdir()) == [
        "deck.raw", "deck.sp", "meta.json", "ngspice.log"]


def test_failed_deck_is_run_again(tmp_path):
    deck = case_deck("run_rejected")
    build = tmp_path / "build"
    for _ in range(2):
        (result,), tally = run.run_decks([deck], 2, build)
        assert result.simulated and tally.simulated_points == 1
    assert result.folder == build / "cache" / "failed" / result.key
    assert [path.name for path in (build / "cache").iterdir()] == ["failed"]


def test_cache_key_follows_the_deck_text():
    deck = case_deck("run_clean")
    renamed = run.Deck("other", deck.text, [STOP])
    edited = run.Deck(deck.name, deck.text.replace("c1 y 0 100f", "c1 y 0 101f"), deck.stops)
    assert run.cache_key(renamed) == run.cache_key(deck)
    assert run.cache_key(edited) != run.cache_key(deck)


# compose values

def test_spice_numbers():
    assert run.spice_numbers([0.1 + 0.2, 18.6e-12, 0.0, 1 + 0.5e-9]) == "0.3 1.86e-11 0 1"
    with pytest.raises(run.RunError, match="1.0000005e-09"):
        run.spice_numbers([1e-9, 1.0000005e-9])
    with pytest.raises(run.RunError, match="1.000000002"):
        run.spice_numbers([1 + 2e-9])


def test_title_words_are_not_failures(tmp_path):
    clean = case_deck("run_clean")
    lines = clean.text.splitlines()
    text = "\n".join(["* rejoule error title, aborted, timestep too small"] + lines[1:]) + "\n"
    (result,), _ = run.run_decks([run.Deck("title", text, clean.stops)], 2, tmp_path / "build")
    assert result.failures == {}


def test_progress_counts_points_reached(tmp_path):
    running = tmp_path / f"worker-{os.getpid()}"
    running.mkdir()
    (running / "ngspice.log").write_text("Circuit: x\nrejoule point 0\nsome line\nrejoule point 1\nrejoule point 2\n")
    gone = tmp_path / "worker-999999999"
    gone.mkdir()
    (gone / "ngspice.log").write_text("rejoule point 0\nrejoule point 1\n")
    assert run._points_reached(tmp_path) == 5
    run._clear_stale(tmp_path)
    assert not gone.exists() and running.exists()
    assert run._points_reached(tmp_path) == 3


def test_progress_never_goes_back(capsys):
    tally = run.Tally(decks=2, points=100)
    progress = run.Progress("test: ", tally)
    progress.tty = False
    progress.show(0, 40)
    progress.show(0, 30)
    progress.show(1, 120)
    lines = capsys.readouterr().err.splitlines()
    assert lines == ["test: decks 0/2  points 40/100  ngspice cpu 0.0 s",
                     "test: decks 1/2  points 100/100  ngspice cpu 0.0 s"]


# start order of the decks to run

def logged(tmp_path, runs):
    """A cache folder with a run record for each (name, group, points, cpu, age in seconds)."""
    cache = tmp_path / "cache"
    for number, (name, group, points, cpu, age) in enumerate(runs):
        folder = cache / f"key{number}"
        folder.mkdir(parents=True)
        meta = folder / "meta.json"
        meta.write_text(json.dumps({"exit": 0, "cpu": cpu, "name": name, "group": group, "points": points}))
        os.utime(meta, (1e9 - age, 1e9 - age))
    return cache


def deck(name, points, group=""):
    return run.Deck(name, "", [None] * points, group)


def test_run_records_keep_name_group_and_points(tmp_path):
    build = tmp_path / "build"
    clean = case_deck("run_clean")
    (result,), _ = run.run_decks([run.Deck("corner/cell/clean", clean.text, clean.stops, "cell/arc")], 1, build)
    record = json.loads((result.folder / "meta.json").read_text())
    assert (record["name"], record["group"], record["points"]) == ("corner/cell/clean", "cell/arc", 3)
    assert run.logged_costs(build / "cache")["corner/cell/clean"].points == 3


def test_longest_expected_deck_starts_first(tmp_path):
    # own last run, then the group's logged cost a point, then the committed rate, then the median
    cache = logged(tmp_path, [("own", "a/arc", 10, 50.0, 0), ("other", "b/arc", 100, 10.0, 0)])
    decks = [deck("b_new", 100, "b/arc"), deck("own", 20, "a/arc"), deck("c_new", 100, "c/tristate"),
             deck("d_new", 100, "d/hidden")]
    # expected: b_new 100 * 0.1 = 10, own 20 * 5 = 100, c_new 100 * 3 = 300, d_new 100 * median(0.1, 3) = 300
    assert run.expected_cpu(decks, run.logged_costs(cache), {"c/tristate": 3.0}) == pytest.approx([10, 100, 300, 300])
    order = run.start_order([(d.name, d) for d in decks], cache, {"c/tristate": 3.0})
    assert [name for name, _ in order] == ["c_new", "d_new", "own", "b_new"]


@pytest.mark.parametrize("first, second", [(10.0, 20.0), (20.0, 10.0)])
def test_start_order_in_both_orders(tmp_path, first, second):
    cache = logged(tmp_path, [("x", "g/arc", 10, first, 0), ("y", "g/arc", 10, second, 0)])
    order = run.start_order([("x", deck("x", 10, "g/arc")), ("y", deck("y", 10, "g/arc"))], cache)
    assert [name for name, _ in order] == (["y", "x"] if second > first else ["x", "y"])


def test_newest_run_of_a_deck_counts(tmp_path):
    cache = logged(tmp_path, [("x", "g/arc", 10, 5.0, 100), ("x", "g/arc", 10, 50.0, 10)])
    assert run.logged_costs(cache)["x"].cpu == 50.0
    cache = logged(tmp_path / "other", [("x", "g/arc", 10, 5.0, 10), ("x", "g/arc", 10, 50.0, 100)])
    assert run.logged_costs(cache)["x"].cpu == 5.0


def test_without_any_cost_the_most_points_start_first(tmp_path):
    order = run.start_order([("a", deck("a", 5)), ("b", deck("b", 50)), ("c", deck("c", 5))], tmp_path / "none")
    assert [name for name, _ in order] == ["b", "a", "c"]


@pytest.mark.parametrize("text, says", [
    ("{not json", "unreadable"),
    (json.dumps({"exit": 0, "cpu": "fast", "name": "x", "group": "g", "points": 3}), "garbled"),
    (json.dumps({"exit": 0, "cpu": 1.0, "name": "x", "group": "g"}), "garbled"),
    (json.dumps({"exit": 0, "cpu": 1.0, "name": "x", "group": "g", "points": 0}), "0 points"),
])
def test_garbled_run_record_fails_the_order(tmp_path, text, says):
    folder = tmp_path / "cache" / "key"
    folder.mkdir(parents=True)
    (folder / "meta.json").write_text(text)
    with pytest.raises(run.RunError, match=says):
        run.start_order([("a", deck("a", 5)), ("b", deck("b", 6))], tmp_path / "cache")


def test_record_of_an_older_run_without_a_name_is_passed_over(tmp_path):
    folder = tmp_path / "cache" / "key"
    folder.mkdir(parents=True)
    (folder / "meta.json").write_text(json.dumps({"exit": 0, "cpu": 1.0}))
    assert run.logged_costs(tmp_path / "cache") == {}

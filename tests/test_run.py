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

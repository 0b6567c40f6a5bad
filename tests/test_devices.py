import math
from pathlib import Path

import numpy as np
import pytest

from rejoule.checks import bench
from rejoule.devices import fits, flow, leakage, playback, records, sweeps
from rejoule.devices.sweeps import Device, DeviceError, Table
from rejoule.spice import run

TYPICAL = sweeps.DeviceCorner("mos_tt", 25.0, 1.2)
REFERENCE = {"n": Device("sg13_lv_nmos", 1e-6, 0.13e-6, 1), "p": Device("sg13_lv_pmos", 1e-6, 0.13e-6, 1)}


# corners and devices

def test_device_corners_from_the_kit():
    names = [corner.name for corner in sweeps.device_corners()]
    assert names[:5] == ["mos_tt_25C", "mos_ss_25C", "mos_ff_25C", "mos_sf_25C", "mos_fs_25C"]
    assert set(names[5:]) == {"mos_ss_125C", "mos_ff_m40C"}
    assert not any(name.endswith(("_mismatch", "_stat")) or "mismatch" in name or "stat" in name for name in names)
    assert all(corner.vdd == 1.2 for corner in sweeps.device_corners())


def test_unknown_device_corner_is_refused():
    with pytest.raises(DeviceError, match="mos_tt_25C"):
        sweeps.device_corner("nokit_tt_25C")


def test_liberty_corner_of_an_unknown_process_is_refused(tmp_path):
    for name in ("typ_1p20V_25C", "nokit_1p20V_25C"):
        (tmp_path / f"sg13g2_stdcell_{name}.lib").write_text("")
    with pytest.raises(DeviceError, match="nokit"):
        sweeps.device_corners(liberty_folder=tmp_path)


def test_devices_take_the_widths_of_inv_1():
    names = [device.name for device in sweeps.devices()]
    assert names == ["sg13_lv_nmos_w1p00_l0p13", "sg13_lv_pmos_w1p00_l0p13",
                     "sg13_lv_nmos_w0p74_l0p13", "sg13_lv_pmos_w1p12_l0p13"]


# table files

def _table():
    vgs = np.array([0.0, 0.5, 1.0])
    vds = np.array([0.0, 0.6, 1.2])
    current = np.array([[0.0, 1e-11, 2e-11], [0.0, 1e-6, 2e-6], [0.0, 3e-4, 4e-4]])
    return Table(REFERENCE["n"], "mos_tt_25C", 25.0, 1.2, vgs, vds, current)


def test_table_reads_back(tmp_path):
    path = tmp_path / "t.table"
    sweeps.write_table(path, _table())
    back = sweeps.read_table(path)
    assert back.device == REFERENCE["n"] and back.corner == "mos_tt_25C" and back.vdd == 1.2
    assert np.array_equal(back.vgs, _table().vgs) and np.array_equal(back.vds, _table().vds)
    assert np.allclose(back.current, _table().current, rtol=1e-9, atol=0)
    assert back.at(0.5, 1.2) == pytest.approx(2e-6)


def _damaged(tmp_path, change):
    path = tmp_path / "t.table"
    sweeps.write_table(path, _table())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "ends inside the table"),
    (lambda lines: lines[:-1] + [lines[-1].replace("4.000000000e-04", "4.0e-04x")], "not a number"),
    (lambda lines: lines + ["1 2 3"], "past the table"),
    (lambda lines: lines[1:], "not a rejoule Id table"),
    (lambda lines: [lines[0].replace(" vdd=1.2", "")] + lines[1:], "lacks vdd"),
    (lambda lines: lines[:-1] + [lines[-1].replace("4.000000000e-04", "nan")], "not finite"),
    (lambda lines: [line.replace("0 0.6 1.2", "0 1.2 0.6") for line in lines], "do not rise"),
    (lambda lines: [line.replace("0 0.5 1", "0.1 0.5 1") for line in lines], "do not start at 0"),
    (lambda lines: [lines[0].replace("sg13_lv_nmos", "nokit_nmos")] + lines[1:], "is not one of"),
])
def test_damaged_table_fails(tmp_path, change, message):
    with pytest.raises(DeviceError, match=message):
        sweeps.read_table(_damaged(tmp_path, change))


def test_missing_table_fails(tmp_path):
    with pytest.raises(DeviceError, match="no Id table"):
        sweeps.read_table(tmp_path / "none.table")


def test_table_lookup_off_its_axes_fails():
    with pytest.raises(DeviceError, match="not on the table's axis"):
        _table().at(0.25, 1.2)


# worst of several

def _errors(first, second):
    errors = playback.Errors()
    errors.delay = {"rise": (100e-12, 100e-12 * (1 + first)), "fall": (100e-12, 100e-12 * (1 + second))}
    errors.energy = {"rise": (10e-15, 10e-15 * (1 + first)), "fall": (10e-15, 10e-15 * (1 + second))}
    errors.crowbar = (1e-5, 1e-5)
    errors.current = {"n": (first, 0, 0, 0, 0), "p": (second, 0, 0, 0, 0)}
    return errors


@pytest.mark.parametrize("first, second", [(0.01, 0.04), (0.04, 0.01)])
def test_playback_takes_the_worst_edge(first, second):
    excesses = _errors(first, second).excesses()
    assert excesses["delay"] == pytest.approx(0.04 / playback.SHARE)
    assert excesses["energy"] == pytest.approx(0.04 / playback.SHARE)
    assert excesses["current"] == pytest.approx(0.04)


@pytest.mark.parametrize("share, floor, expected", [(0.049, 0, 0.98), (0.051, 0, 1.02)])
def test_playback_bound_just_either_side(share, floor, expected):
    assert playback.excess(100e-12 * (1 + share), 100e-12, playback.DELAY_FLOOR) == pytest.approx(expected)
    # under 40 ps the 2 ps floor is the bound
    assert playback.excess(20e-12 + 2.1e-12, 20e-12, playback.DELAY_FLOOR) == pytest.approx(1.05)


def _record(error, listed=False):
    record = records.Record(table=None, floor=None, fits={}, slope=fits.Fit("slope", listed=listed))
    record.slope_error = error
    return record


@pytest.mark.parametrize("errors", [(0.001, 0.015), (0.015, 0.001)])
def test_slope_invariant_takes_the_worst_device(errors):
    result = flow.CornerResult(TYPICAL, records={"a": _record(errors[0]), "b": _record(errors[1])})
    assert result.slope_error == 0.015


def test_slope_invariant_with_a_missing_device_is_not_a_number():
    result = flow.CornerResult(TYPICAL, records={"a": _record(0.001), "b": _record(math.nan)})
    assert math.isnan(result.slope_error)
    assert math.isnan(flow.CornerResult(TYPICAL).slope_error)


def test_slope_invariant_leaves_out_a_listed_window():
    result = flow.CornerResult(TYPICAL, records={"a": _record(0.001), "b": _record(math.nan, listed=True)})
    assert result.slope_error == 0.001
    only = flow.CornerResult(TYPICAL, records={"b": _record(math.nan, listed=True)})
    assert math.isnan(only.slope_error)


# playback measurements

def test_switching_threshold():
    vin = np.array([0.0, 0.4, 0.8, 1.2])
    assert playback.switching_threshold(vin, np.array([1.2, 1.0, 0.2, 0.0])) == pytest.approx(0.6)
    with pytest.raises(DeviceError):
        playback.switching_threshold(vin, vin + 0.1)


# second opinions, by separate ngspice runs

@pytest.fixture(scope="module")
def typical_tables(tmp_path_factory):
    build = tmp_path_factory.mktemp("devices")
    corner = sweeps.device_corner("mos_tt_25C")
    tables, _ = sweeps.sweep(corner, corner.models, 2, build, list(REFERENCE.values()))
    return {device.polarity: tables[device.name] for device in REFERENCE.values()}, build


def test_id_table_entry_against_an_op(typical_tables, deck_figures, tmp_path):
    tables, _ = typical_tables
    second = deck_figures("second_id_op.sp", tmp_path / "op")["second"]
    ours = {polarity: tables[polarity].at(0.6, 1.2) for polarity in "np"}
    numbers = f"table {ours}, .op {second}"
    assert ours["n"] == pytest.approx(second["id_n"], rel=1e-4), numbers
    assert ours["p"] == pytest.approx(second["id_p"], rel=1e-4), numbers
    # the two devices differ by more than the tolerance, so a swap would be caught
    assert ours["n"] != pytest.approx(second["id_p"], rel=0.1), numbers


def test_fits_by_hand_from_two_table_points(typical_tables, tmp_path):
    tables, build = typical_tables
    table = tables["n"]
    corner = sweeps.device_corner("mos_tt_25C")
    floors, _ = flow.floors(corner, corner.models, 2, build, [REFERENCE["n"]])
    record = records.fit_table(table, floors[REFERENCE["n"].name], fits.corner_voltages())
    alpha = record.fits["alpha_power"].values
    low, high = 0.8, 1.4
    ratio = table.at(high, high) / table.at(low, low)
    alpha_hand = math.log(ratio) / math.log((high - alpha["vt"]) / (low - alpha["vt"]))
    root = ratio ** (1 / alpha["alpha"])
    vt_hand = (root * low - high) / (root - 1)
    assert alpha_hand == pytest.approx(alpha["alpha"], rel=0.1)
    assert vt_hand == pytest.approx(alpha["vt"], abs=0.05)

    # S by hand from the ends of the slope's window, and n from that S
    slope = record.slope
    first, last = slope.extra["vgs_low"], slope.extra["vgs_high"]
    decades = math.log10(table.at(last, table.vdd) / table.at(first, table.vdd))
    s_hand = 1000 * (last - first) / decades
    n_hand = s_hand / (1000 * sweeps.thermal_voltage(table.temp) * math.log(10))
    assert s_hand == pytest.approx(slope.values["s"], rel=0.03)
    assert n_hand == pytest.approx(record.fits["subthreshold"].values["n"], rel=0.03)

    # the record with drain by hand at Vgs 1.0 V, saturated at Vds 0.9 V and VDD, against the table;
    # lambda is fitted over every gate voltage, so the local rise between two points is no check of it
    drain = record.fits["alpha_drain"]
    values = drain.values
    overdrive = 1.0 - values["vt"]
    assert values["kv"] * overdrive ** (values["alpha"] / 2) < 0.9
    for vds in (0.9, 1.2):
        hand = values["k"] * overdrive ** values["alpha"] * (1 + values["lambda"] * vds)
        assert hand == pytest.approx(table.at(1.0, vds), rel=drain.worst / 100)
    assert table.at(1.0, 1.2) > table.at(1.0, 0.9) and values["lambda"] > 0


def test_stack_factor_against_a_load_line(typical_tables, deck_figures, tmp_path):
    _, build = typical_tables
    corner = sweeps.device_corner("mos_tt_25C")
    deck = leakage.stack_deck(REFERENCE["n"], corner.name, corner.models, corner.vdd)
    (result,), _ = run.run_decks([deck], 1, build)
    measured = leakage.stack_measured(result)
    second = deck_figures("second_stack_loadline.sp", tmp_path / "stack")["second"]
    assert measured.factor == pytest.approx(second["stack_factor"], rel=0.01)
    assert measured.middle == pytest.approx(second["stack_middle"], abs=1e-4)
    assert measured.channel_factor > measured.factor


@pytest.mark.parametrize("error, passes", [(0.99e-4, True), (1.01e-4, False), (math.nan, False)])
def test_table_against_op_limit(error, passes):
    if passes:
        sweeps.check_op({"a": 0.0, "b": error})
    else:
        with pytest.raises(DeviceError, match="b"):
            sweeps.check_op({"a": 0.0, "b": error})


def test_tables_hold_the_first_interval_points(typical_tables):
    tables, _ = typical_tables
    for table in tables.values():
        assert np.allclose(table.vds[:11], np.arange(11) * sweeps.FINE_STEP)
        assert np.allclose(np.diff(table.vds[10:]), sweeps.VDS_STEP)
        # without the added points the first interval would miss the Id bound
        assert flow.coarse_error(table) > 1


# signoff's corner for a device bench

def _environ(tmp_path, **changes):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    environ = {"SIGNOFF_CORNER": "mos_ss_125C", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.2",
               "SIGNOFF_TEMP": "125", "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
               "SIGNOFF_DIR": str(tmp_path)}
    environ.update(changes)
    return {key: value for key, value in environ.items() if value is not None}


def test_device_bench_takes_signoffs_corner(tmp_path):
    found = flow.device_environment(_environ(tmp_path))
    assert found.corner.name == "mos_ss_125C" and found.corner.temp == 125


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_PROCESS": None}, "SIGNOFF_PROCESS not set"),
    ({"SIGNOFF_PROCESS": "ff"}, "needs section mos_ss"),
    ({"SIGNOFF_TEMP": "25"}, "SIGNOFF_TEMP"),
    ({"SIGNOFF_VDD": "1.08"}, "SIGNOFF_VDD"),
    ({"SIGNOFF_VDD": "high"}, "not a number"),
    ({"SIGNOFF_CORNER": "nokit_ss_125C"}, "not a device corner"),
    ({"SIGNOFF_HEADER": "/nonexistent/header.spice"}, "does not exist"),
])
def test_device_bench_refuses_a_wrong_corner(tmp_path, changes, message):
    with pytest.raises(bench.GateError, match=message):
        flow.device_environment(_environ(tmp_path, **changes))


@pytest.mark.parametrize("slope, op, playback_share, misses", [
    (0.0199, 0.99e-4, 0.049, 0),
    (0.0201, 0.99e-4, 0.049, 1),
    (0.0199, 1.01e-4, 0.049, 1),
    (0.0199, 0.99e-4, 0.051, 2),
])
def test_judge_names_every_miss_of_a_corner(slope, op, playback_share, misses):
    result = flow.CornerResult(TYPICAL, records={"a": _record(slope)}, op_errors={"a": op})
    result.played = _errors(0.0, playback_share)
    found = flow.judge(result)
    # a playback share past 5% misses both the delay and the energy bound
    assert len(found) == misses, found


def test_fits_report_covers_every_state_of_the_committed_library():
    root = Path(__file__).resolve().parents[1]
    library_path = root / "liberty" / "rejoule_sg13g2_typ_1p20V_25C.lib"
    report = (root / "reports" / "fits.md").read_text()
    _, section = report.split("## Leakage of the cells from the records")
    assert str(library_path.relative_to(root)) in section
    reported = {tuple(column.strip() for column in line.split("|")[1:3])
                for line in section.splitlines() if line.startswith("| sg13g2_")}
    library = bench.read_library(library_path)
    written = {(bench.text(cell.args[0]), bench.text(leakage.get("when")))
               for cell in library.get_groups("cell") for leakage in cell.get_groups("leakage_power")}
    assert reported == written

from pathlib import Path

import pytest

from rejoule.liberty import kit

CASES = Path(__file__).parent / "cases"


def line_of(path, text):
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if text in line:
            return number
    raise AssertionError(f"{text!r} not in {path}")


def fails(call, *args, where, **kwargs):
    with pytest.raises(kit.KitError) as caught:
        call(*args, **kwargs)
    message = str(caught.value)
    assert where in message
    return message


# kit root

def test_kit_root_needs_pdk_root(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    fails(kit.kit_root, where="PDK_ROOT")

    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    fails(kit.kit_root, where=f"{tmp_path / 'ihp-sg13g2'}: ")


def test_spiceinit_is_shipped():
    assert kit.spiceinit().name == ".spiceinit"


# model corners

def test_model_corners_of_kit():
    assert kit.model_corners() == ["mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"]


def test_model_corners_of_case():
    assert kit.model_corners(CASES / "kit_corners.lib") == ["mos_tt", "mos_ss", "mos_sf"]


def test_model_corners_missing_and_garbled():
    fails(kit.model_corners, CASES / "kit_nosuch.lib", where="kit_nosuch.lib: file not found")
    message = fails(kit.model_corners, CASES / "kit_corners_open.lib", where="kit_corners_open.lib:5:")
    assert "mos_tt (line 2)" in message


def test_process_table_follows_kit_naming():
    text = (kit.kit_root() / "libs.tech/ngspice/models/cornerMOSlv.lib").read_text()
    assert "typical mean=tt, worst case=ss, best case=ff" in text
    assert kit.PROCESS == {"typ": "tt", "slow": "ss", "fast": "ff"}


# liberty corners

def test_liberty_corners():
    assert kit.liberty_corners() == [
        "fast_1p32V_m40C", "fast_1p65V_m40C", "slow_1p08V_125C",
        "slow_1p35V_125C", "typ_1p20V_25C", "typ_1p50V_25C",
    ]


def test_typ_header():
    corner = kit.corner("typ_1p20V_25C")
    assert corner.section == "mos_tt"
    assert corner.vdd == 1.2
    assert corner.temp == 25
    assert corner.lib_path.name == "sg13g2_stdcell_typ_1p20V_25C.lib"

    for edge in ("rise", "fall"):
        assert corner.thresholds[f"input_threshold_pct_{edge}"] == 50
        assert corner.thresholds[f"output_threshold_pct_{edge}"] == 50
        assert corner.thresholds[f"slew_lower_threshold_pct_{edge}"] == 20
        assert corner.thresholds[f"slew_upper_threshold_pct_{edge}"] == 80
    assert corner.thresholds["slew_derate_from_library"] == 1

    assert corner.units == {
        "time": "ns", "capacitance": "pF", "leakage_power": "pW",
        "voltage": "V", "current": "uA", "resistance": "kohm",
    }
    assert corner.scales["time"] == 1e-9
    assert corner.scales["capacitance"] == 1e-12

    assert corner.header["nom_voltage"] == "1.2"
    assert corner.header["time_unit"] == '"1ns"'
    assert list(corner.header)[:2] == ["comment", "date"]
    assert corner.operating_conditions == (
        "sg13g2_stdcell_typ_1p20V_25C",
        {"process": "1", "temperature": "25", "voltage": "1.2"},
    )


def test_every_shipped_corner_has_a_section():
    sections = kit.model_corners()
    for name in kit.liberty_corners():
        corner = kit.corner(name)
        assert corner.section in sections
    fast = kit.corner("fast_1p32V_m40C")
    assert (fast.section, fast.vdd, fast.temp) == ("mos_ff", 1.32, -40)
    slow = kit.corner("slow_1p35V_125C")
    assert (slow.section, slow.vdd, slow.temp) == ("mos_ss", 1.35, 125)


def test_corner_from_case_header():
    corner = kit.corner("fast_1p32V_m40C", CASES / "kit_fast_1p32V_m40C.lib")
    assert (corner.section, corner.vdd, corner.temp) == ("mos_ff", 1.32, -40)
    assert corner.delay_axes == ([0.02, 0.1, 0.5], [0.001, 0.3])


@pytest.mark.parametrize("name, case, mark, words", [
    ("fast_1p32V_m40C", "kit_fast_1p32V_m40C.lib", "library (", ["mos_ff", "kit_corners.lib"]),
    ("nokit_1p20V_25C", "kit_nokit_1p20V_25C.lib", "library (", ["nokit"]),
    ("typ_1p20V_25C", "kit_no_slew_derate.lib", "library (", ["slew_derate_from_library"]),
    ("typ_1p20V_25C", "kit_no_nom_voltage.lib", "library (", ["nom_voltage"]),
    ("typ_1p20V_25C", "kit_wrong_voltage.lib", "nom_voltage", ["1.5", "1.20 V"]),
    ("typ_1p20V_25C", "kit_header_garbled.lib", "time_unit", ["time_unit"]),
    ("typ_1p50V_25C", "kit_nokit_1p20V_25C.lib", "library (", ["typ_1p50V_25C"]),
])
def test_corner_errors(name, case, mark, words):
    path = CASES / case
    message = fails(kit.corner, name, path, CASES / "kit_corners.lib",
                    where=f"{case}:{line_of(path, mark)}:")
    for word in words:
        assert word in message


def test_corner_without_delay_template():
    path = CASES / "kit_no_delay_template.lib"
    message = fails(kit.corner, "fast_1p32V_m40C", path, where=f"{path.name}:{line_of(path, 'library (')}:")
    assert "lu_table_template" in message


def test_corner_missing_header_and_bad_name():
    fails(kit.corner, "typ_1p20V_25C", CASES / "kit_nosuch.lib", where="kit_nosuch.lib: file not found")
    fails(kit.corner, "typ_1.2V_25C", where="typ_1.2V_25C")


# cell logic

def test_cell_logic_of_kit_cells():
    corner = kit.corner("typ_1p20V_25C")
    logic = kit.cell_logic(corner, "sg13g2_a21oi_1")
    assert logic.pins == {"Y": "output", "A1": "input", "A2": "input", "B1": "input"}
    assert logic.functions == {"Y": "!((A1*A2)+B1)"}
    assert line_of(corner.lib_path, "cell (sg13g2_a21oi_1)") == logic.line

    logic = kit.cell_logic("typ_1p20V_25C", "sg13g2_buf_8")
    assert logic.pins == {"X": "output", "A": "input"}
    assert logic.functions == {"X": "A"}


def test_cell_logic_of_case():
    logic = kit.cell_logic(CASES / "kit_cells.lib", "kit_nand2")
    assert logic.pins == {"Y": "output", "A": "input", "B": "input"}
    assert logic.functions == {"Y": "!(A*B)"}


@pytest.mark.parametrize("cell, mark", [
    ("kit_nodir", "cell (kit_nodir)"),
    ("kit_baddir", "sideways"),
    ("kit_open", "cell (kit_open)"),
])
def test_cell_logic_garbled(cell, mark):
    path = CASES / "kit_cells.lib"
    line = line_of(path, mark) + (1 if cell == "kit_nodir" else 0)
    fails(kit.cell_logic, path, cell, where=f"kit_cells.lib:{line}:")


def test_cell_logic_unknown_cell_and_missing_file():
    fails(kit.cell_logic, CASES / "kit_cells.lib", "kit_nor2", where="kit_cells.lib: no cell kit_nor2")
    fails(kit.cell_logic, CASES / "kit_nosuch.lib", "kit_nand2", where="kit_nosuch.lib: file not found")


# cdl netlist

def test_cdl_a21oi_1():
    cell = kit.cdl_cell("sg13g2_a21oi_1")
    assert cell.ports == ["Y", "A1", "A2", "B1", "VDD", "VSS"]
    assert cell.directions == {"A1": "I", "A2": "I", "B1": "I", "Y": "O", "VDD": "B", "VSS": "B"}
    assert len(cell.devices) == 6
    assert cell.devices[0] == (
        "MN0", "Y", "B1", "VSS", "VSS", "sg13_lv_nmos",
        {"m": "1", "w": "740.00n", "l": "130.00n", "ng": "1"},
    )

    lines = cell.subckt().splitlines()
    assert lines[0] == ".subckt sg13g2_a21oi_1 Y A1 A2 B1 VDD VSS"
    assert lines[1] == "XMN0 Y B1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1"
    assert lines[4] == "XMP2 Y B1 net2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1"
    assert lines[-1] == ".ends sg13g2_a21oi_1"
    assert len(lines) == 8


def test_cdl_buf_8():
    cell = kit.cdl_cell("sg13g2_buf_8")
    assert cell.ports == ["X", "A", "VDD", "VSS"]
    assert [device.name for device in cell.devices] == ["MN0", "MN1", "MP1", "MP0"]
    assert cell.devices[1].params == {"m": "1", "w": "5.92u", "l": "130.00n", "ng": "8"}

    lines = cell.subckt().splitlines()
    assert lines[0] == ".subckt sg13g2_buf_8 X A VDD VSS"
    assert lines[2] == "XMN1 X net1 VSS VSS sg13_lv_nmos m=1 w=5.92u l=130.00n ng=8"
    assert lines[3] == "XMP1 X net1 VDD VDD sg13_lv_pmos m=1 w=8.96u l=130.00n ng=8"
    assert all(line.startswith("XM") for line in lines[1:-1])


def test_cdl_case_joins_lines_and_drops_geometry():
    cell = kit.cdl_cell("kit_nand2", CASES / "kit_cells.cdl")
    assert cell.devices[1].params == {"m": "1", "w": "740.00n", "l": "130.00n", "ng": "1"}
    assert cell.devices[3].params == {"m": "1", "w": "1.12u", "l": "130.00n", "ng": "1"}
    assert "as=" not in cell.subckt()


@pytest.mark.parametrize("cell, mark, words", [
    ("kit_short", "MN0 Y A VSS sg13_lv_nmos", ["MN0", "bulk"]),
    ("kit_letter", "QN0", ["letter Q"]),
    ("kit_pair", "w740.00n", ["name=value"]),
    ("kit_number", "7.4.0n", ["SPICE number"]),
    ("kit_pininfo", "Y:Q", ["Y:Q"]),
    ("kit_open", ".SUBCKT kit_open", [".ENDS"]),
])
def test_cdl_garbled(cell, mark, words):
    path = CASES / "kit_cells.cdl"
    message = fails(kit.cdl_cell, cell, path, where=f"kit_cells.cdl:{line_of(path, mark)}:")
    for word in words:
        assert word in message


def test_cdl_unknown_cell_and_missing_file():
    fails(kit.cdl_cell, "kit_nor2", CASES / "kit_cells.cdl", where="kit_cells.cdl: no .SUBCKT kit_nor2")
    fails(kit.cdl_cell, "sg13g2_nokit_1", where="sg13g2_stdcell.cdl: no .SUBCKT")
    fails(kit.cdl_cell, "kit_nand2", CASES / "kit_nosuch.cdl", where="kit_nosuch.cdl: file not found")


def test_spice_number():
    assert kit.spice_number("740.00n") == pytest.approx(740e-9)
    assert kit.spice_number("1.12u") == pytest.approx(1.12e-6)
    assert kit.spice_number("2meg") == pytest.approx(2e6)
    assert kit.spice_number("3mil") == pytest.approx(76.2e-6)
    assert kit.spice_number("1e-6") == pytest.approx(1e-6)
    assert kit.spice_number("8") == 8
    with pytest.raises(ValueError):
        kit.spice_number("fat")


# area

def test_cell_area():
    assert kit.cell_area("sg13g2_a21oi_1") == pytest.approx(2.4 * 3.78)
    assert kit.cell_area("sg13g2_buf_8") == pytest.approx(6.24 * 3.78)
    assert kit.cell_area("kit_nand2", CASES / "kit_cells.lef") == pytest.approx(1.92 * 3.78)


def test_cell_area_errors():
    path = CASES / "kit_cells.lef"
    fails(kit.cell_area, "kit_nosize", path, where=f"kit_cells.lef:{line_of(path, 'MACRO kit_nosize')}:")
    fails(kit.cell_area, "kit_badsize", path, where=f"kit_cells.lef:{line_of(path, 'BY wide')}:")
    fails(kit.cell_area, "kit_nor2", path, where="kit_cells.lef: no MACRO kit_nor2")
    fails(kit.cell_area, "kit_nand2", CASES / "kit_nosuch.lef", where="kit_nosuch.lef: file not found")


# model files

def test_model_files_of_typical_deck():
    text = (CASES / "kit_deck.sp").read_text()
    files = kit.model_files(text, CASES)
    names = [path.name for path in files]
    assert names[:3] == ["cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib"]
    assert "psp103.osdi" in names
    for other in ("sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib", "sg13g2_moslv_stat.lib"):
        assert other not in names
    assert len(set(files)) == len(files)
    assert all(path.is_absolute() and path.is_file() for path in files)


@pytest.mark.parametrize("case, mark, word", [
    ("kit_deck_nofile.sp", ".include", "kit_nosuch_models.lib"),
    ("kit_deck_nosection.sp", "mos_nokit", "mos_nokit"),
    ("kit_deck_garbled.sp", "mos_tt fast", ".lib"),
])
def test_model_files_deck_errors(case, mark, word):
    path = CASES / case
    message = fails(kit.model_files, path.read_text(), CASES, name=case,
                    where=f"{case}:{line_of(path, mark)}:")
    assert word in message


def test_model_files_spiceinit_errors():
    text = (CASES / "kit_deck.sp").read_text()
    for case in ("kit_spiceinit_nokit", "kit_spiceinit_garbled"):
        path = CASES / case
        fails(kit.model_files, text, CASES, path, where=f"{case}:{line_of(path, 'osdi')}:")
    fails(kit.model_files, text, CASES, CASES / "kit_nosuch_init", where="kit_nosuch_init: file not found")

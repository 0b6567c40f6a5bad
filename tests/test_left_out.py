from pathlib import Path

import pytest

from rejoule.__main__ import main, write_cells
from rejoule.cells import capacitance, characterise
from rejoule.cells.cell import load_cell
from rejoule.liberty import kit, writer
from rejoule.spice import run

CASES = Path(__file__).parent / "cases"
CELL = "sg13g2_a21oi_1"
CORNER = "typ_1p20V_25C"


def failing_pincap(monkeypatch, case, pin, when=None):
    """Render the pin capacitance deck of one pin, and of one side state where given, from a case
    in tests/cases."""
    render = run.render

    def patched(template, **fields):
        if template == "pincap.sp" and fields["pin"] == pin.lower() and when in (None, fields["when"]):
            return (CASES / case).read_text().format(**fields)
        return render(template, **fields)

    monkeypatch.setattr(run, "render", patched)


def small_a21oi():
    cell = load_cell(CELL, kit.corner(CORNER))
    cell.slews = cell.slews[:1]
    cell.loads = cell.loads[:2]
    return cell


@pytest.mark.filterwarnings("error::RuntimeWarning")
@pytest.mark.parametrize("case, reason", [
    ("pincap_short.sp", "before its stop time"),
    ("pincap_never_flat.sp", "supply integral still moves"),
])
def test_failed_pin_capacitance_leaves_the_cell_out(case, reason, monkeypatch, tmp_path, capsys):
    failing_pincap(monkeypatch, case, "A1")
    build = tmp_path / "build"
    (data,), _ = characterise.characterise([small_a21oi()], 2, build)

    assert "A1" not in data.inputs and {"A2", "B1"} <= set(data.inputs)
    (miss,) = [m for m in data.misses if m["item"] == "A1 capacitance"]
    assert reason in miss["reason"]
    (why,) = characterise.left_out(data)
    assert why.startswith("pin A1 has no capacitance") and reason in why
    with pytest.raises(writer.WriteError, match=f"{CELL} at {CORNER}: pins A1 have no capacitance"):
        writer.cell_group(data)

    assert write_cells([data], build) is False
    folder = build / "cells" / CORNER
    assert not (folder / f"{CELL}.lib").exists() and (folder / f"{CELL}.json").exists()
    printed = capsys.readouterr().err
    assert f"miss: {CELL} at {CORNER} is left out: pin A1 has no capacitance" in printed

    # the merge leaves the cell out, says why and counts it, and writes no nan
    assert main(["--build", str(build), "merge", "--corners", CORNER, "--cells", CELL]) == 0
    captured = capsys.readouterr()
    assert f"miss: {CELL} at {CORNER} is left out of the library: pin A1 has no capacitance" in captured.err
    assert "with 0 of 1 cells, 1 left out" in captured.out
    library = (build / "lib" / f"{writer.library_name(CORNER)}.lib").read_text()
    assert CELL not in library
    assert "nan" not in library.lower() and "inf" not in library.lower().replace("info", "")


def test_a_cell_never_characterised_fails_the_merge(tmp_path, capsys):
    assert main(["--build", str(tmp_path), "merge", "--corners", CORNER, "--cells", CELL]) == 1
    assert f"miss: {CELL} at {CORNER} is left out of the library: it was not characterised" in capsys.readouterr().err


def test_pin_capacitance_averages_only_complete_sides(monkeypatch, tmp_path):
    # xor2_1 A has no quiet side state, so it is averaged over both levels of B; one failed level
    # leaves the pin without a value rather than the mean of the other
    cell = load_cell("sg13g2_xor2_1", kit.corner(CORNER))
    cell.slews = cell.slews[:1]
    cell.loads = cell.loads[:2]
    assert capacitance.sides(cell, "A") == [(("B", False),), (("B", True),)]
    failing_pincap(monkeypatch, "pincap_short.sp", "A", when="B")
    (data,), _ = characterise.characterise([cell], 2, tmp_path / "build")
    assert "A" not in data.inputs and "B" in data.inputs
    (miss,) = [m for m in data.misses if m["item"] == "A capacitance"]
    assert miss["reason"].startswith("when B: ")
    assert characterise.left_out(data)[0].startswith("pin A has no capacitance")

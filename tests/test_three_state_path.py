import re
from pathlib import Path

import pytest

from rejoule.checks import chain, three_state_path
from rejoule.liberty import kit

ROOT = Path(__file__).parent.parent
SAMPLE = ROOT / "liberty" / "rejoule_sg13g2_typ_1p20V_25C.lib"
CELLS = ["sg13g2_ebufn_2", "sg13g2_inv_1"]


@pytest.fixture(scope="module")
def signoff(tmp_path_factory, typical_signoff):
    """What signoff hands the bench, with the kit's typical models and the CDL's subcircuits."""
    return typical_signoff(CELLS, tmp_path_factory.mktemp("signoff"))


def disable_slews(tmp_path, value_ns):
    """The sample with every transition of ebufn_2's three_state_disable group set to value_ns."""
    lines, cell, disable, table = [], "", False, False
    for line in SAMPLE.read_text().splitlines():
        if line.startswith("  cell ("):
            cell = line
        if "timing_type : three_state_disable;" in line:
            disable = "ebufn_2" in cell
        elif "timing_type" in line:
            disable = False
        if re.match(r"\s*(rise|fall)_transition \(", line):
            table = disable
        elif re.match(r"\s*(cell_rise|cell_fall|rise_power|fall_power) \(", line):
            table = False
        if table and line.strip().startswith('"'):
            line = re.sub(r"[-+0-9.]+(?:e[-+]?\d+)?", f"{value_ns:g}", line)
        lines.append(line)
    path = tmp_path / "disable_slews.lib"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_enabled_driver_into_an_inverter_meets_the_bound(signoff):
    error, lines = three_state_path.gate(signoff, SAMPLE, 2)
    assert len(lines) == 8
    assert error <= chain.BOUND, "\n".join(lines)
    for mode in ("held by case analysis", "timed"):
        assert sum(mode in line for line in lines) == 4


def test_disable_slews_of_a_pull_fail_the_gate(signoff, tmp_path):
    # OpenSTA gives z the worst slew of every arc into it, so a disable arc's slew of 0.2 ns, the
    # size of a 20 kohm pull through a few fF, times the inverter from it
    error, lines = three_state_path.gate(signoff, disable_slews(tmp_path, 0.2), 2)
    assert error > chain.BOUND, "\n".join(lines)


@pytest.mark.parametrize("errors", [(0.02, 0.08, 0.03, 0.01), (0.01, 0.03, 0.08, 0.02)])
def test_worst_case_in_both_orders(signoff, monkeypatch, errors):
    given = iter(errors * 2)

    def arrival(liberty, netlist_path, netlist, design, pin, k, stop, folder, timed=()):
        return 1.0 + next(given)

    monkeypatch.setattr(chain, "sta_arrival", arrival)
    monkeypatch.setattr(chain, "spice_figures", lambda *args: chain.Spice({}, {}, {}, {("a", 1): 1.0, ("a", 2): 1.0}))
    error, lines = three_state_path.gate(signoff, SAMPLE, 2)
    assert error == pytest.approx(0.08)


def test_library_without_the_inverter_fails(signoff, tmp_path):
    text = SAMPLE.read_text()
    start = text.index("  cell (sg13g2_inv_1)")
    end = text.index("  cell (", start + 1)
    path = tmp_path / "no_inv.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(kit.KitError, match="no cell sg13g2_inv_1"):
        three_state_path.gate(signoff, path, 2)


def test_missing_library_fails(signoff, tmp_path):
    with pytest.raises(kit.KitError, match="none.lib: file not found"):
        three_state_path.gate(signoff, tmp_path / "none.lib", 2)

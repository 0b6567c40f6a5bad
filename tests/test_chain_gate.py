import re
from pathlib import Path

import pytest

from rejoule.checks import chain
from rejoule.checks.bench import GateError

ROOT = Path(__file__).parent.parent
SAMPLE = ROOT / "liberty" / "rejoule_sg13g2_typ_1p20V_25C.lib"
CELLS = ["sg13g2_a21oi_1", "sg13g2_buf_8", "sg13g2_dfrbp_1", "sg13g2_ebufn_2", "sg13g2_inv_1", "sg13g2_mux2_1",
         "sg13g2_nand2_1", "sg13g2_xor2_1"]


@pytest.fixture(scope="module")
def signoff(tmp_path_factory, typical_signoff):
    """What signoff hands the bench, with the kit's typical models and the CDL's subcircuits."""
    return typical_signoff(CELLS, tmp_path_factory.mktemp("signoff"))


@pytest.fixture(scope="module")
def sample_chain(signoff):
    return chain.gate(signoff, chain.chain_design(), SAMPLE, 1)


def scaled_power(tmp_path, factor):
    """The sample with every internal energy of its combinational cells scaled by factor."""
    lines, inside, flop = [], False, False
    for line in SAMPLE.read_text().splitlines():
        if line.startswith("  cell ("):
            flop = "dfrbp" in line
        if re.match(r"\s*(rise|fall)_power \(", line):
            inside = True
        elif inside and line.strip() == "}":
            inside = False
        if inside and not flop and line.strip().startswith('"'):
            line = re.sub(r"[-+0-9.]+(?:e[-+]?\d+)?", lambda m: f"{float(m.group()) * factor:.6g}", line)
        lines.append(line)
    path = tmp_path / "scaled.lib"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_sample_chain_meets_both_bounds(sample_chain):
    energy, delay, lines = sample_chain
    assert energy <= chain.BOUND, lines
    assert delay <= chain.BOUND, lines
    assert any("cells (" in line for line in lines)


def test_energy_off_by_a_factor_of_two_fails(signoff, tmp_path):
    energy, _, lines = chain.gate(signoff, chain.chain_design(), scaled_power(tmp_path, 2.0), 1)
    assert energy > chain.BOUND, lines


def test_vcd_with_a_net_missing_fails_the_read(signoff, sample_chain, tmp_path):
    folder = signoff.folder / "build" / "chain"
    netlist_path = folder / "chain_mapped.v"
    netlist = chain.read_netlist(netlist_path)
    design = chain.chain_design()
    good = folder / "chain.vcd"
    lines = good.read_text().splitlines()
    missing = next(line for line in lines if line.startswith("$var") and " y $end" in line)
    broken = tmp_path / "broken.vcd"
    broken.write_text("\n".join(line for line in lines if line != missing) + "\n")
    stop = chain.LEAD + len(design.vectors) * design.period
    with pytest.raises(GateError, match="unannotated"):
        chain.sta_internal_energy(SAMPLE, netlist_path, netlist, design, broken, stop, tmp_path)


def test_levels_of_the_divider_toggle_on_each_rising_clock(signoff):
    netlist = chain.Netlist("divider", ["clk", "rst_n"], ["q"],
                            [("sg13g2_dfrbp_1", "flop", {"CLK": "clk", "D": "qn", "RESET_B": "rst_n", "Q": "q",
                                                          "Q_N": "qn"})])
    cells = chain.library_cells(SAMPLE, netlist)
    levels = chain.evaluate(netlist, cells, chain.divider_design(2).vectors)
    assert [lv["q"] for lv in levels] == [False, False, True, True, False, False]
    assert all(lv["qn"] != lv["q"] for lv in levels)


def test_vector_without_an_input_fails(signoff):
    netlist = chain.Netlist("t", ["a", "b"], ["y"], [("sg13g2_nand2_1", "g", {"A": "a", "B": "b", "Y": "y"})])
    cells = chain.library_cells(SAMPLE, netlist)
    assert [lv["y"] for lv in chain.evaluate(netlist, cells, [{"a": 1, "b": 1}, {"a": 0, "b": 1}])] == [False, True]
    with pytest.raises(GateError, match="gives no level to b"):
        chain.evaluate(netlist, cells, [{"a": 1}])


def test_netlist_with_an_assign_is_refused(tmp_path):
    path = tmp_path / "assign.v"
    path.write_text("module t(a, y);\n  input a;\n  output y;\n  assign y = a;\nendmodule\n")
    with pytest.raises(GateError, match="assign"):
        chain.read_netlist(path)


def test_file_without_a_module_is_refused(tmp_path):
    path = tmp_path / "empty.v"
    path.write_text("// nothing\n")
    with pytest.raises(GateError, match="holds no module"):
        chain.read_netlist(path)


def test_opensta_warning_fails_the_gate(signoff, sample_chain, tmp_path):
    folder = signoff.folder / "build" / "chain"
    netlist_path = folder / "chain_mapped.v"
    netlist = chain.read_netlist(netlist_path)
    design = chain.chain_design()
    # a library without sg13g2_inv_1 leaves four instances unlinked, which OpenSTA warns of
    lines = SAMPLE.read_text().splitlines(keepends=True)
    start = lines.index("  cell (sg13g2_inv_1) {\n")
    end = lines.index("  }\n", start)
    library = tmp_path / "without_inv_1.lib"
    library.write_text("".join(lines[:start] + lines[end + 1:]))
    stop = chain.LEAD + len(design.vectors) * design.period
    with pytest.raises(GateError, match="OpenSTA"):
        chain.sta_internal_energy(library, netlist_path, netlist, design, folder / "chain.vcd", stop, tmp_path)

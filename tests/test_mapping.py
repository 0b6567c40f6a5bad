import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SAMPLE = ROOT / "liberty" / "rejoule_sg13g2_typ_1p20V_25C.lib"
SCRIPT = ROOT / "yosys" / "map.tcl"


def without(cell, tmp_path):
    """The committed sample with one cell group taken out."""
    lines = SAMPLE.read_text().splitlines(keepends=True)
    start = lines.index(f"  cell ({cell}) {{\n")
    end = lines.index("  }\n", start)
    path = tmp_path / f"without_{cell}.lib"
    path.write_text("".join(lines[:start] + lines[end + 1:]))
    return path


def mapped(liberty, tmp_path, script=SCRIPT):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    out = tmp_path / "map"
    out.mkdir(exist_ok=True)
    environment = dict(os.environ, LIBERTY=str(liberty), MAPPED=str(out))
    result = subprocess.run(["yosys", "-q", "-e", ".*", "-c", str(script)], env=environment, cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    return result, out


def counts(stat):
    found = {}
    for line in stat.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[2].startswith("sg13g2_"):
            found[words[2]] = int(words[0])
    return found


def test_counter_and_chain_map_onto_the_sample(tmp_path):
    result, out = mapped(SAMPLE, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    counter = counts(out / "counter.stat")
    assert counter.get("sg13g2_dfrbp_1") == 4, counter
    assert set(counter) <= {"sg13g2_dfrbp_1", "sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_xor2_1", "sg13g2_a21oi_1",
                            "sg13g2_mux2_1"}
    chain = counts(out / "chain.stat")
    assert chain and "sg13g2_dfrbp_1" not in chain, chain


def test_library_without_nand2_stops_abc(tmp_path):
    result, _ = mapped(without("sg13g2_nand2_1", tmp_path), tmp_path)
    assert result.returncode != 0
    assert "ABC failed with status" in result.stdout + result.stderr


def test_flop_the_library_cannot_take_fails(tmp_path):
    result, _ = mapped(without("sg13g2_dfrbp_1", tmp_path), tmp_path)
    assert result.returncode != 0
    assert "cannot be legalized" in result.stdout + result.stderr


def test_generic_gate_left_fails(tmp_path):
    # a deliberate test bug on a copy of the script: without abc the chain's logic stays generic
    text = SCRIPT.read_text()
    assert text.count("    abc -liberty $liberty\n") == 1
    script = tmp_path / "yosys" / "map.tcl"
    script.parent.mkdir()
    script.write_text(text.replace("    abc -liberty $liberty\n", ""))
    for source in ("counter.v", "chain.v"):
        shutil.copy(SCRIPT.parent / source, script.parent / source)
    result, _ = mapped(SAMPLE, tmp_path, script)
    assert result.returncode != 0
    assert "Assertion failed: selection is not empty" in result.stdout + result.stderr


def test_missing_library_fails(tmp_path):
    result, _ = mapped(tmp_path / "none.lib", tmp_path)
    assert result.returncode != 0

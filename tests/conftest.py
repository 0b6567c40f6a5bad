import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
NGSPICE_TIMEOUT = 300
FIGURE = re.compile(r"^(second|flat) (\w+) = ([-+0-9.eE]+)\s*$")


def _spiceinit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the ihp-sg13g2 .spiceinit cannot be found")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        pytest.fail(f"no .spiceinit at {path}")
    return path


def _run_ngspice(deck_path, folder):
    deck_path = Path(deck_path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")

    shutil.copy(deck_path, folder / deck_path.name)
    shutil.copy(_spiceinit(), folder / ".spiceinit")

    # ngspice only warns about a wrong PDK, so the kit is forced here
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", deck_path.name],
        cwd=folder,
        env=environment,
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
        errors="replace",
        timeout=NGSPICE_TIMEOUT,
    )
    log = result.stdout + result.stderr
    (folder / f"{deck_path.stem}.log").write_text(log)

    assert result.returncode == 0, f"ngspice -b {deck_path.name} exited {result.returncode}:\n{log[-2000:]}"
    assert "Error opening osdi lib" not in log, f"ngspice could not load the kit models:\n{log[-2000:]}"
    return folder


@pytest.fixture(scope="session")
def run_ngspice():
    """Run a deck with `ngspice -b` in its own folder and return that folder."""
    return _run_ngspice


def _deck_figures(deck, folder):
    """Run a deck of tests/cases and return what it printed as `KIND NAME = VALUE`, by kind."""
    folder = _run_ngspice(CASES / deck, folder)
    log = (folder / f"{Path(deck).stem}.log").read_text()
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    assert not errors, "\n".join(errors)
    figures = {"second": {}, "flat": {}}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)][match.group(2)] = float(match.group(3))
    assert all(math.isfinite(v) for kind in figures.values() for v in kind.values()), f"{deck} printed {figures}"
    return figures


@pytest.fixture(scope="session")
def deck_figures():
    """Run a deck of tests/cases in a folder of its own and return the figures it printed."""
    return _deck_figures


@pytest.fixture(scope="session")
def typical_signoff():
    """What signoff hands a bench for the given cells, with the kit's typical models and the CDL's
    subcircuits, in a folder of its own."""
    from rejoule.checks import bench
    from rejoule.liberty import kit

    def make(cells, folder):
        corner = kit.corner("typ_1p20V_25C")
        header = folder / "header.spice"
        header.write_text(f".lib {kit.kit_root() / 'libs.tech/ngspice/models/cornerMOSlv.lib'} {corner.section}\n"
                          f".temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n")
        netlist = folder / "cells.spice"
        netlist.write_text("\n".join(kit.cdl_cell(cell).subckt() for cell in cells) + "\n")
        return bench.Signoff(corner, header, netlist, folder)
    return make

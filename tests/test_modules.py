import ast
import importlib
import pkgutil
from pathlib import Path

import pytest

import rejoule

CHARACTERISATION = ("characterise", "cell", "schedule", "session", "edges", "states", "timing", "hidden",
                    "capacitance")
LONGEST = 400

# each subpackage imports only those before it
LAYERS = ("liberty", "spice", "cells", "studies", "checks", "devices")
TOP = ("__init__", "__main__")


def test_every_module_imports_and_the_characterisation_stays_short():
    lengths = {}
    for found in pkgutil.walk_packages(rejoule.__path__, "rejoule."):
        module = importlib.import_module(found.name)
        if found.name.removeprefix("rejoule.cells.") in CHARACTERISATION:
            lengths[found.name] = len(Path(module.__file__).read_text().splitlines())
    assert sorted(lengths) == sorted(f"rejoule.cells.{name}" for name in CHARACTERISATION)
    assert max(lengths.values()) <= LONGEST, lengths


def layer(name):
    """Rank of the subpackage that holds a dotted module name, or None for the top of the package."""
    parts = name.split(".")
    if parts[0] != "rejoule":
        return None
    if len(parts) < 2 or parts[1] in TOP:
        return None
    if parts[1] not in LAYERS:
        raise ValueError(f"{name} is in no subpackage of {', '.join(LAYERS)}")
    return LAYERS.index(parts[1])


def imported(name, source, is_package=False):
    """Dotted names of the package's modules and subpackages that a module's source imports."""
    package = name.split(".") if is_package else name.split(".")[:-1]
    found = []
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            found += [alias.name for alias in node.names if alias.name.startswith("rejoule")]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base = package[:len(package) - node.level + 1]
                if len(base) < 1 or base[0] != "rejoule":
                    raise ValueError(f"{name}: an import climbs out of the package")
                target = ".".join(base + ([node.module] if node.module else []))
            else:
                target = node.module or ""
            if not target.startswith("rejoule"):
                continue
            found += [f"{target}.{alias.name}" for alias in node.names] if target.count(".") < 1 else [target]
    return found


def climbs(name, source, is_package=False):
    """Imports from a subpackage above the module's own."""
    own = layer(name)
    if own is None:
        return []
    return [target for target in imported(name, source, is_package)
            if (rank := layer(target)) is not None and rank > own]


def test_no_subpackage_imports_one_above_it():
    root = Path(rejoule.__file__).parent
    loose = sorted(path.stem for path in root.glob("*.py") if path.stem not in TOP)
    assert loose == [], f"modules outside a subpackage: {loose}"
    names = sorted({path.parent.name for path in root.glob("*/__init__.py")})
    assert names == sorted(LAYERS)
    found = {}
    for path in sorted(root.rglob("*.py")):
        parts = ("rejoule",) + path.relative_to(root).with_suffix("").parts
        is_package = parts[-1] == "__init__"
        name = ".".join(parts[:-1] if is_package else parts)
        if climbs(name, path.read_text(), is_package):
            found[name] = climbs(name, path.read_text(), is_package)
    assert found == {}

    # a planted climb in each form is found, and an import from below is not
    assert climbs("rejoule.spice.run", "from ..cells import arcs\n") == ["rejoule.cells"]
    assert climbs("rejoule.liberty.kit", "from rejoule.devices.sweeps import Device\n") == ["rejoule.devices.sweeps"]
    assert climbs("rejoule.checks.bench", "import rejoule.devices.flow\n") == ["rejoule.devices.flow"]
    assert climbs("rejoule.devices.flow", "from ..checks import bench\nfrom . import sweeps\n") == []
    with pytest.raises(ValueError, match="no subpackage"):
        climbs("rejoule.misc.tool", "from ..spice import run\n")

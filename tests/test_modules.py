import importlib
import pkgutil
from pathlib import Path

import rejoule

CHARACTERISATION = ("characterise", "cell", "schedule", "session", "edges", "states", "timing", "hidden",
                    "capacitance")
LONGEST = 400


def test_every_module_imports_and_the_characterisation_stays_short():
    lengths = {}
    for found in pkgutil.walk_packages(rejoule.__path__, "rejoule."):
        module = importlib.import_module(found.name)
        if found.name.removeprefix("rejoule.") in CHARACTERISATION:
            lengths[found.name] = len(Path(module.__file__).read_text().splitlines())
    assert sorted(lengths) == sorted(f"rejoule.{name}" for name in CHARACTERISATION)
    assert max(lengths.values()) <= LONGEST, lengths

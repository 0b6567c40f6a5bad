from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

SAMPLE = Path(__file__).parent.parent / "liberty" / "rejoule_sg13g2_typ_1p20V_25C.lib"


@pytest.fixture(scope="module")
def library():
    return parse_liberty(SAMPLE.read_text())


def _cell(library, name):
    found = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == name]
    assert len(found) == 1, f"{SAMPLE} holds {len(found)} cells named {name}"
    return found[0]


def _pin(cell, name):
    return next(group for group in cell.get_groups("pin") if str(group.args[0]).strip('"') == name)


def _text(value):
    return str(value).strip('"') if value is not None else ""


def _values(group, name):
    table = group.get_groups(name)[0]
    return np.array(table.get_array("values"), dtype=float)


def _timings(cell, output, related):
    found = {}
    for timing in _pin(cell, output).get_groups("timing"):
        if _text(timing.get("related_pin")) == related:
            found[_text(timing.get("when"))] = timing
    return found


@pytest.mark.parametrize("cell_name, related, states", [
    ("sg13g2_xor2_1", "A", {"!B": "positive_unate", "B": "negative_unate"}),
    ("sg13g2_xor2_1", "B", {"!A": "positive_unate", "A": "negative_unate"}),
    ("sg13g2_mux2_1", "S", {"!A0&A1": "positive_unate", "A0&!A1": "negative_unate"}),
])
def test_pins_of_both_senses_have_a_non_unate_default(library, cell_name, related, states):
    output = "X"
    timings = _timings(_cell(library, cell_name), output, related)
    assert set(timings) == set(states) | {""}
    for when, sense in states.items():
        assert _text(timings[when].get("timing_sense")) == sense
    default = timings[""]
    assert _text(default.get("timing_sense")) == "non_unate"
    for name in ("cell_rise", "cell_fall"):
        slowest = np.max([_values(timings[when], name) for when in states], axis=0)
        assert np.allclose(_values(default, name), slowest, rtol=1e-5, atol=0), name
    for name in ("rise_transition", "fall_transition"):
        largest = np.max([_values(timings[when], name) for when in states], axis=0)
        assert np.all(_values(default, name) >= largest * (1 - 1e-5)), name


def _hidden(cell, pin):
    return sorted(_text(group.get("when")) for group in _pin(cell, pin).get_groups("internal_power"))


def test_hidden_power_of_mux2_1(library):
    cell = _cell(library, "sg13g2_mux2_1")
    assert _hidden(cell, "A0") == ["!A1&S", "A1&S"]
    assert _hidden(cell, "A1") == ["!A0&!S", "A0&!S"]
    assert _hidden(cell, "S") == ["!A0&!A1", "A0&A1"]


def test_xor2_1_has_no_hidden_power(library):
    cell = _cell(library, "sg13g2_xor2_1")
    assert _hidden(cell, "A") == [] and _hidden(cell, "B") == []


@pytest.mark.parametrize("cell_name", ["sg13g2_a21oi_1", "sg13g2_buf_8", "sg13g2_mux2_1", "sg13g2_xor2_1"])
def test_every_timing_arc_has_internal_power(library, cell_name):
    cell = _cell(library, cell_name)
    for output in (pin for pin in cell.get_groups("pin") if _text(pin.get("direction")) == "output"):
        arcs = {(_text(t.get("related_pin")), _text(t.get("when"))) for t in output.get_groups("timing")}
        powers = {(_text(p.get("related_pin")), _text(p.get("when"))) for p in output.get_groups("internal_power")}
        assert arcs and arcs == powers
        for group in output.get_groups("internal_power"):
            assert group.get_groups("rise_power") and group.get_groups("fall_power")

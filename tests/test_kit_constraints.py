import pytest

from rejoule.liberty import kit
from rejoule.studies import kit_constraints
from rejoule.studies.kit_constraints import ComparisonError

INDEX = "0.0186, 0.51636, 1.263, 2.5074"
# the kit's removal_rising of sg13g2_dfrbp_1 at typ_1p20V_25C
KIT_REMOVAL = [[-0.102698, -0.0401797, -0.00414452, 0.0342506],
               [-0.251832, -0.178252, -0.140643, -0.101115],
               [-0.37905, -0.299922, -0.259043, -0.219055],
               [-0.528051, -0.448685, -0.405259, -0.363039]]


def library(tmp_path, values, index=INDEX, kind="removal_rising"):
    rows = ", \\\n".join('"' + ", ".join(f"{v:g}" for v in row) + '"' for row in values)
    text = f"""library (written) {{
  cell (sg13g2_dfrbp_1) {{
    pin (RESET_B) {{
      direction : input;
      timing () {{
        related_pin : "CLK";
        timing_type : {kind};
        rise_constraint (constraint_4x4) {{
          index_1 ("{index}");
          index_2 ("{index}");
          values ( \\
{rows} \\
          );
        }}
      }}
    }}
  }}
}}
"""
    path = tmp_path / "written.lib"
    path.write_text(text)
    return path


def shifted(changes):
    values = [list(row) for row in KIT_REMOVAL]
    for (i, j), change in changes.items():
        values[i][j] += change
    return values


@pytest.fixture(scope="module")
def corner():
    return kit.corner("typ_1p20V_25C")


@pytest.mark.parametrize("changes", [{(0, 0): 0.005, (3, 3): -0.007}, {(0, 0): -0.007, (3, 3): 0.005}])
def test_worst_difference_in_both_orders(tmp_path, corner, changes):
    (row,) = kit_constraints.compare(library(tmp_path, shifted(changes)), corner, ["sg13g2_dfrbp_1"])
    assert row.type == "removal_rising" and row.entries == 16
    assert row.worst_ps == pytest.approx(-7.0, abs=1e-6)
    where = "0.0186 and 0.0186 ns" if changes[(0, 0)] < 0 else "2.5074 and 2.5074 ns"
    assert row.worst_at.endswith(where)
    assert row.median_ps == pytest.approx(0.0, abs=1e-6)


def test_median_of_a_table_off_by_ten_percent(tmp_path, corner):
    values = [[v * 1.1 for v in row] for row in KIT_REMOVAL]
    (row,) = kit_constraints.compare(library(tmp_path, values), corner, ["sg13g2_dfrbp_1"])
    assert row.median_pct == pytest.approx(10.0, abs=1e-3)


def test_table_off_the_kit_index_is_refused(tmp_path, corner):
    path = library(tmp_path, KIT_REMOVAL, index="0.0186, 0.5, 1.263, 2.5074")
    with pytest.raises(ComparisonError, match="not on the kit's index values"):
        kit_constraints.compare(path, corner, ["sg13g2_dfrbp_1"])


def test_added_row_and_column_are_passed_over(tmp_path, corner):
    # a 5 x 5 table with a point added at 0.2 ns on both axes, whose added entries are far off
    values = shifted({(0, 0): 0.005, (3, 3): -0.007})
    for row in values:
        row.insert(1, 9.9)
    values.insert(1, [9.9] * 5)
    path = library(tmp_path, values, index="0.0186, 0.2, 0.51636, 1.263, 2.5074")
    (row,) = kit_constraints.compare(path, corner, ["sg13g2_dfrbp_1"])
    assert row.entries == 16
    assert row.worst_ps == pytest.approx(-7.0, abs=1e-6) and row.worst_at.endswith("2.5074 and 2.5074 ns")
    assert row.median_ps == pytest.approx(0.0, abs=1e-6)


def test_table_the_kit_does_not_ship_is_refused(tmp_path, corner):
    path = library(tmp_path, KIT_REMOVAL, kind="hold_rising")
    with pytest.raises(ComparisonError, match="ships no rise_constraint of RESET_B hold_rising"):
        kit_constraints.compare(path, corner, ["sg13g2_dfrbp_1"])


def test_cell_without_constraints_is_refused(tmp_path, corner):
    path = tmp_path / "empty.lib"
    path.write_text("library (written) {\n  cell (sg13g2_dfrbp_1) {\n    pin (D) {\n      direction : input;\n"
                    "    }\n  }\n}\n")
    with pytest.raises(ComparisonError, match="has no constraint table"):
        kit_constraints.compare(path, corner, ["sg13g2_dfrbp_1"])


def test_garbled_library_is_refused(tmp_path, corner):
    path = tmp_path / "garbled.lib"
    path.write_text("library (written) {\n  cell (sg13g2_dfrbp_1) {\n    pin (D) {\n      direction input;\n")
    with pytest.raises(kit.KitError):
        kit_constraints.compare(path, corner, ["sg13g2_dfrbp_1"])

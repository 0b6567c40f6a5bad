# Constraint probe at typ_1p20V_25C

Run: `python -m rejoule constraint-probe --corner typ_1p20V_25C --cells sg13g2_dfrbp_1 --library build/lib/rejoule_sg13g2_typ_1p20V_25C.lib --jobs 8 --report reports/constraint-probe-typ_1p20V_25C.md` on commit 53eabde, 2026-12-21.
sg13g2_dfrbp_1: 552 searches in 4301 probes and 2207.3 ngspice CPU s, of which 0.0 s were simulated in this run.

Each line is one edge of a written constraint table: the constrained pin's transition
(index_1) or the related pin's (index_2) varies while the other stays at its first or last
index value, and a pulse width's table varies along its one axis. Every position along it is
searched directly by the project's definitions (the largest over the starts, as the tables
take it): the shipped index values, the written ones and the midpoints of both. A line drawn
through the direct values at the points of an axis is then read at every other position, and
its worst error over the bound (5% or 2 ps, whichever is larger) is given for the kit's shipped
axis and for the written one, the shipped points with those of `rejoule/cells/grid.toml`.
Along an edge the bilinear reading of a table is this line.

| table | line | shipped axis: worst | at (ns) | written axis: worst | at (ns) |
|---|---|---|---|---|---|
| CLK min_pulse_width rise_constraint | along its transition | 1.231 | 0.04971 | 0.655 | 0.04971 |
| CLK min_pulse_width fall_constraint | along its transition | 2.063 | 0.08082 | 0.509 | 0.36081 |
| D setup_rising rise_constraint | along index_1 at index_2 0.0186 ns | 1.043 | 0.242592 | 0.124 | 0.665688 |
| D setup_rising rise_constraint | along index_1 at index_2 2.5074 ns | 6.708 | 0.242592 | 0.719 | 0.242592 |
| D setup_rising rise_constraint | along index_2 at index_1 0.0186 ns | 5.000 | 0.242592 | 0.521 | 1.03901 |
| D setup_rising rise_constraint | along index_2 at index_1 2.5074 ns | 0.876 | 0.242592 | 0.114 | 1.03901 |
| D setup_rising fall_constraint | along index_1 at index_2 0.0186 ns | 1.099 | 0.242592 | 0.134 | 0.416808 |
| D setup_rising fall_constraint | along index_1 at index_2 2.5074 ns | 3.650 | 0.317256 | 0.881 | 0.416808 |
| D setup_rising fall_constraint | along index_2 at index_1 0.0186 ns | 10.030 | 0.26748 | 0.951 | 0.26748 |
| D setup_rising fall_constraint | along index_2 at index_1 2.5074 ns | 0.875 | 0.242592 | 0.090 | 0.26748 |
| D hold_rising rise_constraint | along index_1 at index_2 0.0186 ns | 3.888 | 0.167928 | 0.337 | 0.124374 |
| D hold_rising rise_constraint | along index_1 at index_2 2.5074 ns | 7.100 | 0.242592 | 0.864 | 0.242592 |
| D hold_rising rise_constraint | along index_2 at index_1 0.0186 ns | 4.453 | 0.124374 | 0.465 | 0.04971 |
| D hold_rising rise_constraint | along index_2 at index_1 2.5074 ns | 1.069 | 0.26748 | 0.516 | 0.26748 |
| D hold_rising fall_constraint | along index_1 at index_2 0.0186 ns | 4.740 | 0.167928 | 0.402 | 0.242592 |
| D hold_rising fall_constraint | along index_1 at index_2 2.5074 ns | 3.367 | 0.815016 | 0.812 | 0.665688 |
| D hold_rising fall_constraint | along index_2 at index_1 0.0186 ns | 7.397 | 0.242592 | 0.550 | 0.124374 |
| D hold_rising fall_constraint | along index_2 at index_1 2.5074 ns | 1.070 | 0.242592 | 0.217 | 0.242592 |
| RESET_B recovery_rising rise_constraint | along index_1 at index_2 0.0186 ns | 0.810 | 0.242592 | 0.103 | 0.416808 |
| RESET_B recovery_rising rise_constraint | along index_1 at index_2 2.5074 ns | 4.698 | 0.242592 | 0.466 | 0.242592 |
| RESET_B recovery_rising rise_constraint | along index_2 at index_1 0.0186 ns | 4.467 | 0.242592 | 0.525 | 1.03901 |
| RESET_B recovery_rising rise_constraint | along index_2 at index_1 2.5074 ns | 0.750 | 0.242592 | 0.105 | 1.03901 |
| RESET_B removal_rising rise_constraint | along index_1 at index_2 0.0186 ns | 1.109 | 0.242592 | 0.112 | 0.26748 |
| RESET_B removal_rising rise_constraint | along index_1 at index_2 2.5074 ns | 5.229 | 0.242592 | 0.312 | 0.04971 |
| RESET_B removal_rising rise_constraint | along index_2 at index_1 0.0186 ns | 4.002 | 0.242592 | 0.414 | 0.04971 |
| RESET_B removal_rising rise_constraint | along index_2 at index_1 2.5074 ns | 0.659 | 0.167928 | 0.079 | 0.416808 |
| RESET_B min_pulse_width fall_constraint | along its transition | 3.132 | 0.14304 | 0.564 | 0.36081 |

Worst on the shipped axes: 10.030. Worst on the written axes: 0.951.

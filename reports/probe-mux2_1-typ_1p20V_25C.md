# Off-grid probe at typ_1p20V_25C

Run: `python -m rejoule probe --written --corner typ_1p20V_25C --cells sg13g2_mux2_1` on commit cb297e6, 2026-12-21. Cells: sg13g2_mux2_1.
Points 4603, of which 0 were simulated in 0.0 ngspice CPU minutes.

Each round simulates every arc state at the midpoint of every interval of both axes, on the
other axis's grid lines and at the interval centres, and compares the result with bilinear
interpolation of the round's grid. A pin with several arc states is judged as its group without
`when` as well, whose delay is the slowest state's and whose transition the largest, point by
point, as the library writes them. The error is divided by the bound (5% or 2 ps for delay
and transition, 5% or 0.2 fJ for energy, whichever is larger), so a ratio above 1 is a miss.
An interval with a miss on a midline gets its midpoint added to the index, for every cell.
A miss at an interval centre splits both intervals, unless a midline miss splits one of them.
The next round judges the refined grid.

The first round judges the axes that the cells are written on, the shipped points with those of
`rejoule/cells/grid.toml`, rather than the shipped axes alone.

## Round 0

Slew positions [0, 0.5, 1, 2, 3, 4, 4.5, 5, 5.5, 6], load positions [0, 0.125, 0.25, 0.5, 1, 2, 3, 4, 5, 6] (k + f is fraction f of the shipped interval k + 1).

| interval midpoint | worst ratio | cell | arc | table | slew (ns) | load (pF) | simulated | interpolated |
|---|---|---|---|---|---|---|---|---|
| slew 0.25 | 0.17 | sg13g2_mux2_1 | S->X when !A0&A1 | rise_power | 0.0381 | 0.001 | 5.607 fJ | 5.654 fJ |
| slew 0.75 | 0.08 | sg13g2_mux2_1 | A0->X when A1&!S | rise_power | 0.0771 | 0.0066 | 3.865 fJ | 3.882 fJ |
| slew 1.5 | 0.41 | sg13g2_mux2_1 | A1->X when !A0&S | fall_transition | 0.1353 | 0.001 | 28.9 ps | 29.7 ps |
| slew 2.5 | 0.24 | sg13g2_mux2_1 | A1->X when !A0&S | cell_rise | 0.2517 | 0.001 | 152.7 ps | 150.9 ps |
| slew 3.5 | 0.28 | sg13g2_mux2_1 | A1->X when !A0&S | cell_rise | 0.4851 | 0.001 | 198.7 ps | 196.0 ps |
| slew 4.25 | 0.11 | sg13g2_mux2_1 | S->X without when | cell_rise | 0.79635 | 0.0066 | 273.0 ps | 274.5 ps |
| slew 4.75 | 0.07 | sg13g2_mux2_1 | S->X without when | cell_rise | 1.10745 | 0.001 | 277.3 ps | 278.3 ps |
| slew 5.25 | 0.11 | sg13g2_mux2_1 | A1->X when !A0&S | cell_rise | 1.5741 | 0.001 | 311.8 ps | 310.2 ps |
| slew 5.75 | 0.06 | sg13g2_mux2_1 | A0->X when !A1&!S | cell_rise | 2.1963 | 0.001 | 351.4 ps | 350.5 ps |
| load 0.0625 | 0.30 | sg13g2_mux2_1 | A1->X when !A0&S | fall_transition | 0.3294 | 0.0024 | 44.8 ps | 44.1 ps |
| load 0.1875 | 0.08 | sg13g2_mux2_1 | A0->X when A1&!S | rise_transition | 1.263 | 0.0052 | 82.8 ps | 82.5 ps |
| load 0.375 | 0.12 | sg13g2_mux2_1 | A0->X when A1&!S | rise_transition | 0.3294 | 0.0094 | 60.4 ps | 60.8 ps |
| load 0.75 | 0.19 | sg13g2_mux2_1 | A0->X when A1&!S | rise_transition | 0.6408 | 0.0178 | 96.1 ps | 97.0 ps |
| load 1.5 | 0.14 | sg13g2_mux2_1 | A0->X when A1&!S | rise_transition | 1.8852 | 0.0312 | 165.6 ps | 166.7 ps |
| load 2.5 | 0.14 | sg13g2_mux2_1 | A1->X when A0&S | rise_transition | 2.5074 | 0.0519 | 243.4 ps | 245.1 ps |
| load 3.5 | 0.11 | sg13g2_mux2_1 | A1->X when !A0&S | fall_transition | 2.5074 | 0.0864 | 293.7 ps | 295.3 ps |
| load 4.5 | 0.06 | sg13g2_mux2_1 | A0->X when !A1&!S | fall_transition | 2.5074 | 0.144 | 452.6 ps | 453.9 ps |
| load 5.5 | 0.03 | sg13g2_mux2_1 | A0->X without when | fall_transition | 2.5074 | 0.24 | 731.5 ps | 732.5 ps |

Worst interval centre: ratio 0.49, sg13g2_mux2_1 A1->X when !A0&S fall_transition at 0.4851 ns and 0.0024 pF (52.0 ps simulated, 50.7 ps interpolated).

| cell | worst midpoint ratio | where | worst centre ratio | where |
|---|---|---|---|---|
| sg13g2_mux2_1 | 0.41 | A1->X when !A0&S fall_transition at 0.1353 ns, 0.001 pF | 0.49 | A1->X when !A0&S fall_transition at 0.4851 ns, 0.0024 pF |

## Result

The last round (0) has a worst ratio of 0.49, sg13g2_mux2_1 A1->X when !A0&S fall_transition at 0.4851 ns and 0.0024 pF (52.0 ps simulated, 50.7 ps interpolated).
The worst ratio of sg13g2_mux2_1 is 0.41 at the interval midpoints and 0.49 at the interval centres.
No interval of the last round's grid misses at its midpoints or its centre.

The worst ratio of each cell and kind of table in the last round:

| cell | tables | worst midpoint ratio | worst centre ratio |
|---|---|---|---|
| sg13g2_mux2_1 | delay | 0.28 | 0.40 |
| sg13g2_mux2_1 | transition | 0.41 | 0.49 |
| sg13g2_mux2_1 | energy | 0.21 | 0.21 |

The index points to add, as rejoule/cells/grid.toml writes them:

```
slew_inserts = [[1, 0.5], [5, 0.5], [6, 0.5]]
load_inserts = [[1, 0.125], [1, 0.25], [1, 0.5]]
```

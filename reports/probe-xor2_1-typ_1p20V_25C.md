# Off-grid probe at typ_1p20V_25C

Run: `python -m rejoule probe --written --corner typ_1p20V_25C --cells sg13g2_xor2_1` on commit cb297e6, 2026-12-21. Cells: sg13g2_xor2_1.
Points 3293, of which 0 were simulated in 0.0 ngspice CPU minutes.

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

Slew positions [0, 0.5, 1, 1.5, 2, 3, 4, 4.5, 5, 5.5, 6], load positions [0, 0.125, 0.25, 0.5, 1, 2, 3, 4, 5, 6] (k + f is fraction f of the shipped interval k + 1).

| interval midpoint | worst ratio | cell | arc | table | slew (ns) | load (pF) | simulated | interpolated |
|---|---|---|---|---|---|---|---|---|
| slew 0.25 | 0.54 | sg13g2_xor2_1 | B->X when A | fall_transition | 0.0381 | 0.001 | 29.1 ps | 30.2 ps |
| slew 0.75 | 0.24 | sg13g2_xor2_1 | A->X when B | rise_transition | 0.0771 | 0.001 | 40.0 ps | 40.4 ps |
| slew 1.25 | 0.33 | sg13g2_xor2_1 | B->X without when | rise_transition | 0.11595 | 0.001 | 39.2 ps | 39.9 ps |
| slew 1.75 | 0.38 | sg13g2_xor2_1 | B->X without when | rise_transition | 0.15465 | 0.0038 | 62.3 ps | 63.5 ps |
| slew 2.5 | 0.51 | sg13g2_xor2_1 | B->X without when | rise_transition | 0.2517 | 0.0122 | 134.3 ps | 137.8 ps |
| slew 3.5 | 0.31 | sg13g2_xor2_1 | B->X when A | cell_rise | 0.4851 | 0.001 | 123.7 ps | 121.8 ps |
| slew 4.25 | 0.14 | sg13g2_xor2_1 | A->X without when | cell_fall | 0.79635 | 0.0066 | 246.4 ps | 248.1 ps |
| slew 4.75 | 0.07 | sg13g2_xor2_1 | A->X when B | fall_power | 1.10745 | 0.0122 | -0.967 fJ | -0.952 fJ |
| slew 5.25 | 0.18 | sg13g2_xor2_1 | A->X when B | fall_power | 1.5741 | 0.0234 | -0.356 fJ | -0.319 fJ |
| slew 5.75 | 0.12 | sg13g2_xor2_1 | A->X when B | fall_power | 2.1963 | 0.039 | 0.458 fJ | 0.482 fJ |
| load 0.0625 | 0.40 | sg13g2_xor2_1 | A->X without when | cell_fall | 1.8852 | 0.0024 | 291.2 ps | 297.0 ps |
| load 0.1875 | 0.43 | sg13g2_xor2_1 | B->X without when | cell_fall | 1.263 | 0.0052 | 280.2 ps | 286.3 ps |
| load 0.375 | 0.16 | sg13g2_xor2_1 | B->X when A | cell_rise | 2.5074 | 0.0094 | 386.3 ps | 383.3 ps |
| load 0.75 | 0.22 | sg13g2_xor2_1 | A->X without when | cell_rise | 0.6408 | 0.0178 | 330.2 ps | 333.8 ps |
| load 1.5 | 0.58 | sg13g2_xor2_1 | A->X without when | cell_fall | 0.0186 | 0.0312 | 169.9 ps | 174.8 ps |
| load 2.5 | 0.27 | sg13g2_xor2_1 | B->X when A | fall_power | 2.5074 | 0.0519 | 3.237 fJ | 3.292 fJ |
| load 3.5 | 0.30 | sg13g2_xor2_1 | B->X when A | fall_power | 2.5074 | 0.0864 | 2.441 fJ | 2.500 fJ |
| load 4.5 | 0.29 | sg13g2_xor2_1 | B->X when A | fall_power | 2.5074 | 0.144 | 1.737 fJ | 1.795 fJ |
| load 5.5 | 0.25 | sg13g2_xor2_1 | B->X when A | fall_power | 2.5074 | 0.24 | 1.170 fJ | 1.220 fJ |

Worst interval centre: ratio 0.61, sg13g2_xor2_1 B->X without when rise_transition at 0.2517 ns and 0.0178 pF (174.5 ps simulated, 179.8 ps interpolated).

| cell | worst midpoint ratio | where | worst centre ratio | where |
|---|---|---|---|---|
| sg13g2_xor2_1 | 0.58 | A->X without when cell_fall at 0.0186 ns, 0.0312 pF | 0.61 | B->X without when rise_transition at 0.2517 ns, 0.0178 pF |

## Result

The last round (0) has a worst ratio of 0.61, sg13g2_xor2_1 B->X without when rise_transition at 0.2517 ns and 0.0178 pF (174.5 ps simulated, 179.8 ps interpolated).
The worst ratio of sg13g2_xor2_1 is 0.58 at the interval midpoints and 0.61 at the interval centres.
No interval of the last round's grid misses at its midpoints or its centre.

The worst ratio of each cell and kind of table in the last round:

| cell | tables | worst midpoint ratio | worst centre ratio |
|---|---|---|---|
| sg13g2_xor2_1 | delay | 0.58 | 0.50 |
| sg13g2_xor2_1 | transition | 0.54 | 0.61 |
| sg13g2_xor2_1 | energy | 0.30 | 0.37 |

The index points to add, as rejoule/cells/grid.toml writes them:

```
slew_inserts = [[1, 0.5], [2, 0.5], [5, 0.5], [6, 0.5]]
load_inserts = [[1, 0.125], [1, 0.25], [1, 0.5]]
```

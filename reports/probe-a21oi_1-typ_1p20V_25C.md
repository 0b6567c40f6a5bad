# Off-grid probe at typ_1p20V_25C

Run: `python -m rejoule probe --written --corner typ_1p20V_25C --cells sg13g2_a21oi_1` on commit cb297e6, 2026-12-21. Cells: sg13g2_a21oi_1.
Points 3716, of which 0 were simulated in 0.0 ngspice CPU minutes.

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
| slew 0.25 | 0.80 | sg13g2_a21oi_1 | B1->Y when !A1&A2 | rise_transition | 0.0381 | 0.001 | 29.7 ps | 31.3 ps |
| slew 0.75 | 0.35 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | rise_transition | 0.0771 | 0.001 | 32.7 ps | 32.0 ps |
| slew 1.5 | 0.38 | sg13g2_a21oi_1 | B1->Y when A1&!A2 | rise_transition | 0.1353 | 0.001 | 55.6 ps | 54.5 ps |
| slew 2.5 | 0.30 | sg13g2_a21oi_1 | B1->Y when !A1&A2 | fall_transition | 0.2517 | 0.039 | 139.0 ps | 141.1 ps |
| slew 3.5 | 0.33 | sg13g2_a21oi_1 | B1->Y when !A1&A2 | fall_transition | 0.4851 | 0.0648 | 242.2 ps | 246.2 ps |
| slew 4.25 | 0.12 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_transition | 0.79635 | 0.108 | 399.6 ps | 402.0 ps |
| slew 4.75 | 0.07 | sg13g2_a21oi_1 | A2->Y when A1&!B1 | fall_power | 1.10745 | 0.0122 | 0.947 fJ | 0.961 fJ |
| slew 5.25 | 0.18 | sg13g2_a21oi_1 | A2->Y when A1&!B1 | fall_power | 1.5741 | 0.0234 | 1.565 fJ | 1.602 fJ |
| slew 5.75 | 0.12 | sg13g2_a21oi_1 | A2->Y when A1&!B1 | fall_power | 2.1963 | 0.039 | 2.386 fJ | 2.409 fJ |
| load 0.0625 | 0.30 | sg13g2_a21oi_1 | B1->Y when !A1&A2 | cell_fall | 2.5074 | 0.0024 | 181.4 ps | 178.7 ps |
| load 0.1875 | 0.11 | sg13g2_a21oi_1 | B1->Y when !A1&A2 | cell_fall | 2.5074 | 0.0052 | 248.8 ps | 247.4 ps |
| load 0.375 | 0.19 | sg13g2_a21oi_1 | B1->Y when !A1&A2 | fall_transition | 0.0966 | 0.0094 | 43.0 ps | 43.4 ps |
| load 0.75 | 0.29 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 1.8852 | 0.0178 | 2.968 fJ | 3.026 fJ |
| load 1.5 | 0.28 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.0312 | 4.013 fJ | 4.069 fJ |
| load 2.5 | 0.32 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.0519 | 3.085 fJ | 3.148 fJ |
| load 3.5 | 0.33 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.0864 | 2.206 fJ | 2.272 fJ |
| load 4.5 | 0.32 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.144 | 1.437 fJ | 1.501 fJ |
| load 5.5 | 0.27 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.24 | 0.825 fJ | 0.879 fJ |

Worst interval centre: ratio 0.80, sg13g2_a21oi_1 B1->Y when !A1&!A2 rise_transition at 0.0381 ns and 0.0024 pF (29.9 ps simulated, 31.5 ps interpolated).

| cell | worst midpoint ratio | where | worst centre ratio | where |
|---|---|---|---|---|
| sg13g2_a21oi_1 | 0.80 | B1->Y when !A1&A2 rise_transition at 0.0381 ns, 0.001 pF | 0.80 | B1->Y when !A1&!A2 rise_transition at 0.0381 ns, 0.0024 pF |

## Result

The last round (0) has a worst ratio of 0.80, sg13g2_a21oi_1 B1->Y when !A1&!A2 rise_transition at 0.0381 ns and 0.0024 pF (29.9 ps simulated, 31.5 ps interpolated).
The worst ratio of sg13g2_a21oi_1 is 0.80 at the interval midpoints and 0.80 at the interval centres.
No interval of the last round's grid misses at its midpoints or its centre.

The worst ratio of each cell and kind of table in the last round:

| cell | tables | worst midpoint ratio | worst centre ratio |
|---|---|---|---|
| sg13g2_a21oi_1 | delay | 0.50 | 0.58 |
| sg13g2_a21oi_1 | transition | 0.80 | 0.80 |
| sg13g2_a21oi_1 | energy | 0.33 | 0.40 |

The index points to add, as rejoule/cells/grid.toml writes them:

```
slew_inserts = [[1, 0.5], [5, 0.5], [6, 0.5]]
load_inserts = [[1, 0.125], [1, 0.25], [1, 0.5]]
```

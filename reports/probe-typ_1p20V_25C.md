# Off-grid probe at typ_1p20V_25C

Run: `make probe` on commit 677312f, 2026-12-19. Cells: sg13g2_a21oi_1, sg13g2_buf_8.
Points 2190, of which 636 were simulated in 14.6 ngspice CPU minutes.

Each round simulates every arc state at the midpoint of every interval of both axes, on the
other axis's grid lines and at the interval centres, and compares the result with bilinear
interpolation of the round's grid. The error is divided by the bound (5% or 2 ps for delay
and transition, 5% or 0.2 fJ for energy, whichever is larger), so a ratio above 1 is a miss.
An interval with a miss on a midline gets its midpoint added to the index, for every cell.
A miss at an interval centre splits both intervals, unless a midline miss splits one of them.
The next round judges the refined grid.

## Round 0

Slew positions [0, 1, 2, 3, 4, 5, 6], load positions [0, 1, 2, 3, 4, 5, 6] (k + f is fraction f of the shipped interval k + 1).

| interval midpoint | worst ratio | cell | arc | table | slew (ns) | load (pF) | simulated | interpolated |
|---|---|---|---|---|---|---|---|---|
| slew 0.5 | 1.54 | sg13g2_a21oi_1 | B1->Y when A1&!A2 | rise_transition | 0.0576 | 0.001 | 39.1 ps | 42.2 ps |
| slew 1.5 | 0.37 | sg13g2_a21oi_1 | B1->Y when A1&!A2 | rise_transition | 0.1353 | 0.001 | 55.5 ps | 54.5 ps |
| slew 2.5 | 0.30 | sg13g2_a21oi_1 | B1->Y when !A1&A2 | fall_transition | 0.2517 | 0.039 | 138.9 ps | 141.1 ps |
| slew 3.5 | 0.33 | sg13g2_a21oi_1 | B1->Y when !A1&A2 | fall_transition | 0.4851 | 0.0648 | 242.2 ps | 246.1 ps |
| slew 4.5 | 0.34 | sg13g2_a21oi_1 | B1->Y when !A1&A2 | cell_fall | 0.9519 | 0.001 | 107.5 ps | 105.7 ps |
| slew 5.5 | 0.59 | sg13g2_a21oi_1 | A2->Y when A1&!B1 | fall_power | 1.8852 | 0.039 | 1.792 fJ | 1.909 fJ |
| load 0.5 | 2.32 | sg13g2_a21oi_1 | B1->Y when !A1&A2 | cell_fall | 2.5074 | 0.0122 | 375.5 ps | 331.9 ps |
| load 1.5 | 0.28 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.0312 | 4.012 fJ | 4.068 fJ |
| load 2.5 | 0.31 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.0519 | 3.084 fJ | 3.147 fJ |
| load 3.5 | 0.33 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.0864 | 2.205 fJ | 2.272 fJ |
| load 4.5 | 0.32 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.144 | 1.436 fJ | 1.500 fJ |
| load 5.5 | 0.27 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.24 | 0.824 fJ | 0.879 fJ |

Worst interval centre: ratio 2.65, sg13g2_a21oi_1 B1->Y when !A1&!A2 fall_power at 1.8852 ns and 0.0122 pF (3.441 fJ simulated, 3.971 fJ interpolated).

## Round 1

Slew positions [0, 0.5, 1, 2, 3, 4, 5, 6], load positions [0, 0.5, 1, 2, 3, 4, 5, 6] (k + f is fraction f of the shipped interval k + 1).

| interval midpoint | worst ratio | cell | arc | table | slew (ns) | load (pF) | simulated | interpolated |
|---|---|---|---|---|---|---|---|---|
| slew 0.25 | 0.80 | sg13g2_a21oi_1 | B1->Y when !A1&A2 | rise_transition | 0.0381 | 0.001 | 29.7 ps | 31.3 ps |
| slew 0.75 | 0.35 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | rise_transition | 0.0771 | 0.001 | 32.7 ps | 32.0 ps |
| slew 1.5 | 0.37 | sg13g2_a21oi_1 | B1->Y when A1&!A2 | rise_transition | 0.1353 | 0.001 | 55.5 ps | 54.5 ps |
| slew 2.5 | 0.30 | sg13g2_a21oi_1 | B1->Y when !A1&A2 | fall_transition | 0.2517 | 0.039 | 138.9 ps | 141.1 ps |
| slew 3.5 | 0.33 | sg13g2_a21oi_1 | B1->Y when !A1&A2 | fall_transition | 0.4851 | 0.0648 | 242.2 ps | 246.1 ps |
| slew 4.5 | 0.36 | sg13g2_a21oi_1 | A2->Y when A1&!B1 | fall_power | 0.9519 | 0.0122 | 0.660 fJ | 0.731 fJ |
| slew 5.5 | 0.59 | sg13g2_a21oi_1 | A2->Y when A1&!B1 | fall_power | 1.8852 | 0.039 | 1.792 fJ | 1.909 fJ |
| load 0.25 | 1.43 | sg13g2_a21oi_1 | B1->Y when !A1&A2 | cell_fall | 2.5074 | 0.0066 | 277.9 ps | 258.0 ps |
| load 0.75 | 0.28 | sg13g2_a21oi_1 | B1->Y when !A1&A2 | fall_power | 2.5074 | 0.0178 | 4.723 fJ | 4.789 fJ |
| load 1.5 | 0.28 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.0312 | 4.012 fJ | 4.068 fJ |
| load 2.5 | 0.31 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.0519 | 3.084 fJ | 3.147 fJ |
| load 3.5 | 0.33 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.0864 | 2.205 fJ | 2.272 fJ |
| load 4.5 | 0.32 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.144 | 1.436 fJ | 1.500 fJ |
| load 5.5 | 0.27 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.24 | 0.824 fJ | 0.879 fJ |

Worst interval centre: ratio 1.73, sg13g2_a21oi_1 B1->Y when !A1&A2 cell_fall at 1.8852 ns and 0.0066 pF (251.1 ps simulated, 229.3 ps interpolated).

## Round 2

Slew positions [0, 0.5, 1, 2, 3, 4, 5, 6], load positions [0, 0.25, 0.5, 1, 2, 3, 4, 5, 6] (k + f is fraction f of the shipped interval k + 1).

| interval midpoint | worst ratio | cell | arc | table | slew (ns) | load (pF) | simulated | interpolated |
|---|---|---|---|---|---|---|---|---|
| slew 0.25 | 0.80 | sg13g2_a21oi_1 | B1->Y when !A1&A2 | rise_transition | 0.0381 | 0.001 | 29.7 ps | 31.3 ps |
| slew 0.75 | 0.35 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | rise_transition | 0.0771 | 0.001 | 32.7 ps | 32.0 ps |
| slew 1.5 | 0.37 | sg13g2_a21oi_1 | B1->Y when A1&!A2 | rise_transition | 0.1353 | 0.001 | 55.5 ps | 54.5 ps |
| slew 2.5 | 0.30 | sg13g2_a21oi_1 | B1->Y when !A1&A2 | fall_transition | 0.2517 | 0.039 | 138.9 ps | 141.1 ps |
| slew 3.5 | 0.33 | sg13g2_a21oi_1 | B1->Y when !A1&A2 | fall_transition | 0.4851 | 0.0648 | 242.2 ps | 246.1 ps |
| slew 4.5 | 0.36 | sg13g2_a21oi_1 | A2->Y when A1&!B1 | fall_power | 0.9519 | 0.0066 | 0.798 fJ | 0.870 fJ |
| slew 5.5 | 0.59 | sg13g2_a21oi_1 | A2->Y when A1&!B1 | fall_power | 1.8852 | 0.039 | 1.792 fJ | 1.909 fJ |
| load 0.125 | 0.86 | sg13g2_buf_8 | A->X when always | rise_power | 1.263 | 0.024275 | 36.897 fJ | 38.477 fJ |
| load 0.375 | 0.18 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_transition | 0.0966 | 0.0094 | 43.2 ps | 43.6 ps |
| load 0.75 | 0.28 | sg13g2_a21oi_1 | B1->Y when !A1&A2 | fall_power | 2.5074 | 0.0178 | 4.723 fJ | 4.789 fJ |
| load 1.5 | 0.28 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.0312 | 4.012 fJ | 4.068 fJ |
| load 2.5 | 0.31 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.0519 | 3.084 fJ | 3.147 fJ |
| load 3.5 | 0.33 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.0864 | 2.205 fJ | 2.272 fJ |
| load 4.5 | 0.32 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.144 | 1.436 fJ | 1.500 fJ |
| load 5.5 | 0.27 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.24 | 0.824 fJ | 0.879 fJ |

Worst interval centre: ratio 1.06, sg13g2_a21oi_1 B1->Y when !A1&A2 cell_fall at 1.8852 ns and 0.0038 pF (198.3 ps simulated, 187.8 ps interpolated).

## Round 3

Slew positions [0, 0.5, 1, 2, 3, 4, 4.5, 5, 5.5, 6], load positions [0, 0.125, 0.25, 0.5, 1, 2, 3, 4, 5, 6] (k + f is fraction f of the shipped interval k + 1).

| interval midpoint | worst ratio | cell | arc | table | slew (ns) | load (pF) | simulated | interpolated |
|---|---|---|---|---|---|---|---|---|
| slew 0.25 | 0.80 | sg13g2_a21oi_1 | B1->Y when !A1&A2 | rise_transition | 0.0381 | 0.001 | 29.7 ps | 31.3 ps |
| slew 0.75 | 0.35 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | rise_transition | 0.0771 | 0.001 | 32.7 ps | 32.0 ps |
| slew 1.5 | 0.37 | sg13g2_a21oi_1 | B1->Y when A1&!A2 | rise_transition | 0.1353 | 0.001 | 55.5 ps | 54.5 ps |
| slew 2.5 | 0.30 | sg13g2_a21oi_1 | B1->Y when !A1&A2 | fall_transition | 0.2517 | 0.039 | 138.9 ps | 141.1 ps |
| slew 3.5 | 0.33 | sg13g2_a21oi_1 | B1->Y when !A1&A2 | fall_transition | 0.4851 | 0.0648 | 242.2 ps | 246.1 ps |
| slew 4.25 | 0.12 | sg13g2_a21oi_1 | B1->Y when !A1&A2 | cell_fall | 0.79635 | 0.001 | 101.2 ps | 100.6 ps |
| slew 4.75 | 0.07 | sg13g2_a21oi_1 | A2->Y when A1&!B1 | fall_power | 1.10745 | 0.0122 | 0.946 fJ | 0.961 fJ |
| slew 5.25 | 0.18 | sg13g2_a21oi_1 | A2->Y when A1&!B1 | fall_power | 1.5741 | 0.0234 | 1.565 fJ | 1.601 fJ |
| slew 5.75 | 0.12 | sg13g2_a21oi_1 | A2->Y when A1&!B1 | fall_power | 2.1963 | 0.039 | 2.385 fJ | 2.408 fJ |
| load 0.0625 | 0.44 | sg13g2_buf_8 | A->X when always | rise_power | 1.263 | 0.0126375 | 38.075 fJ | 38.910 fJ |
| load 0.1875 | 0.11 | sg13g2_a21oi_1 | B1->Y when !A1&A2 | cell_fall | 2.5074 | 0.0052 | 248.9 ps | 247.5 ps |
| load 0.375 | 0.18 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_transition | 0.0966 | 0.0094 | 43.2 ps | 43.6 ps |
| load 0.75 | 0.29 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 1.8852 | 0.0178 | 2.967 fJ | 3.025 fJ |
| load 1.5 | 0.28 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.0312 | 4.012 fJ | 4.068 fJ |
| load 2.5 | 0.31 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.0519 | 3.084 fJ | 3.147 fJ |
| load 3.5 | 0.33 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.0864 | 2.205 fJ | 2.272 fJ |
| load 4.5 | 0.32 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.144 | 1.436 fJ | 1.500 fJ |
| load 5.5 | 0.27 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.24 | 0.824 fJ | 0.879 fJ |

Worst interval centre: ratio 0.80, sg13g2_a21oi_1 B1->Y when !A1&!A2 rise_transition at 0.0381 ns and 0.0024 pF (29.9 ps simulated, 31.5 ps interpolated).

## Result

The last round's worst ratio is 0.80.
The index points to add, as rejoule/grid.toml writes them:

```
slew_inserts = [[1, 0.5], [5, 0.5], [6, 0.5]]
load_inserts = [[1, 0.125], [1, 0.25], [1, 0.5]]
```

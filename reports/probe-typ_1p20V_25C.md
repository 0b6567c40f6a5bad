# Off-grid probe at typ_1p20V_25C

Run: `make probe` on commit ad605f0, 2026-12-19. Cells: sg13g2_a21oi_1, sg13g2_buf_8.
Points 4825, of which 4825 were simulated in 80.6 ngspice CPU minutes.

Each round simulates every arc state at the midpoint of every interval of both axes, on the
other axis's grid lines and at the interval centres, and compares the result with bilinear
interpolation of the round's grid. The error is divided by the bound (5% or 2 ps for delay
and transition, 5% or 0.2 fJ for energy, whichever is larger), so a ratio above 1 is a miss.
An interval with a miss gets its midpoint added to the index, for every cell, and the next
round judges the refined grid.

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

Slew positions [0, 0.5, 1, 1.5, 2, 2.5, 3, 3.5, 4, 4.5, 5, 5.5, 6], load positions [0, 0.5, 1, 2, 3, 4, 5, 6] (k + f is fraction f of the shipped interval k + 1).

| interval midpoint | worst ratio | cell | arc | table | slew (ns) | load (pF) | simulated | interpolated |
|---|---|---|---|---|---|---|---|---|
| slew 0.25 | 0.80 | sg13g2_a21oi_1 | B1->Y when !A1&A2 | rise_transition | 0.0381 | 0.001 | 29.7 ps | 31.3 ps |
| slew 0.75 | 0.35 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | rise_transition | 0.0771 | 0.001 | 32.7 ps | 32.0 ps |
| slew 1.25 | 0.15 | sg13g2_a21oi_1 | A1->Y when A2&!B1 | rise_transition | 0.11595 | 0.001 | 38.8 ps | 38.5 ps |
| slew 1.75 | 0.05 | sg13g2_a21oi_1 | B1->Y when A1&!A2 | fall_transition | 0.15465 | 0.0122 | 67.9 ps | 68.1 ps |
| slew 2.25 | 0.11 | sg13g2_a21oi_1 | B1->Y when !A1&A2 | fall_transition | 0.21285 | 0.0234 | 97.2 ps | 97.8 ps |
| slew 2.75 | 0.06 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | rise_transition | 0.29055 | 0.0122 | 131.8 ps | 131.5 ps |
| slew 3.25 | 0.11 | sg13g2_a21oi_1 | B1->Y when !A1&A2 | fall_transition | 0.40725 | 0.0648 | 226.6 ps | 227.9 ps |
| slew 3.75 | 0.06 | sg13g2_a21oi_1 | B1->Y when !A1&A2 | fall_transition | 0.56295 | 0.0648 | 259.6 ps | 260.3 ps |
| slew 4.25 | 0.12 | sg13g2_a21oi_1 | B1->Y when !A1&A2 | cell_fall | 0.79635 | 0.001 | 101.2 ps | 100.6 ps |
| slew 4.75 | 0.07 | sg13g2_a21oi_1 | A2->Y when A1&!B1 | fall_power | 1.10745 | 0.0122 | 0.946 fJ | 0.961 fJ |
| slew 5.25 | 0.18 | sg13g2_a21oi_1 | A2->Y when A1&!B1 | fall_power | 1.5741 | 0.0234 | 1.565 fJ | 1.601 fJ |
| slew 5.75 | 0.12 | sg13g2_a21oi_1 | A2->Y when A1&!B1 | fall_power | 2.1963 | 0.039 | 2.385 fJ | 2.408 fJ |
| load 0.25 | 1.43 | sg13g2_a21oi_1 | B1->Y when !A1&A2 | cell_fall | 2.5074 | 0.0066 | 277.9 ps | 258.0 ps |
| load 0.75 | 0.29 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 1.8852 | 0.0178 | 2.967 fJ | 3.025 fJ |
| load 1.5 | 0.28 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.0312 | 4.012 fJ | 4.068 fJ |
| load 2.5 | 0.31 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.0519 | 3.084 fJ | 3.147 fJ |
| load 3.5 | 0.33 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.0864 | 2.205 fJ | 2.272 fJ |
| load 4.5 | 0.32 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.144 | 1.436 fJ | 1.500 fJ |
| load 5.5 | 0.27 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.24 | 0.824 fJ | 0.879 fJ |

Worst interval centre: ratio 1.51, sg13g2_a21oi_1 B1->Y when !A1&A2 cell_fall at 1.5741 ns and 0.0066 pF (234.7 ps simulated, 217.0 ps interpolated).

## Round 2

Slew positions [0, 0.5, 0.75, 1, 1.25, 1.5, 1.75, 2, 2.25, 2.5, 2.75, 3, 3.25, 3.5, 3.75, 4, 4.25, 4.5, 4.75, 5, 5.25, 5.5, 5.75, 6], load positions [0, 0.25, 0.5, 1, 2, 3, 4, 5, 6] (k + f is fraction f of the shipped interval k + 1).

| interval midpoint | worst ratio | cell | arc | table | slew (ns) | load (pF) | simulated | interpolated |
|---|---|---|---|---|---|---|---|---|
| slew 0.25 | 0.80 | sg13g2_a21oi_1 | B1->Y when !A1&A2 | rise_transition | 0.0381 | 0.001 | 29.7 ps | 31.3 ps |
| slew 0.625 | 0.07 | sg13g2_a21oi_1 | A1->Y when A2&!B1 | fall_transition | 0.06735 | 0.001 | 32.0 ps | 32.1 ps |
| slew 0.875 | 0.06 | sg13g2_buf_8 | A->X when always | fall_transition | 0.08685 | 0.001 | 13.2 ps | 13.3 ps |
| slew 1.125 | 0.04 | sg13g2_a21oi_1 | B1->Y when A1&!A2 | fall_transition | 0.106275 | 0.0066 | 45.3 ps | 45.4 ps |
| slew 1.375 | 0.11 | sg13g2_a21oi_1 | B1->Y when A1&!A2 | rise_transition | 0.125625 | 0.001 | 53.7 ps | 53.4 ps |
| slew 1.625 | 0.02 | sg13g2_a21oi_1 | A1->Y when A2&!B1 | cell_rise | 0.144975 | 0.0066 | 120.8 ps | 120.7 ps |
| slew 1.875 | 0.01 | sg13g2_a21oi_1 | B1->Y when A1&!A2 | fall_transition | 0.164325 | 0.0122 | 70.5 ps | 70.5 ps |
| slew 2.125 | 0.03 | sg13g2_a21oi_1 | B1->Y when !A1&A2 | fall_transition | 0.193425 | 0.0234 | 93.0 ps | 93.1 ps |
| slew 2.375 | 0.04 | sg13g2_a21oi_1 | B1->Y when !A1&A2 | rise_transition | 0.232275 | 0.0066 | 108.0 ps | 107.8 ps |
| slew 2.625 | 0.03 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | rise_transition | 0.271125 | 0.0122 | 127.1 ps | 126.9 ps |
| slew 2.875 | 0.01 | sg13g2_a21oi_1 | B1->Y when !A1&A2 | fall_transition | 0.309975 | 0.039 | 150.6 ps | 150.7 ps |
| slew 3.125 | 0.04 | sg13g2_a21oi_1 | B1->Y when !A1&A2 | rise_transition | 0.368325 | 0.0122 | 172.6 ps | 172.2 ps |
| slew 3.375 | 0.02 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_transition | 0.446175 | 0.0648 | 234.4 ps | 234.6 ps |
| slew 3.625 | 0.02 | sg13g2_a21oi_1 | B1->Y when A1&!A2 | fall_transition | 0.524025 | 0.0648 | 256.4 ps | 256.6 ps |
| slew 3.875 | 0.02 | sg13g2_a21oi_1 | B1->Y when !A1&A2 | rise_transition | 0.601875 | 0.0234 | 292.8 ps | 292.5 ps |
| slew 4.125 | 0.04 | sg13g2_a21oi_1 | B1->Y when !A1&A2 | cell_fall | 0.718575 | 0.001 | 97.7 ps | 97.5 ps |
| slew 4.375 | 0.03 | sg13g2_a21oi_1 | A2->Y when A1&!B1 | fall_power | 0.874125 | 0.0066 | 0.644 fJ | 0.649 fJ |
| slew 4.625 | 0.02 | sg13g2_a21oi_1 | A2->Y when A1&!B1 | fall_power | 1.02967 | 0.0066 | 0.960 fJ | 0.964 fJ |
| slew 4.875 | 0.02 | sg13g2_a21oi_1 | A2->Y when A1&!B1 | fall_power | 1.18522 | 0.0122 | 1.100 fJ | 1.104 fJ |
| slew 5.125 | 0.05 | sg13g2_a21oi_1 | A2->Y when A1&!B1 | fall_power | 1.41855 | 0.0234 | 1.267 fJ | 1.277 fJ |
| slew 5.375 | 0.04 | sg13g2_a21oi_1 | A2->Y when A1&!B1 | fall_power | 1.72965 | 0.039 | 1.516 fJ | 1.524 fJ |
| slew 5.625 | 0.03 | sg13g2_a21oi_1 | A2->Y when A1&!B1 | fall_power | 2.04075 | 0.039 | 2.082 fJ | 2.088 fJ |
| slew 5.875 | 0.03 | sg13g2_a21oi_1 | A2->Y when A1&!B1 | fall_power | 2.35185 | 0.0648 | 2.140 fJ | 2.146 fJ |
| load 0.125 | 0.88 | sg13g2_buf_8 | A->X when always | rise_power | 1.5741 | 0.024275 | 41.454 fJ | 43.274 fJ |
| load 0.375 | 0.18 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_transition | 0.0966 | 0.0094 | 43.2 ps | 43.6 ps |
| load 0.75 | 0.32 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.1963 | 0.0178 | 3.972 fJ | 4.036 fJ |
| load 1.5 | 0.28 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.0312 | 4.012 fJ | 4.068 fJ |
| load 2.5 | 0.31 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.0519 | 3.084 fJ | 3.147 fJ |
| load 3.5 | 0.33 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.0864 | 2.205 fJ | 2.272 fJ |
| load 4.5 | 0.32 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.144 | 1.436 fJ | 1.500 fJ |
| load 5.5 | 0.27 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.24 | 0.824 fJ | 0.879 fJ |

Worst interval centre: ratio 0.88, sg13g2_buf_8 A->X when always rise_power at 1.41855 ns and 0.024275 pF (39.155 fJ simulated, 40.875 fJ interpolated).

## Result

The last round's worst ratio is 0.88.
The index points to add, as rejoule/grid.toml writes them:

```
slew_inserts = [[1, 0.5], [1, 0.75], [2, 0.25], [2, 0.5], [2, 0.75], [3, 0.25], [3, 0.5], [3, 0.75], [4, 0.25], [4, 0.5], [4, 0.75], [5, 0.25], [5, 0.5], [5, 0.75], [6, 0.25], [6, 0.5], [6, 0.75]]
load_inserts = [[1, 0.25], [1, 0.5]]
```

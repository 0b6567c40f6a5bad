# Off-grid probe at typ_1p20V_25C

Run: `make probe` on commit 596a115, 2026-12-20. Cells: sg13g2_a21oi_1, sg13g2_buf_8, sg13g2_ebufn_2, sg13g2_mux2_1, sg13g2_xor2_1.
Points 36745, of which 13681 were simulated in 85.2 ngspice CPU minutes.

Each round simulates every arc state at the midpoint of every interval of both axes, on the
other axis's grid lines and at the interval centres, and compares the result with bilinear
interpolation of the round's grid. The error is divided by the bound (5% or 2 ps for delay
and transition, 5% or 0.2 fJ for energy, whichever is larger), so a ratio above 1 is a miss.
An interval with a miss on a midline gets its midpoint added to the index, for every cell.
A miss at an interval centre splits both intervals, unless a midline miss splits one of them.
The next round judges the refined grid.

The three-state enable and disable edges of sg13g2_ebufn_2 are probed as further
states beside the arcs, each with its delay, transition and energy tables. The load of a
three-state output is the external load on the net, without the output's own capacitance,
which the written tables add to their index. The same capacitance added to every index
value leaves every interpolation unchanged, so the ratios hold for the written tables.

## Round 0

Slew positions [0, 1, 2, 3, 4, 5, 6], load positions [0, 1, 2, 3, 4, 5, 6] (k + f is fraction f of the shipped interval k + 1).

| interval midpoint | worst ratio | cell | arc | table | slew (ns) | load (pF) | simulated | interpolated |
|---|---|---|---|---|---|---|---|---|
| slew 0.5 | 1.54 | sg13g2_a21oi_1 | B1->Y when A1&!A2 | rise_transition | 0.0576 | 0.001 | 39.2 ps | 42.2 ps |
| slew 1.5 | 0.41 | sg13g2_mux2_1 | A1->X when !A0&S | fall_transition | 0.1353 | 0.001 | 28.9 ps | 29.7 ps |
| slew 2.5 | 0.46 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 0.2517 | 0.001 | 67.4 ps | 65.9 ps |
| slew 3.5 | 0.81 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 0.4851 | 0.001 | 68.0 ps | 65.2 ps |
| slew 4.5 | 2.38 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 0.9519 | 0.001 | 35.9 ps | 31.2 ps |
| slew 5.5 | 1.89 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 1.8852 | 0.001 | -85.5 ps | -93.6 ps |
| load 0.5 | 8.53 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 2.5074 | 0.0239 | 273.0 ps | 156.5 ps |
| load 1.5 | 0.64 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 1.263 | 0.0624 | -15.0 ps | -16.2 ps |
| load 2.5 | 0.42 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 2.5074 | 0.1038 | -107.2 ps | -109.4 ps |
| load 3.5 | 1.05 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 2.5074 | 0.1728 | 59.2 ps | 56.1 ps |
| load 4.5 | 0.32 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.144 | 1.437 fJ | 1.501 fJ |
| load 5.5 | 0.27 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.24 | 0.825 fJ | 0.879 fJ |

Worst interval centre: ratio 7.16, sg13g2_ebufn_2 TE_B->Z three-state when A enable cell_rise at 1.8852 ns and 0.0239 pF (289.0 ps simulated, 185.5 ps interpolated).

| cell | worst midpoint ratio | where | worst centre ratio | where |
|---|---|---|---|---|
| sg13g2_a21oi_1 | 2.32 | B1->Y when !A1&A2 cell_fall at 2.5074 ns, 0.0122 pF | 2.65 | B1->Y when !A1&!A2 fall_power at 1.8852 ns, 0.0122 pF |
| sg13g2_buf_8 | 1.84 | A->X when always rise_power at 2.5074 ns, 0.0941 pF | 1.80 | A->X when always rise_power at 1.8852 ns, 0.0941 pF |
| sg13g2_ebufn_2 | 8.53 | TE_B->Z three-state when A enable cell_rise at 2.5074 ns, 0.0239 pF | 7.16 | TE_B->Z three-state when A enable cell_rise at 1.8852 ns, 0.0239 pF |
| sg13g2_mux2_1 | 1.16 | A1->X when !A0&S cell_fall at 0.0186 ns, 0.0122 pF | 1.26 | A1->X when A0&S cell_rise at 1.8852 ns, 0.0122 pF |
| sg13g2_xor2_1 | 1.99 | B->X when A cell_rise at 2.5074 ns, 0.0122 pF | 2.19 | B->X when A cell_rise at 1.8852 ns, 0.0122 pF |

## Round 1

Slew positions [0, 0.5, 1, 2, 3, 4, 4.5, 5, 5.5, 6], load positions [0, 0.5, 1, 2, 3, 3.5, 4, 5, 6] (k + f is fraction f of the shipped interval k + 1).

| interval midpoint | worst ratio | cell | arc | table | slew (ns) | load (pF) | simulated | interpolated |
|---|---|---|---|---|---|---|---|---|
| slew 0.25 | 0.97 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 0.0381 | 0.001 | 30.2 ps | 28.2 ps |
| slew 0.75 | 0.35 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | rise_transition | 0.0771 | 0.001 | 32.7 ps | 32.0 ps |
| slew 1.5 | 0.41 | sg13g2_mux2_1 | A1->X when !A0&S | fall_transition | 0.1353 | 0.001 | 28.9 ps | 29.7 ps |
| slew 2.5 | 0.46 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 0.2517 | 0.001 | 67.4 ps | 65.9 ps |
| slew 3.5 | 0.81 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 0.4851 | 0.001 | 68.0 ps | 65.2 ps |
| slew 4.25 | 0.58 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 0.79635 | 0.001 | 49.8 ps | 48.4 ps |
| slew 4.75 | 0.47 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 1.10745 | 0.001 | 19.6 ps | 18.7 ps |
| slew 5.25 | 1.25 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 1.5741 | 0.001 | -39.5 ps | -42.0 ps |
| slew 5.75 | 0.41 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 2.1963 | 0.1296 | 4.9 ps | 4.1 ps |
| load 0.25 | 11.96 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 2.5074 | 0.01245 | 105.1 ps | 42.2 ps |
| load 0.75 | 0.61 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 0.9519 | 0.03535 | -34.3 ps | -35.5 ps |
| load 1.5 | 0.64 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 1.263 | 0.0624 | -15.0 ps | -16.2 ps |
| load 2.5 | 1.01 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 1.8852 | 0.1038 | -9.7 ps | -11.7 ps |
| load 3.25 | 0.48 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 2.5074 | 0.1512 | 9.4 ps | 8.5 ps |
| load 3.75 | 0.12 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 2.5074 | 0.1944 | 107.5 ps | 106.9 ps |
| load 4.5 | 0.32 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.144 | 1.437 fJ | 1.501 fJ |
| load 5.5 | 0.27 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.24 | 0.825 fJ | 0.879 fJ |

Worst interval centre: ratio 8.97, sg13g2_ebufn_2 TE_B->Z three-state when A enable cell_rise at 2.1963 ns and 0.01245 pF (130.6 ps simulated, 72.0 ps interpolated).

| cell | worst midpoint ratio | where | worst centre ratio | where |
|---|---|---|---|---|
| sg13g2_a21oi_1 | 1.43 | B1->Y when !A1&A2 cell_fall at 2.5074 ns, 0.0066 pF | 1.63 | B1->Y when !A1&A2 cell_fall at 0.4851 ns, 0.0066 pF |
| sg13g2_buf_8 | 1.39 | A->X when always rise_power at 2.5074 ns, 0.04755 pF | 1.40 | A->X when always rise_power at 2.1963 ns, 0.04755 pF |
| sg13g2_ebufn_2 | 11.96 | TE_B->Z three-state when A enable cell_rise at 2.5074 ns, 0.01245 pF | 8.97 | TE_B->Z three-state when A enable cell_rise at 2.1963 ns, 0.01245 pF |
| sg13g2_mux2_1 | 0.83 | S->X when !A0&A1 rise_transition at 2.5074 ns, 0.0066 pF | 0.84 | S->X when !A0&A1 rise_transition at 2.1963 ns, 0.0066 pF |
| sg13g2_xor2_1 | 1.20 | B->X when A cell_rise at 2.5074 ns, 0.0066 pF | 1.24 | B->X when A cell_rise at 1.5741 ns, 0.0066 pF |

## Round 2

Slew positions [0, 0.5, 1, 2, 3, 4, 4.5, 5, 5.25, 5.5, 6], load positions [0, 0.25, 0.5, 1, 2, 2.5, 3, 3.5, 4, 5, 6] (k + f is fraction f of the shipped interval k + 1).

| interval midpoint | worst ratio | cell | arc | table | slew (ns) | load (pF) | simulated | interpolated |
|---|---|---|---|---|---|---|---|---|
| slew 0.25 | 0.97 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 0.0381 | 0.001 | 30.2 ps | 28.2 ps |
| slew 0.75 | 0.35 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | rise_transition | 0.0771 | 0.001 | 32.7 ps | 32.0 ps |
| slew 1.5 | 0.41 | sg13g2_mux2_1 | A1->X when !A0&S | fall_transition | 0.1353 | 0.001 | 28.9 ps | 29.7 ps |
| slew 2.5 | 0.46 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 0.2517 | 0.001 | 67.4 ps | 65.9 ps |
| slew 3.5 | 0.81 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 0.4851 | 0.001 | 68.0 ps | 65.2 ps |
| slew 4.25 | 0.58 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 0.79635 | 0.001 | 49.8 ps | 48.4 ps |
| slew 4.75 | 0.47 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 1.10745 | 0.001 | 19.6 ps | 18.7 ps |
| slew 5.125 | 0.36 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 1.41855 | 0.001 | -18.3 ps | -19.0 ps |
| slew 5.375 | 0.17 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 1.72965 | 0.001 | -62.0 ps | -62.5 ps |
| slew 5.75 | 0.41 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 2.1963 | 0.1296 | 4.9 ps | 4.1 ps |
| load 0.125 | 14.63 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 2.5074 | 0.006725 | -12.5 ps | -41.8 ps |
| load 0.375 | 0.76 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 2.5074 | 0.018175 | 196.5 ps | 189.1 ps |
| load 0.75 | 0.61 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 0.9519 | 0.03535 | -34.3 ps | -35.5 ps |
| load 1.5 | 0.64 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 1.263 | 0.0624 | -15.0 ps | -16.2 ps |
| load 2.25 | 0.29 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 1.5741 | 0.0909 | 6.4 ps | 5.8 ps |
| load 2.75 | 0.21 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 1.8852 | 0.1167 | 20.8 ps | 20.3 ps |
| load 3.25 | 0.48 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 2.5074 | 0.1512 | 9.4 ps | 8.5 ps |
| load 3.75 | 0.12 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 2.5074 | 0.1944 | 107.5 ps | 106.9 ps |
| load 4.5 | 0.32 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.144 | 1.437 fJ | 1.501 fJ |
| load 5.5 | 0.27 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.24 | 0.825 fJ | 0.879 fJ |

Worst interval centre: ratio 14.10, sg13g2_ebufn_2 TE_B->Z three-state when A enable cell_rise at 2.1963 ns and 0.006725 pF (23.9 ps simulated, -4.3 ps interpolated).

| cell | worst midpoint ratio | where | worst centre ratio | where |
|---|---|---|---|---|
| sg13g2_a21oi_1 | 0.80 | B1->Y when !A1&A2 rise_transition at 0.0381 ns, 0.001 pF | 0.96 | B1->Y when !A1&A2 cell_fall at 0.4851 ns, 0.0038 pF |
| sg13g2_buf_8 | 0.88 | A->X when always rise_power at 1.5741 ns, 0.024275 pF | 0.88 | A->X when always rise_power at 1.41855 ns, 0.024275 pF |
| sg13g2_ebufn_2 | 14.63 | TE_B->Z three-state when A enable cell_rise at 2.5074 ns, 0.006725 pF | 14.10 | TE_B->Z three-state when A enable cell_rise at 2.1963 ns, 0.006725 pF |
| sg13g2_mux2_1 | 0.62 | A1->X when !A0&S fall_transition at 0.0966 ns, 0.0038 pF | 0.73 | A1->X when !A0&S fall_transition at 0.4851 ns, 0.0038 pF |
| sg13g2_xor2_1 | 0.59 | B->X when A cell_rise at 2.5074 ns, 0.0038 pF | 0.71 | B->X when A cell_rise at 0.4851 ns, 0.0038 pF |

## Round 3

Slew positions [0, 0.5, 1, 2, 3, 4, 4.5, 5, 5.25, 5.5, 6], load positions [0, 0.125, 0.25, 0.5, 1, 2, 2.5, 3, 3.5, 4, 5, 6] (k + f is fraction f of the shipped interval k + 1).

| interval midpoint | worst ratio | cell | arc | table | slew (ns) | load (pF) | simulated | interpolated |
|---|---|---|---|---|---|---|---|---|
| slew 0.25 | 0.97 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 0.0381 | 0.001 | 30.2 ps | 28.2 ps |
| slew 0.75 | 0.40 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 0.0771 | 0.006725 | 33.4 ps | 34.3 ps |
| slew 1.5 | 0.41 | sg13g2_mux2_1 | A1->X when !A0&S | fall_transition | 0.1353 | 0.001 | 28.9 ps | 29.7 ps |
| slew 2.5 | 0.46 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 0.2517 | 0.001 | 67.4 ps | 65.9 ps |
| slew 3.5 | 0.81 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 0.4851 | 0.001 | 68.0 ps | 65.2 ps |
| slew 4.25 | 0.58 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 0.79635 | 0.001 | 49.8 ps | 48.4 ps |
| slew 4.75 | 0.47 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 1.10745 | 0.001 | 19.6 ps | 18.7 ps |
| slew 5.125 | 0.36 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 1.41855 | 0.001 | -18.3 ps | -19.0 ps |
| slew 5.375 | 0.18 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 1.72965 | 0.006725 | 71.2 ps | 70.6 ps |
| slew 5.75 | 0.94 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 2.1963 | 0.006725 | 23.9 ps | 22.0 ps |
| load 0.0625 | 4.65 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 1.8852 | 0.0038625 | -5.2 ps | -14.5 ps |
| load 0.1875 | 1.71 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 2.5074 | 0.0095875 | 50.6 ps | 46.3 ps |
| load 0.375 | 0.76 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 2.5074 | 0.018175 | 196.5 ps | 189.1 ps |
| load 0.75 | 0.61 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 0.9519 | 0.03535 | -34.3 ps | -35.5 ps |
| load 1.5 | 0.64 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 1.263 | 0.0624 | -15.0 ps | -16.2 ps |
| load 2.25 | 0.29 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 1.5741 | 0.0909 | 6.4 ps | 5.8 ps |
| load 2.75 | 0.21 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 1.8852 | 0.1167 | 20.8 ps | 20.3 ps |
| load 3.25 | 0.48 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 2.5074 | 0.1512 | 9.4 ps | 8.5 ps |
| load 3.75 | 0.12 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 2.5074 | 0.1944 | 107.5 ps | 106.9 ps |
| load 4.5 | 0.32 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.144 | 1.437 fJ | 1.501 fJ |
| load 5.5 | 0.27 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.24 | 0.825 fJ | 0.879 fJ |

Worst interval centre: ratio 5.44, sg13g2_ebufn_2 TE_B->Z three-state when A enable cell_rise at 2.1963 ns and 0.0038625 pF (-45.2 ps simulated, -57.5 ps interpolated).

| cell | worst midpoint ratio | where | worst centre ratio | where |
|---|---|---|---|---|
| sg13g2_a21oi_1 | 0.80 | B1->Y when !A1&A2 rise_transition at 0.0381 ns, 0.001 pF | 0.80 | B1->Y when !A1&!A2 rise_transition at 0.0381 ns, 0.0024 pF |
| sg13g2_buf_8 | 0.44 | A->X when always rise_power at 1.263 ns, 0.0126375 pF | 0.45 | A->X when always rise_power at 1.10745 ns, 0.0126375 pF |
| sg13g2_ebufn_2 | 4.65 | TE_B->Z three-state when A enable cell_rise at 1.8852 ns, 0.0038625 pF | 5.44 | TE_B->Z three-state when A enable cell_rise at 2.1963 ns, 0.0038625 pF |
| sg13g2_mux2_1 | 0.41 | A1->X when !A0&S fall_transition at 0.1353 ns, 0.001 pF | 0.49 | A1->X when !A0&S fall_transition at 0.4851 ns, 0.0024 pF |
| sg13g2_xor2_1 | 0.54 | B->X when A fall_transition at 0.0381 ns, 0.001 pF | 0.46 | B->X when A cell_rise at 0.4851 ns, 0.0024 pF |

## Round 4

Slew positions [0, 0.5, 1, 2, 3, 4, 4.5, 5, 5.25, 5.5, 6], load positions [0, 0.0625, 0.125, 0.1875, 0.25, 0.5, 1, 2, 2.5, 3, 3.5, 4, 5, 6] (k + f is fraction f of the shipped interval k + 1).

| interval midpoint | worst ratio | cell | arc | table | slew (ns) | load (pF) | simulated | interpolated |
|---|---|---|---|---|---|---|---|---|
| slew 0.25 | 0.97 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 0.0381 | 0.001 | 30.2 ps | 28.2 ps |
| slew 0.75 | 0.40 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 0.0771 | 0.006725 | 33.4 ps | 34.3 ps |
| slew 1.5 | 0.41 | sg13g2_mux2_1 | A1->X when !A0&S | fall_transition | 0.1353 | 0.001 | 28.9 ps | 29.7 ps |
| slew 2.5 | 0.46 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 0.2517 | 0.001 | 67.4 ps | 65.9 ps |
| slew 3.5 | 0.81 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 0.4851 | 0.001 | 68.0 ps | 65.2 ps |
| slew 4.25 | 0.58 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 0.79635 | 0.001 | 49.8 ps | 48.4 ps |
| slew 4.75 | 0.47 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 1.10745 | 0.001 | 19.6 ps | 18.7 ps |
| slew 5.125 | 0.36 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 1.41855 | 0.001 | -18.3 ps | -19.0 ps |
| slew 5.375 | 0.31 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 1.72965 | 0.0038625 | 13.3 ps | 12.7 ps |
| slew 5.75 | 0.94 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 2.1963 | 0.006725 | 23.9 ps | 22.0 ps |
| load 0.03125 | 1.52 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 1.8852 | 0.00243125 | -42.1 ps | -45.3 ps |
| load 0.09375 | 0.86 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 2.5074 | 0.00529375 | -48.6 ps | -50.7 ps |
| load 0.15625 | 0.65 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 2.5074 | 0.00815625 | 20.4 ps | 19.1 ps |
| load 0.21875 | 0.23 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 2.5074 | 0.0110188 | 78.7 ps | 77.8 ps |
| load 0.375 | 0.76 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 2.5074 | 0.018175 | 196.5 ps | 189.1 ps |
| load 0.75 | 0.61 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 0.9519 | 0.03535 | -34.3 ps | -35.5 ps |
| load 1.5 | 0.64 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 1.263 | 0.0624 | -15.0 ps | -16.2 ps |
| load 2.25 | 0.29 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 1.5741 | 0.0909 | 6.4 ps | 5.8 ps |
| load 2.75 | 0.21 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 1.8852 | 0.1167 | 20.8 ps | 20.3 ps |
| load 3.25 | 0.48 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 2.5074 | 0.1512 | 9.4 ps | 8.5 ps |
| load 3.75 | 0.12 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 2.5074 | 0.1944 | 107.5 ps | 106.9 ps |
| load 4.5 | 0.32 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.144 | 1.437 fJ | 1.501 fJ |
| load 5.5 | 0.27 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.24 | 0.825 fJ | 0.879 fJ |

Worst interval centre: ratio 1.85, sg13g2_ebufn_2 TE_B->Z three-state when A enable cell_rise at 2.1963 ns and 0.00529375 pF (-8.8 ps simulated, -12.5 ps interpolated).

| cell | worst midpoint ratio | where | worst centre ratio | where |
|---|---|---|---|---|
| sg13g2_a21oi_1 | 0.80 | B1->Y when !A1&A2 rise_transition at 0.0381 ns, 0.001 pF | 0.78 | B1->Y when !A1&A2 rise_transition at 0.0381 ns, 0.0017 pF |
| sg13g2_buf_8 | 0.29 | A->X when always cell_fall at 0.4851 ns, 0.001 pF | 0.35 | A->X when always cell_fall at 0.4851 ns, 0.00681875 pF |
| sg13g2_ebufn_2 | 1.52 | TE_B->Z three-state when A enable cell_rise at 1.8852 ns, 0.00243125 pF | 1.85 | TE_B->Z three-state when A enable cell_rise at 2.1963 ns, 0.00529375 pF |
| sg13g2_mux2_1 | 0.41 | A1->X when !A0&S fall_transition at 0.1353 ns, 0.001 pF | 0.34 | A1->X when A0&S rise_transition at 0.4851 ns, 0.0017 pF |
| sg13g2_xor2_1 | 0.54 | B->X when A fall_transition at 0.0381 ns, 0.001 pF | 0.47 | B->X when A fall_transition at 0.0381 ns, 0.0017 pF |

## Round 5

Slew positions [0, 0.5, 1, 2, 3, 4, 4.5, 5, 5.25, 5.5, 5.75, 6], load positions [0, 0.03125, 0.0625, 0.09375, 0.125, 0.15625, 0.1875, 0.25, 0.5, 1, 2, 2.5, 3, 3.5, 4, 5, 6] (k + f is fraction f of the shipped interval k + 1).

| interval midpoint | worst ratio | cell | arc | table | slew (ns) | load (pF) | simulated | interpolated |
|---|---|---|---|---|---|---|---|---|
| slew 0.25 | 0.97 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 0.0381 | 0.001 | 30.2 ps | 28.2 ps |
| slew 0.75 | 0.40 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 0.0771 | 0.006725 | 33.4 ps | 34.3 ps |
| slew 1.5 | 0.41 | sg13g2_mux2_1 | A1->X when !A0&S | fall_transition | 0.1353 | 0.001 | 28.9 ps | 29.7 ps |
| slew 2.5 | 0.46 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 0.2517 | 0.001 | 67.4 ps | 65.9 ps |
| slew 3.5 | 0.81 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 0.4851 | 0.001 | 68.0 ps | 65.2 ps |
| slew 4.25 | 0.58 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 0.79635 | 0.001 | 49.8 ps | 48.4 ps |
| slew 4.75 | 0.47 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 1.10745 | 0.001 | 19.6 ps | 18.7 ps |
| slew 5.125 | 0.37 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 1.41855 | 0.00243125 | 16.6 ps | 15.9 ps |
| slew 5.375 | 0.31 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 1.72965 | 0.0038625 | 13.3 ps | 12.7 ps |
| slew 5.625 | 0.26 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 2.04075 | 0.006725 | 40.8 ps | 40.2 ps |
| slew 5.875 | 0.22 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 2.35185 | 0.00815625 | 37.5 ps | 37.0 ps |
| load 0.015625 | 0.42 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 1.5741 | 0.00171563 | -19.8 ps | -20.6 ps |
| load 0.046875 | 0.32 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 1.8852 | 0.00314687 | -23.0 ps | -23.6 ps |
| load 0.078125 | 0.27 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 2.1963 | 0.00457813 | -26.5 ps | -27.0 ps |
| load 0.109375 | 0.23 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 2.5074 | 0.00600937 | -30.1 ps | -30.5 ps |
| load 0.140625 | 0.18 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 2.5074 | 0.00744063 | 4.3 ps | 3.9 ps |
| load 0.171875 | 0.15 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 2.5074 | 0.00887188 | 35.8 ps | 35.5 ps |
| load 0.21875 | 0.23 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 2.5074 | 0.0110188 | 78.7 ps | 77.8 ps |
| load 0.375 | 0.76 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 2.5074 | 0.018175 | 196.5 ps | 189.1 ps |
| load 0.75 | 0.61 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 0.9519 | 0.03535 | -34.3 ps | -35.5 ps |
| load 1.5 | 0.64 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 1.263 | 0.0624 | -15.0 ps | -16.2 ps |
| load 2.25 | 0.29 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 1.5741 | 0.0909 | 6.4 ps | 5.8 ps |
| load 2.75 | 0.23 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 2.1963 | 0.1167 | -26.0 ps | -26.4 ps |
| load 3.25 | 0.48 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 2.5074 | 0.1512 | 9.4 ps | 8.5 ps |
| load 3.75 | 0.12 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 2.5074 | 0.1944 | 107.5 ps | 106.9 ps |
| load 4.5 | 0.32 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.144 | 1.437 fJ | 1.501 fJ |
| load 5.5 | 0.27 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.24 | 0.825 fJ | 0.879 fJ |

Worst interval centre: ratio 1.02, sg13g2_ebufn_2 TE_B->Z three-state when A disable cell_fall at 0.0381 ns and 0.00171563 pF (32.5 ps simulated, 30.4 ps interpolated).

| cell | worst midpoint ratio | where | worst centre ratio | where |
|---|---|---|---|---|
| sg13g2_a21oi_1 | 0.80 | B1->Y when !A1&A2 rise_transition at 0.0381 ns, 0.001 pF | 0.79 | B1->Y when !A1&A2 rise_transition at 0.0381 ns, 0.00135 pF |
| sg13g2_buf_8 | 0.29 | A->X when always cell_fall at 0.4851 ns, 0.001 pF | 0.32 | A->X when always cell_fall at 0.4851 ns, 0.070825 pF |
| sg13g2_ebufn_2 | 0.97 | TE_B->Z three-state when A disable cell_fall at 0.0381 ns, 0.001 pF | 1.02 | TE_B->Z three-state when A disable cell_fall at 0.0381 ns, 0.00171563 pF |
| sg13g2_mux2_1 | 0.41 | A1->X when !A0&S fall_transition at 0.1353 ns, 0.001 pF | 0.36 | A1->X when !A0&S fall_transition at 0.1353 ns, 0.00135 pF |
| sg13g2_xor2_1 | 0.54 | B->X when A fall_transition at 0.0381 ns, 0.001 pF | 0.51 | B->X when A fall_transition at 0.0381 ns, 0.00135 pF |

## Round 6

Slew positions [0, 0.25, 0.5, 1, 2, 3, 4, 4.5, 5, 5.25, 5.5, 5.75, 6], load positions [0, 0.015625, 0.03125, 0.0625, 0.09375, 0.125, 0.15625, 0.1875, 0.25, 0.5, 1, 2, 2.5, 3, 3.5, 4, 5, 6] (k + f is fraction f of the shipped interval k + 1).

| interval midpoint | worst ratio | cell | arc | table | slew (ns) | load (pF) | simulated | interpolated |
|---|---|---|---|---|---|---|---|---|
| slew 0.125 | 0.36 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | rise_transition | 0.02835 | 0.001 | 21.1 ps | 21.8 ps |
| slew 0.375 | 0.40 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 0.04785 | 0.00529375 | 39.0 ps | 38.2 ps |
| slew 0.75 | 0.40 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 0.0771 | 0.006725 | 33.4 ps | 34.3 ps |
| slew 1.5 | 0.41 | sg13g2_mux2_1 | A1->X when !A0&S | fall_transition | 0.1353 | 0.001 | 28.9 ps | 29.7 ps |
| slew 2.5 | 0.46 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 0.2517 | 0.001 | 67.4 ps | 65.9 ps |
| slew 3.5 | 0.81 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 0.4851 | 0.001 | 68.0 ps | 65.2 ps |
| slew 4.25 | 0.58 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 0.79635 | 0.001 | 49.8 ps | 48.4 ps |
| slew 4.75 | 0.49 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 1.10745 | 0.00171563 | 34.8 ps | 33.8 ps |
| slew 5.125 | 0.37 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 1.41855 | 0.00243125 | 16.6 ps | 15.9 ps |
| slew 5.375 | 0.31 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 1.72965 | 0.0038625 | 13.3 ps | 12.7 ps |
| slew 5.625 | 0.26 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 2.04075 | 0.006725 | 40.8 ps | 40.2 ps |
| slew 5.875 | 0.22 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 2.35185 | 0.00815625 | 37.5 ps | 37.0 ps |
| load 0.0078125 | 0.11 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 1.5741 | 0.00135781 | -29.4 ps | -29.6 ps |
| load 0.0234375 | 0.10 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 1.5741 | 0.00207344 | -10.5 ps | -10.7 ps |
| load 0.046875 | 0.32 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 1.8852 | 0.00314687 | -23.0 ps | -23.6 ps |
| load 0.078125 | 0.27 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 2.1963 | 0.00457813 | -26.5 ps | -27.0 ps |
| load 0.109375 | 0.23 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 2.5074 | 0.00600937 | -30.1 ps | -30.5 ps |
| load 0.140625 | 0.18 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 2.5074 | 0.00744063 | 4.3 ps | 3.9 ps |
| load 0.171875 | 0.15 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 2.5074 | 0.00887188 | 35.8 ps | 35.5 ps |
| load 0.21875 | 0.23 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 2.5074 | 0.0110188 | 78.7 ps | 77.8 ps |
| load 0.375 | 0.76 | sg13g2_ebufn_2 | TE_B->Z three-state when A | enable cell_rise | 2.5074 | 0.018175 | 196.5 ps | 189.1 ps |
| load 0.75 | 0.61 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 0.9519 | 0.03535 | -34.3 ps | -35.5 ps |
| load 1.5 | 0.64 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 1.263 | 0.0624 | -15.0 ps | -16.2 ps |
| load 2.25 | 0.29 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 1.5741 | 0.0909 | 6.4 ps | 5.8 ps |
| load 2.75 | 0.23 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 2.1963 | 0.1167 | -26.0 ps | -26.4 ps |
| load 3.25 | 0.48 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 2.5074 | 0.1512 | 9.4 ps | 8.5 ps |
| load 3.75 | 0.12 | sg13g2_ebufn_2 | TE_B->Z three-state when A | disable cell_fall | 2.5074 | 0.1944 | 107.5 ps | 106.9 ps |
| load 4.5 | 0.32 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.144 | 1.437 fJ | 1.501 fJ |
| load 5.5 | 0.27 | sg13g2_a21oi_1 | B1->Y when !A1&!A2 | fall_power | 2.5074 | 0.24 | 0.825 fJ | 0.879 fJ |

Worst interval centre: ratio 0.80, sg13g2_ebufn_2 TE_B->Z three-state when A enable cell_rise at 0.4851 ns and 0.00135781 pF (72.3 ps simulated, 69.4 ps interpolated).

| cell | worst midpoint ratio | where | worst centre ratio | where |
|---|---|---|---|---|
| sg13g2_a21oi_1 | 0.38 | B1->Y when A1&!A2 rise_transition at 0.1353 ns, 0.00135 pF | 0.54 | B1->Y when !A1&A2 cell_fall at 0.4851 ns, 0.0178 pF |
| sg13g2_buf_8 | 0.29 | A->X when always cell_fall at 0.4851 ns, 0.001 pF | 0.32 | A->X when always cell_fall at 0.4851 ns, 0.070825 pF |
| sg13g2_ebufn_2 | 0.81 | TE_B->Z three-state when A enable cell_rise at 0.4851 ns, 0.001 pF | 0.80 | TE_B->Z three-state when A enable cell_rise at 0.4851 ns, 0.00135781 pF |
| sg13g2_mux2_1 | 0.41 | A1->X when !A0&S fall_transition at 0.1353 ns, 0.001 pF | 0.39 | A1->X when !A0&S fall_transition at 0.1353 ns, 0.001175 pF |
| sg13g2_xor2_1 | 0.31 | B->X when A cell_rise at 0.4851 ns, 0.001 pF | 0.45 | B->X when A cell_fall at 0.4851 ns, 0.0178 pF |

## Result

The last round (6) has a worst ratio of 0.81, sg13g2_ebufn_2 TE_B->Z three-state when A enable cell_rise at 0.4851 ns and 0.001 pF (68.0 ps simulated, 65.2 ps interpolated).
The worst ratio of sg13g2_a21oi_1 is 0.38 at the interval midpoints and 0.54 at the interval centres.
The worst ratio of sg13g2_buf_8 is 0.29 at the interval midpoints and 0.32 at the interval centres.
The worst ratio of sg13g2_ebufn_2 is 0.81 at the interval midpoints and 0.80 at the interval centres.
The worst ratio of sg13g2_mux2_1 is 0.41 at the interval midpoints and 0.39 at the interval centres.
The worst ratio of sg13g2_xor2_1 is 0.31 at the interval midpoints and 0.45 at the interval centres.
No interval of the last round's grid misses at its midpoints or its centre.

The worst ratio of each cell and kind of table in the last round:

| cell | tables | worst midpoint ratio | worst centre ratio |
|---|---|---|---|
| sg13g2_a21oi_1 | delay | 0.32 | 0.54 |
| sg13g2_a21oi_1 | transition | 0.38 | 0.49 |
| sg13g2_a21oi_1 | energy | 0.32 | 0.33 |
| sg13g2_buf_8 | delay | 0.29 | 0.32 |
| sg13g2_buf_8 | transition | 0.22 | 0.22 |
| sg13g2_buf_8 | energy | 0.10 | 0.10 |
| sg13g2_ebufn_2 | delay | 0.29 | 0.29 |
| sg13g2_ebufn_2 | transition | 0.22 | 0.23 |
| sg13g2_ebufn_2 | energy | 0.22 | 0.19 |
| sg13g2_ebufn_2 | enable delay | 0.81 | 0.80 |
| sg13g2_ebufn_2 | enable transition | 0.20 | 0.28 |
| sg13g2_ebufn_2 | enable energy | 0.06 | 0.06 |
| sg13g2_ebufn_2 | disable delay | 0.64 | 0.80 |
| sg13g2_ebufn_2 | disable transition | 0.26 | 0.26 |
| sg13g2_ebufn_2 | disable energy | 0.19 | 0.16 |
| sg13g2_mux2_1 | delay | 0.28 | 0.29 |
| sg13g2_mux2_1 | transition | 0.41 | 0.39 |
| sg13g2_mux2_1 | energy | 0.21 | 0.20 |
| sg13g2_xor2_1 | delay | 0.31 | 0.45 |
| sg13g2_xor2_1 | transition | 0.28 | 0.38 |
| sg13g2_xor2_1 | energy | 0.29 | 0.29 |

The index points to add, as rejoule/grid.toml writes them:

```
slew_inserts = [[1, 0.25], [1, 0.5], [5, 0.5], [6, 0.25], [6, 0.5], [6, 0.75]]
load_inserts = [[1, 0.015625], [1, 0.03125], [1, 0.0625], [1, 0.09375], [1, 0.125], [1, 0.15625], [1, 0.1875], [1, 0.25], [1, 0.5], [3, 0.5], [4, 0.5]]
```

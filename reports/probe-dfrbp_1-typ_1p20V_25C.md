# Off-grid probe at typ_1p20V_25C

Run: `python -m rejoule probe --written --corner typ_1p20V_25C --cells sg13g2_dfrbp_1 --jobs 3` (the same call made from Python before the flag existed) on commit 0b26cb3 with the probe changes committed as a1d92ad, 2026-12-21. Cells: sg13g2_dfrbp_1.
Points 4707, of which 4645 were simulated in 116.1 ngspice CPU minutes.

Each round simulates every arc state at the midpoint of every interval of both axes, on the
other axis's grid lines and at the interval centres, and compares the result with bilinear
interpolation of the round's grid. The error is divided by the bound (5% or 2 ps for delay
and transition, 5% or 0.2 fJ for energy, whichever is larger), so a ratio above 1 is a miss.
An interval with a miss on a midline gets its midpoint added to the index, for every cell.
A miss at an interval centre splits both intervals, unless a midline miss splits one of them.
The next round judges the refined grid.

The first round judges the axes that the cells are written on, the shipped points with those of
`rejoule/cells/grid.toml`, rather than the shipped axes alone.

The clock and clear or preset edges of sg13g2_dfrbp_1 are probed as further states, each
edge from its own stored state as the characterisation runs it. Where one edge moves Q and Q_N,
each output's energy is its share of the event, as its tables hold it, so every probed slew
runs at the first load as well, which the shares are taken from. Hidden power is not probed,
for a flop as for the other cells.

## Round 0

Slew positions [0, 0.5, 1, 2, 3, 4, 4.5, 5, 5.5, 6], load positions [0, 0.125, 0.25, 0.5, 1, 2, 3, 4, 5, 6] (k + f is fraction f of the shipped interval k + 1).

| interval midpoint | worst ratio | cell | arc | table | slew (ns) | load (pF) | simulated | interpolated |
|---|---|---|---|---|---|---|---|---|
| slew 0.25 | 0.03 | sg13g2_dfrbp_1 | CLK->Q_N rising_edge | rise_power | 0.0381 | 0.0234 | 13.129 fJ | 13.150 fJ |
| slew 0.75 | 0.03 | sg13g2_dfrbp_1 | CLK->Q_N rising_edge | cell_rise | 0.0771 | 0.001 | 147.6 ps | 147.4 ps |
| slew 1.5 | 0.11 | sg13g2_dfrbp_1 | CLK->Q_N rising_edge | cell_rise | 0.1353 | 0.001 | 169.8 ps | 168.8 ps |
| slew 2.5 | 0.16 | sg13g2_dfrbp_1 | CLK->Q_N rising_edge | cell_rise | 0.2517 | 0.001 | 203.0 ps | 201.3 ps |
| slew 3.5 | 0.21 | sg13g2_dfrbp_1 | RESET_B->Q_N preset when CLK&D | cell_rise | 0.4851 | 0.001 | 372.1 ps | 368.2 ps |
| slew 4.25 | 0.20 | sg13g2_dfrbp_1 | CLK->Q_N rising_edge | rise_power | 0.79635 | 0.3 | 14.647 fJ | 14.503 fJ |
| slew 4.75 | 0.18 | sg13g2_dfrbp_1 | RESET_B->Q_N preset when CLK&!D | rise_power | 1.10745 | 0.18 | 16.703 fJ | 16.854 fJ |
| slew 5.25 | 0.15 | sg13g2_dfrbp_1 | RESET_B->Q_N preset when CLK&!D | rise_power | 1.5741 | 0.18 | 17.262 fJ | 17.392 fJ |
| slew 5.75 | 0.13 | sg13g2_dfrbp_1 | CLK->Q_N rising_edge | rise_power | 2.1963 | 0.108 | 17.379 fJ | 17.490 fJ |
| load 0.0625 | 0.23 | sg13g2_dfrbp_1 | RESET_B->Q_N preset when !CLK&!D | rise_transition | 0.0186 | 0.0024 | 43.1 ps | 42.6 ps |
| load 0.1875 | 0.10 | sg13g2_dfrbp_1 | CLK->Q_N rising_edge | fall_transition | 0.174 | 0.0052 | 50.0 ps | 49.8 ps |
| load 0.375 | 0.16 | sg13g2_dfrbp_1 | CLK->Q_N rising_edge | fall_transition | 0.3294 | 0.0094 | 64.3 ps | 63.8 ps |
| load 0.75 | 0.11 | sg13g2_dfrbp_1 | CLK->Q_N rising_edge | cell_fall | 0.0186 | 0.0178 | 208.9 ps | 207.8 ps |
| load 1.5 | 0.06 | sg13g2_dfrbp_1 | RESET_B->Q_N preset when !CLK&D | rise_transition | 1.263 | 0.0312 | 148.4 ps | 148.8 ps |
| load 2.5 | 0.08 | sg13g2_dfrbp_1 | CLK->Q_N rising_edge | fall_transition | 2.5074 | 0.0519 | 176.7 ps | 177.4 ps |
| load 3.5 | 0.15 | sg13g2_dfrbp_1 | CLK->Q_N rising_edge | rise_power | 1.263 | 0.0864 | 15.446 fJ | 15.331 fJ |
| load 4.5 | 0.24 | sg13g2_dfrbp_1 | CLK->Q_N rising_edge | rise_power | 1.263 | 0.144 | 15.558 fJ | 15.372 fJ |
| load 5.5 | 0.22 | sg13g2_dfrbp_1 | CLK->Q_N rising_edge | rise_power | 0.6408 | 0.24 | 14.331 fJ | 14.171 fJ |

Worst interval centre: ratio 0.25, sg13g2_dfrbp_1 CLK->Q_N rising_edge fall_transition at 0.2517 ns and 0.0024 pF (38.5 ps simulated, 38.0 ps interpolated).

| cell | worst midpoint ratio | where | worst centre ratio | where |
|---|---|---|---|---|
| sg13g2_dfrbp_1 | 0.24 | CLK->Q_N rising_edge rise_power at 1.263 ns, 0.144 pF | 0.25 | CLK->Q_N rising_edge fall_transition at 0.2517 ns, 0.0024 pF |

## Result

The last round (0) has a worst ratio of 0.25, sg13g2_dfrbp_1 CLK->Q_N rising_edge fall_transition at 0.2517 ns and 0.0024 pF (38.5 ps simulated, 38.0 ps interpolated).
The worst ratio of sg13g2_dfrbp_1 is 0.24 at the interval midpoints and 0.25 at the interval centres.
No interval of the last round's grid misses at its midpoints or its centre.

The worst ratio of each cell and kind of table in the last round:

| cell | tables | worst midpoint ratio | worst centre ratio |
|---|---|---|---|
| sg13g2_dfrbp_1 | delay | 0.21 | 0.24 |
| sg13g2_dfrbp_1 | transition | 0.23 | 0.25 |
| sg13g2_dfrbp_1 | energy | 0.24 | 0.15 |

The index points to add, as rejoule/cells/grid.toml writes them:

```
slew_inserts = [[1, 0.5], [5, 0.5], [6, 0.5]]
load_inserts = [[1, 0.125], [1, 0.25], [1, 0.5]]
```

# OpenSTA's reading of sg13g2_ebufn_2 at typ_1p20V_25C

Run: `python -m rejoule.checks.three_state_sta --corner typ_1p20V_25C --library build/lib/rejoule_sg13g2_typ_1p20V_25C.lib --jobs 8 --report reports/ebufn_2-sta-typ_1p20V_25C.md` on commit e5297ec, 2026-12-21. Library: `build/lib/rejoule_sg13g2_typ_1p20V_25C.lib`. OpenSTA 3.1.0, ngspice-45 : Circuit level simulation program.
Points 147, of which 0 were simulated in this run (0.0 ngspice CPU minutes) and the rest read from the simulation cache of earlier runs of the same decks.

OpenSTA reads the library with the one-instance netlist `sta/ebufn_2.v`, and `sta/ebufn_2_dcalc.tcl`
sets the input transition of A and TE_B and the external load of Z and prints `report_dcalc` from A
and from TE_B to Z. The same edges are simulated in ngspice with the project's decks, loaded with
the same external load. OpenSTA's delay and slew are held to 5% of the direct value or 2 ps,
whichever is larger. A disable arc's direct slew is the transition that the disable gives Z
itself, in the run that leaves Z floating on its load: none, and so 0, while Z stays short of its
first slew threshold, and a run in which Z reaches it fails. The written rise_power and fall_power of each internal_power group of Z are
interpolated bilinearly at the external load plus Z's written rise or fall capacitance, as OpenSTA
reads them, and held to 5% of the direct energy or 0.2 fJ. A group without `when` is held to the
mean of its states. OpenSTA's load must be the external load plus Z's written capacitance to the
last digit it prints (0.000001 pF). The error columns give each error over its bound, and a figure
above 1 is a miss.

## Z's load with set_load 0

Z's written capacitance is 5.0771 fF rising and 5.0266 fF falling. With
`set_load 0` at 0.174 ns OpenSTA reads Z's net at:

| arc | OpenSTA's load (pF) | Z's written capacitance (pF) | error over bound |
|---|---|---|---|
| A ^ -> Z ^ | 0.005077 | 0.005077 | 0.120 |
| A v -> Z v | 0.005027 | 0.005027 | 0.450 |
| TE_B v -> Z Z1 | 0.005077 | 0.005077 | 0.120 |
| TE_B v -> Z Z0 | 0.005027 | 0.005027 | 0.450 |
| TE_B ^ -> Z 0Z | 0.005077 | 0.005077 | 0.120 |
| TE_B ^ -> Z 1Z | 0.005027 | 0.005027 | 0.450 |

## On the grid, 0.174 ns and 0.0468 pF

| arc | OpenSTA's load (pF) | delay, OpenSTA (ps) | delay, ngspice (ps) | error over bound | slew, OpenSTA (ps) | slew, ngspice (ps) | error over bound |
|---|---|---|---|---|---|---|---|
| A ^ -> Z ^ | 0.051877 | 250.92 | 250.92 | 0.000 | 201.97 | 201.97 | 0.000 |
| A v -> Z v | 0.051827 | 217.59 | 217.59 | 0.000 | 138.42 | 138.42 | 0.000 |
| TE_B v -> Z Z1 | 0.051877 | 214.50 | 214.50 | 0.000 | 203.40 | 203.40 | 0.000 |
| TE_B v -> Z Z0 | 0.051827 | 194.96 | 194.96 | 0.000 | 138.60 | 138.60 | 0.000 |
| TE_B ^ -> Z 0Z | 0.051877 | 182.23 | 182.23 | 0.000 | 0.00 | 0.00 | 0.000 |
| TE_B ^ -> Z 1Z | 0.051827 | 106.06 | 106.05 | 0.000 | 0.00 | 0.00 | 0.000 |

| internal_power group | table | written at the total capacitance (fJ) | ngspice (fJ) | error over bound |
|---|---|---|---|---|
| A->Z | rise_power | -0.1363 | -0.1363 | 0.000 |
| A->Z | fall_power | 11.8471 | 11.8471 | 0.000 |
| TE_B->Z when A | rise_power | 10.2636 | 10.2636 | 0.000 |
| TE_B->Z when A | fall_power | -4.1194 | -4.1194 | 0.000 |
| TE_B->Z when !A | rise_power | -5.0586 | -5.0586 | 0.000 |
| TE_B->Z when !A | fall_power | 16.8858 | 16.8858 | 0.000 |
| TE_B->Z | rise_power | 2.6025 | 2.6025 | 0.000 |
| TE_B->Z | fall_power | 6.3832 | 6.3832 | 0.000 |

## Between points, 2.2 ns and 0.15 pF

| arc | OpenSTA's load (pF) | delay, OpenSTA (ps) | delay, ngspice (ps) | error over bound | slew, OpenSTA (ps) | slew, ngspice (ps) | error over bound |
|---|---|---|---|---|---|---|---|
| A ^ -> Z ^ | 0.155077 | 793.16 | 793.13 | 0.001 | 620.03 | 619.99 | 0.001 |
| A v -> Z v | 0.155027 | 641.25 | 641.24 | 0.000 | 426.10 | 425.85 | 0.012 |
| TE_B v -> Z Z1 | 0.155077 | 1032.99 | 1035.86 | 0.055 | 881.97 | 882.53 | 0.013 |
| TE_B v -> Z Z0 | 0.155027 | 562.26 | 562.32 | 0.002 | 420.85 | 420.76 | 0.005 |
| TE_B ^ -> Z 0Z | 0.155077 | 483.55 | 483.43 | 0.005 | 0.00 | 0.00 | 0.000 |
| TE_B ^ -> Z 1Z | 0.155027 | 50.68 | 51.57 | 0.345 | 0.00 | 0.00 | 0.000 |

| internal_power group | table | written at the total capacitance (fJ) | ngspice (fJ) | error over bound |
|---|---|---|---|---|
| A->Z | rise_power | 5.8915 | 5.8940 | 0.009 |
| A->Z | fall_power | 17.9673 | 17.9713 | 0.004 |
| TE_B->Z when A | rise_power | 17.1841 | 17.1849 | 0.001 |
| TE_B->Z when A | fall_power | 2.1851 | 2.1861 | 0.005 |
| TE_B->Z when !A | rise_power | 1.4400 | 1.4396 | 0.002 |
| TE_B->Z when !A | fall_power | 23.7697 | 23.7690 | 0.001 |
| TE_B->Z | rise_power | 9.3120 | 9.3123 | 0.001 |
| TE_B->Z | fall_power | 12.9774 | 12.9776 | 0.000 |

## R1, the first load column (0.001 pF)

Every slew of the axis (0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074 ns) at 0.001 pF.
The table gives the worst slew of each arc or group and quantity.

| arc or group | quantity | slew (ns) | OpenSTA or written | ngspice | error over bound |
|---|---|---|---|---|---|
| A ^ -> Z ^ | load | 0.0186 | 0.006077 pF | 0.006077 pF | 0.120 |
| A ^ -> Z ^ | delay | 0.0381 | 63.66 ps | 63.66 ps | 0.000 |
| A ^ -> Z ^ | slew | 0.174 | 23.73 ps | 23.73 ps | 0.000 |
| A v -> Z v | load | 0.0186 | 0.006027 pF | 0.006027 pF | 0.450 |
| A v -> Z v | delay | 0.0186 | 58.67 ps | 58.67 ps | 0.000 |
| A v -> Z v | slew | 1.263 | 55.28 ps | 55.28 ps | 0.000 |
| TE_B v -> Z Z1 | load | 0.0186 | 0.006077 pF | 0.006077 pF | 0.120 |
| TE_B v -> Z Z1 | delay | 0.0186 | 30.84 ps | 30.84 ps | 0.000 |
| TE_B v -> Z Z1 | slew | 0.174 | 33.91 ps | 33.91 ps | 0.000 |
| TE_B v -> Z Z0 | load | 0.0186 | 0.006027 pF | 0.006027 pF | 0.450 |
| TE_B v -> Z Z0 | delay | 0.0186 | 48.23 ps | 48.23 ps | 0.000 |
| TE_B v -> Z Z0 | slew | 0.174 | 16.79 ps | 16.79 ps | 0.000 |
| TE_B ^ -> Z 0Z | load | 0.0186 | 0.006077 pF | 0.006077 pF | 0.120 |
| TE_B ^ -> Z 0Z | delay | 0.0186 | 48.68 ps | 48.68 ps | 0.000 |
| TE_B ^ -> Z 0Z | slew | 0.0186 | 0.00 ps | 0.00 ps | 0.000 |
| TE_B ^ -> Z 1Z | load | 0.0186 | 0.006027 pF | 0.006027 pF | 0.450 |
| TE_B ^ -> Z 1Z | delay | 0.0966 | 14.01 ps | 14.01 ps | 0.000 |
| TE_B ^ -> Z 1Z | slew | 0.0186 | 0.00 ps | 0.00 ps | 0.000 |
| A->Z | rise_power | 1.263 | 2.7707 fJ | 2.7707 fJ | 0.000 |
| A->Z | fall_power | 0.174 | 10.6893 fJ | 10.6893 fJ | 0.000 |
| TE_B->Z when A | rise_power | 0.3294 | 10.6723 fJ | 10.6723 fJ | 0.000 |
| TE_B->Z when A | fall_power | 0.3294 | -4.4641 fJ | -4.4641 fJ | 0.000 |
| TE_B->Z when !A | rise_power | 0.0381 | -4.5609 fJ | -4.5609 fJ | 0.000 |
| TE_B->Z when !A | fall_power | 0.0576 | 16.6950 fJ | 16.6950 fJ | 0.000 |
| TE_B->Z | rise_power | 0.0966 | 2.6769 fJ | 2.6769 fJ | 0.000 |
| TE_B->Z | fall_power | 1.5741 | 10.4605 fJ | 10.4605 fJ | 0.000 |

## Result

The worst error over its bound is A v -> Z v load at 2.2 ns and 0.15 pF: 0.155027 pF against 0.155027 pF, 0.450 of the bound.
None of the 396 figures misses.

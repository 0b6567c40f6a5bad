# OpenSTA's reading of sg13g2_ebufn_2 at typ_1p20V_25C

Run: `python -m rejoule.checks.three_state_sta --corner typ_1p20V_25C --library build/lib/rejoule_sg13g2_typ_1p20V_25C.lib --jobs 3 --report reports/ebufn_2-sta-typ_1p20V_25C.md` on commit 160b603, 2026-12-20. Library: `build/lib/rejoule_sg13g2_typ_1p20V_25C.lib`. OpenSTA 3.1.0, ngspice-45 : Circuit level simulation program.
Points 122, of which 0 were simulated in this run (0.0 ngspice CPU minutes) and the rest read from the simulation cache of earlier runs of the same decks.

OpenSTA reads the library with the one-instance netlist `sta/ebufn_2.v`, and `sta/ebufn_2_dcalc.tcl`
sets the input transition of A and TE_B and the external load of Z and prints `report_dcalc` from A
and from TE_B to Z. The same edges are simulated in ngspice with the project's decks, loaded with
the same external load. OpenSTA's delay and slew are held to 5% of the direct value or 2 ps,
whichever is larger. The written rise_power and fall_power of each internal_power group of Z are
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
| TE_B ^ -> Z 0Z | 0.051877 | 182.23 | 182.23 | 0.000 | 1412.71 | 1412.71 | 0.000 |
| TE_B ^ -> Z 1Z | 0.051827 | 106.06 | 106.05 | 0.000 | 1432.22 | 1432.22 | 0.000 |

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

## Between points, 2.2 ns and 0.1 pF

| arc | OpenSTA's load (pF) | delay, OpenSTA (ps) | delay, ngspice (ps) | error over bound | slew, OpenSTA (ps) | slew, ngspice (ps) | error over bound |
|---|---|---|---|---|---|---|---|
| A ^ -> Z ^ | 0.105077 | 649.74 | 650.45 | 0.022 | 422.56 | 421.85 | 0.034 |
| A v -> Z v | 0.105027 | 539.44 | 540.25 | 0.030 | 295.96 | 294.81 | 0.078 |
| TE_B v -> Z Z1 | 0.105077 | 800.95 | 812.03 | 0.273 | 715.92 | 718.09 | 0.060 |
| TE_B v -> Z Z0 | 0.105027 | 458.77 | 459.64 | 0.038 | 287.94 | 287.43 | 0.036 |
| TE_B ^ -> Z 0Z | 0.105077 | 383.32 | 383.46 | 0.008 | 2889.55 | 2889.56 | 0.000 |
| TE_B ^ -> Z 1Z | 0.105027 | -70.69 | -67.84 | 0.840 | 3035.83 | 3027.38 | 0.056 |

| internal_power group | table | written at the total capacitance (fJ) | ngspice (fJ) | error over bound |
|---|---|---|---|---|
| A->Z | rise_power | 5.7880 | 5.7795 | 0.029 |
| A->Z | fall_power | 17.8291 | 17.8263 | 0.003 |
| TE_B->Z when A | rise_power | 17.1889 | 17.1847 | 0.005 |
| TE_B->Z when A | fall_power | 2.1132 | 2.1078 | 0.027 |
| TE_B->Z when !A | rise_power | 1.4568 | 1.4488 | 0.040 |
| TE_B->Z when !A | fall_power | 23.7728 | 23.7679 | 0.004 |
| TE_B->Z | rise_power | 9.3228 | 9.3167 | 0.013 |
| TE_B->Z | fall_power | 12.9430 | 12.9378 | 0.008 |

## R1, the first load column (0.001 pF)

Every slew of the axis (0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074 ns) at 0.001 pF.
The table gives the worst slew of each arc or group and quantity.

| arc or group | quantity | slew (ns) | OpenSTA or written | ngspice | error over bound |
|---|---|---|---|---|---|
| A ^ -> Z ^ | load | 0.0186 | 0.006077 pF | 0.006077 pF | 0.120 |
| A ^ -> Z ^ | delay | 0.174 | 113.56 ps | 113.56 ps | 0.000 |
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
| TE_B ^ -> Z 0Z | slew | 2.5074 | 169.82 ps | 169.82 ps | 0.000 |
| TE_B ^ -> Z 1Z | load | 0.0186 | 0.006027 pF | 0.006027 pF | 0.450 |
| TE_B ^ -> Z 1Z | delay | 0.0966 | 14.01 ps | 14.01 ps | 0.000 |
| TE_B ^ -> Z 1Z | slew | 0.0966 | 170.98 ps | 170.98 ps | 0.000 |
| A->Z | rise_power | 1.263 | 2.7707 fJ | 2.7707 fJ | 0.000 |
| A->Z | fall_power | 0.174 | 10.6893 fJ | 10.6893 fJ | 0.000 |
| TE_B->Z when A | rise_power | 0.3294 | 10.6723 fJ | 10.6723 fJ | 0.000 |
| TE_B->Z when A | fall_power | 0.3294 | -4.4641 fJ | -4.4641 fJ | 0.000 |
| TE_B->Z when !A | rise_power | 2.5074 | 2.8567 fJ | 2.8567 fJ | 0.000 |
| TE_B->Z when !A | fall_power | 0.0576 | 16.6950 fJ | 16.6950 fJ | 0.000 |
| TE_B->Z | rise_power | 0.0966 | 2.6769 fJ | 2.6769 fJ | 0.000 |
| TE_B->Z | fall_power | 1.8852 | 11.5750 fJ | 11.5750 fJ | 0.000 |

## Result

The worst error over its bound is TE_B ^ -> Z 1Z delay at 2.2 ns and 0.1 pF: -70.69 ps against -67.84 ps, 0.840 of the bound.
None of the 318 figures misses.

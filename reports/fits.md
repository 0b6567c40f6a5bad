# Device fits

Made by `python -m rejoule devices --report reports/fits.md`. The Id tables and the fit records of every device and corner are in
build/devices/ and are not committed.

## Fit records at mos_tt_25C

Residuals are in per cent of the current, over the fit's points.

| device | fit | values | points | RMS residual | worst residual |
|---|---|---|---|---|---|
| sg13_lv_nmos_w1p00_l0p13 | alpha_power | k = 0.0006788, vt = 0.4763, alpha = 1.758 | 16 | 3.84% | 5.79% |
| sg13_lv_nmos_w1p00_l0p13 | subthreshold | i0 = 8.105e-07, vt = 0.3792, n = 1.407 | 17 | 0.40% | 0.89% |
| sg13_lv_nmos_w1p00_l0p13 | slope | s = 83.24 | 17 | 0.40% | 0.89% |
| sg13_lv_nmos_w1p00_l0p13 | dibl | eta = 0.06434, vtcc_low = 0.4532, vtcc_vdd = 0.3792 | 2 |  |  |
| sg13_lv_pmos_w1p00_l0p13 | alpha_power | k = 0.0003407, vt = 0.439, alpha = 1.819 | 16 | 1.79% | 2.72% |
| sg13_lv_pmos_w1p00_l0p13 | subthreshold | i0 = 8.091e-07, vt = 0.3835, n = 1.508 | 18 | 0.48% | 1.05% |
| sg13_lv_pmos_w1p00_l0p13 | slope | s = 89.21 | 18 | 0.48% | 1.05% |
| sg13_lv_pmos_w1p00_l0p13 | dibl | eta = 0.05847, vtcc_low = 0.4507, vtcc_vdd = 0.3835 | 2 |  |  |
| sg13_lv_nmos_w0p74_l0p13 | alpha_power | k = 0.0004934, vt = 0.4769, alpha = 1.773 | 16 | 3.92% | 5.93% |
| sg13_lv_nmos_w0p74_l0p13 | subthreshold | i0 = 6.011e-07, vt = 0.3837, n = 1.411 | 17 | 0.43% | 0.96% |
| sg13_lv_nmos_w0p74_l0p13 | slope | s = 83.5 | 17 | 0.43% | 0.96% |
| sg13_lv_nmos_w0p74_l0p13 | dibl | eta = 0.06331, vtcc_low = 0.4565, vtcc_vdd = 0.3837 | 2 |  |  |
| sg13_lv_pmos_w1p12_l0p13 | alpha_power | k = 0.0003804, vt = 0.439, alpha = 1.813 | 16 | 1.78% | 2.70% |
| sg13_lv_pmos_w1p12_l0p13 | subthreshold | i0 = 9.058e-07, vt = 0.3828, n = 1.502 | 18 | 0.48% | 1.06% |
| sg13_lv_pmos_w1p12_l0p13 | slope | s = 88.86 | 18 | 0.48% | 1.06% |
| sg13_lv_pmos_w1p12_l0p13 | dibl | eta = 0.05859, vtcc_low = 0.4502, vtcc_vdd = 0.3828 | 2 |  |  |

The alpha-power fit uses the supplies on the table's diagonal (Vgs = Vds, every 50 mV) at least
200 mV above VTcc at VDD and more than 25 mV from every Liberty corner voltage. At mos_tt_25C these are 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1, 1.05, 1.15, 1.25, 1.4, 1.45, 1.55, 1.6 V.
The subthreshold fit and the slope take Vds = VDD and the points two to four decades below the
constant-current threshold, with VT fixed at VTcc there, so I0 is the current the fit gives at VTcc.

## Every corner

| corner | table against .op | first drain interval without its added points | slope invariant (worst of four devices) | stack factor | stack factor of the channel | stack factor by hand | playback delay | playback energy | playback crowbar | playback Id | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt_25C | 3.66e-06% | 3.31 | 3.16e-10% | 4.2 | 4.95 | 7.98 | 0.02 | 0.276 | 0.0127 | 0.586 | 0 |
| mos_ss_25C | 2.24e-06% | 3.57 | 2.03e-10% | 2.69 | 4.92 | 8.43 | 0.0194 | 0.224 | 0.0189 | 0.594 | 0 |
| mos_ff_25C | 7.17e-06% | 3.25 | 7.62e-09% | 4.44 | 4.89 | 7.45 | 0.0214 | 0.331 | 0.00741 | 0.578 | 0 |
| mos_sf_25C | 5.07e-06% | 3.44 | 4.07e-11% | 3.59 | 4.95 | 8.2 | 0.0187 | 0.326 | 0.00607 | 0.582 | 0 |
| mos_fs_25C | 2.81e-06% | 3.37 | 3.21e-09% | 4.35 | 4.92 | 7.68 | 0.0212 | 0.232 | 0.0125 | 0.59 | 0 |
| mos_ff_m40C | 5.72e-06% | 3.79 | 1.45e-10% | 2.34 | 5.29 | 8.36 | 0.0213 | 0.335 | 0.0147 | 0.608 | 0 |
| mos_ss_125C | 1.9e-06% | 2.87 | 5.62e-10% | 4.32 | 4.37 | 7.48 | 0.0188 | 0.233 | 0.00843 | 0.555 | 0 |

The table column is the worst difference of each table's entry at Vgs 0.6 V and Vds VDD from a
separate .op with the device wired as in a cell (the pmos source at the supply). The next column
is the worst error, over the Id bound, that linear interpolation between Vds = 0 and 25 mV would
make at 12.5 mV, where the drain factor 1 - exp(-Vds/(kT/q)) bends most; the tables hold
points every 2.5 mV in that interval, so the playback's Id column does not meet it.
The playback columns are the worst error over the bound (5% or 2 ps, 5% or 0.2 fJ, 5% or 1 pA),
at a 0.3294 ns input transition into 64.8 fF, both edges, and for Id at every interval
midpoint of both devices' tables. The stack factor is the off current of one sg13_lv_nmos
(1.0 um by 0.13 um) over that of two in series at VDD, against the chapter's "about ten times"
("Subthreshold conduction"); the channel figure leaves out the leakage from each drain at VDD
to its gate, which the stack does not change, and the hand figure uses the fitted n and eta
and leaves out the upper device's body effect.

At mos_tt_25C the table's off current at Vgs = 0 is 1.06 times the fits' at Vds = VDD but
1.84 times at Vds = 50 mV, where the lower device of the stack sits (its middle node settles at
49.9 mV). The drain dependence of the off current is weaker than eta, which is taken at
the constant-current threshold, gives it, so the hand figure is high. Of the stack's supply
current, 19% leaks from the upper drain to its gate and does not pass the stack.

## Leakage of the cells from the fits at mos_tt_25C

Each state of the written library (liberty/rejoule_sg13g2_typ_1p20V_25C.lib) is predicted from the subthreshold fits of the
finger widths (0.74 um nmos, 1.12 um pmos), scaled to each device's width, with every
conducting device a short and each floating node balanced between the off devices around it.
Gate and junction leakage are not in the fits.

| cell | state | predicted (pW) | written (pW) | predicted over written |
|---|---|---|---|---|
| sg13g2_a21oi_1 | !A1&!A2&!B1 | 20.68 | 87.84 | 0.235 |
| sg13g2_a21oi_1 | !A1&!A2&B1 | 53.48 | 121.9 | 0.439 |
| sg13g2_a21oi_1 | !A1&A2&!B1 | 36.6 | 105.6 | 0.347 |
| sg13g2_a21oi_1 | !A1&A2&B1 | 53.48 | 125 | 0.428 |
| sg13g2_a21oi_1 | A1&!A2&!B1 | 36.6 | 78.97 | 0.464 |
| sg13g2_a21oi_1 | A1&!A2&B1 | 53.48 | 125 | 0.428 |
| sg13g2_a21oi_1 | A1&A2&!B1 | 107 | 138.8 | 0.770 |
| sg13g2_a21oi_1 | A1&A2&B1 | 15.37 | 96.25 | 0.160 |
| sg13g2_buf_8 | !A | 482.7 | 761.7 | 0.634 |
| sg13g2_buf_8 | A | 306.8 | 561.2 | 0.547 |

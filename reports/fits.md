# Device fits

Run: `python -m rejoule devices --report reports/fits.md` on commit caf73d3, 2026-12-21. The Id tables and the fit records of every device and corner are in
build/devices/ and are not committed.

## Held out

No fit sees Vds = 0.6 V, the diagonal's point there included (the fits' points are listed
below). The subthreshold record (with the floor added) is compared with the table at 0.6 V below its
own VT less 0.1 V, and the alpha-power record with drain above its own VT plus 0.1 V. The diagonal
alpha-power record has no drain term and claims nothing off the diagonal, so it is compared on the
diagonal at the supplies that its fit leaves out for lying within 25 mV of a Liberty corner voltage.
Errors are in per cent of the table's current, and a worst error above 10% is a listed miss (miss).

| corner | device | subthreshold median | subthreshold worst | alpha-power on the diagonal median | alpha-power on the diagonal worst | alpha-power with drain median | alpha-power with drain worst |
|---|---|---|---|---|---|---|---|
| mos_tt_25C | nmos_w1p00 | 1.9% | 3.5% | 2.9% | 5.5% | 4.9% | 10.8% (miss) |
| mos_tt_25C | pmos_w1p00 | 3.5% | 4.5% | 1.4% | 2.5% | 4.5% | 13.7% (miss) |
| mos_tt_25C | nmos_w0p74 | 2.0% | 3.7% | 3.0% | 5.6% | 4.9% | 10.5% (miss) |
| mos_tt_25C | pmos_w1p12 | 3.5% | 4.5% | 1.4% | 2.5% | 4.5% | 13.7% (miss) |
| mos_ss_25C | nmos_w1p00 | 1.1% | 5.2% | 3.4% | 6.9% | 5.0% | 8.8% |
| mos_ss_25C | pmos_w1p00 | 2.2% | 3.5% | 1.4% | 2.5% | 4.4% | 11.9% (miss) |
| mos_ss_25C | nmos_w0p74 | 1.2% | 5.1% | 2.9% | 5.1% | 5.1% | 8.8% |
| mos_ss_25C | pmos_w1p12 | 2.1% | 3.4% | 1.4% | 2.5% | 4.3% | 11.9% (miss) |
| mos_ff_25C | nmos_w1p00 | 1.8% | 2.5% | 3.3% | 7.5% | 5.6% | 11.9% (miss) |
| mos_ff_25C | pmos_w1p00 | 4.9% | 5.4% | 1.7% | 3.7% | 4.8% | 18.9% (miss) |
| mos_ff_25C | nmos_w0p74 | 1.8% | 2.4% | 3.3% | 7.6% | 5.4% | 11.4% (miss) |
| mos_ff_25C | pmos_w1p12 | 4.8% | 5.3% | 1.7% | 3.7% | 4.7% | 14.9% (miss) |
| mos_sf_25C | nmos_w1p00 | 1.6% | 4.8% | 3.1% | 6.1% | 5.0% | 9.6% |
| mos_sf_25C | pmos_w1p00 | 4.2% | 5.0% | 1.8% | 4.2% | 4.7% | 14.2% (miss) |
| mos_sf_25C | nmos_w0p74 | 1.6% | 4.6% | 3.2% | 6.3% | 5.0% | 9.9% |
| mos_sf_25C | pmos_w1p12 | 4.1% | 4.9% | 1.8% | 4.1% | 4.7% | 14.2% (miss) |
| mos_fs_25C | nmos_w1p00 | 1.9% | 2.7% | 3.8% | 8.7% | 5.3% | 10.6% (miss) |
| mos_fs_25C | pmos_w1p00 | 2.9% | 4.1% | 1.6% | 2.9% | 4.4% | 15.6% (miss) |
| mos_fs_25C | nmos_w0p74 | 1.9% | 3.0% | 2.7% | 4.9% | 5.1% | 11.1% (miss) |
| mos_fs_25C | pmos_w1p12 | 2.8% | 4.0% | 1.6% | 2.9% | 4.4% | 15.6% (miss) |
| mos_ff_m40C | nmos_w1p00 | 2.2% | 2.9% | 2.9% | 5.4% | 5.3% | 15.1% (miss) |
| mos_ff_m40C | pmos_w1p00 | 5.3% | 6.1% | 1.3% | 2.4% | 4.7% | 13.3% (miss) |
| mos_ff_m40C | nmos_w0p74 | 2.1% | 2.9% | 3.0% | 5.5% | 5.1% | 14.5% (miss) |
| mos_ff_m40C | pmos_w1p12 | 5.2% | 6.0% | 1.3% | 2.4% | 4.7% | 13.3% (miss) |
| mos_ss_125C | nmos_w1p00 | 1.5% | 6.9% | 2.3% | 4.2% | 5.6% | 9.7% |
| mos_ss_125C | pmos_w1p00 | 1.0% | 1.5% | 1.4% | 2.4% | 4.5% | 18.0% (miss) |
| mos_ss_125C | nmos_w0p74 | 1.7% | 7.5% | 2.3% | 4.4% | 5.6% | 10.0% (miss) |
| mos_ss_125C | pmos_w1p12 | 1.0% | 1.5% | 1.4% | 2.5% | 4.6% | 18.0% (miss) |

## Points of each fit at mos_tt_25C

Drain voltages are the table's columns that a fit reads; diagonal supplies are its points at
Vgs = Vds. The slope S is read from the column at VDD.

| device | fit | drain voltages (V) | diagonal supplies (V) |
|---|---|---|---|
| sg13_lv_nmos_w1p00_l0p13 | alpha_power | none | 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1, 1.05, 1.15, 1.25, 1.4, 1.45, 1.55, 1.6 |
| sg13_lv_nmos_w1p00_l0p13 | alpha_drain | 0.3, 0.9, 1.2 | 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1, 1.05, 1.15, 1.25, 1.4, 1.45, 1.55, 1.6 |
| sg13_lv_nmos_w1p00_l0p13 | subthreshold | 0.05, 0.1, 0.2, 0.3, 1.2 | none |
| sg13_lv_nmos_w1p00_l0p13 | slope | 1.2 | none |
| sg13_lv_pmos_w1p00_l0p13 | alpha_power | none | 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1, 1.05, 1.15, 1.25, 1.4, 1.45, 1.55, 1.6 |
| sg13_lv_pmos_w1p00_l0p13 | alpha_drain | 0.3, 0.9, 1.2 | 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1, 1.05, 1.15, 1.25, 1.4, 1.45, 1.55, 1.6 |
| sg13_lv_pmos_w1p00_l0p13 | subthreshold | 0.05, 0.1, 0.2, 0.3, 1.2 | none |
| sg13_lv_pmos_w1p00_l0p13 | slope | 1.2 | none |
| sg13_lv_nmos_w0p74_l0p13 | alpha_power | none | 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1, 1.05, 1.15, 1.25, 1.4, 1.45, 1.55, 1.6 |
| sg13_lv_nmos_w0p74_l0p13 | alpha_drain | 0.3, 0.9, 1.2 | 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1, 1.05, 1.15, 1.25, 1.4, 1.45, 1.55, 1.6 |
| sg13_lv_nmos_w0p74_l0p13 | subthreshold | 0.05, 0.1, 0.2, 0.3, 1.2 | none |
| sg13_lv_nmos_w0p74_l0p13 | slope | 1.2 | none |
| sg13_lv_pmos_w1p12_l0p13 | alpha_power | none | 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1, 1.05, 1.15, 1.25, 1.4, 1.45, 1.55, 1.6 |
| sg13_lv_pmos_w1p12_l0p13 | alpha_drain | 0.3, 0.9, 1.2 | 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1, 1.05, 1.15, 1.25, 1.4, 1.45, 1.55, 1.6 |
| sg13_lv_pmos_w1p12_l0p13 | subthreshold | 0.05, 0.1, 0.2, 0.3, 1.2 | none |
| sg13_lv_pmos_w1p12_l0p13 | slope | 1.2 | none |

## Subthreshold record

Id = Icc exp((Vgs - VT0 + eta(Vds) Vds)/(n(Vds) kT/q)) (1 - exp(-Vds/(kT/q))) is fitted in the log of
the channel's current at Vds = 0.05, 0.1, 0.2, 0.3 V and VDD, where Icc is the
constant-current threshold's 100 nA times W/L. The channel's current is the table's less the floor
(below). Each drain voltage contributes the points from two decades below Icc down to ten times
its floor. The forms of the drain terms were fitted to every device and corner, each adding to
the one before:

| form | drain terms | median RMS residual | worst RMS residual | records that missed |
|---|---|---|---|---|
| linear | eta Vds | 4.66% | 9.95% | 0 |
| saturating | eta vk (1 - exp(-Vds/vk)) | 1.31% | 2.46% | 0 |
| saturating_slope | eta vk (1 - exp(-Vds/vk)), n + n1 (Vds - VDD) | 0.958% | 1.6% | 0 |

The record takes the last form (saturating_slope), which has the lowest residuals. Its n is the slope
factor at VDD, which invariant 4 uses.

The floor of each device is measured in a run of its own with a source on every terminal: at
Vgs = 0 the current leaving through the gate (drain-to-gate tunnelling) and through the bulk
(the drain junction) at every drain voltage of the sweep from the family's lowest to VDD, which
is the drain current less the channel's share, and the gate current at Vgs = VDD with drain,
source and bulk at 0. An on device with its drain and source together at a swept channel
voltage and its bulk at its rail gives the gate current at every gate-to-channel voltage up to
VDD, as a channel at a floating node puts it. Between the measured voltages the floor and the
gate current are interpolated log-linearly.

The alpha-power record with drain is Sakurai and Newton's form with lambda, fitted on the
diagonal and at Vds = 0.3, 0.9 V and VDD, from 200 mV above VTcc at VDD. The diagonal record stays
the one for the delay ratio.

## Fit records at mos_tt_25C

Residuals are in per cent of the current, over the fit's points.

| device | fit | values | points | RMS residual | worst residual |
|---|---|---|---|---|---|
| sg13_lv_nmos_w1p00_l0p13 | alpha_power | k = 0.0007078, vt = 0.5066, alpha = 1.646 | 15 | 2.76% | 4.06% |
| sg13_lv_nmos_w1p00_l0p13 | alpha_drain | k = 0.0004167, vt = 0.475, alpha = 1.656, kv = 0.4845, lambda = 0.5138 | 339 | 4.49% | 17.47% |
| sg13_lv_nmos_w1p00_l0p13 | subthreshold | vt0 = 0.4456, n = 1.406, eta = 0.1119, vk = 0.7786, n1 = -0.02916, vt_vdd = 0.3772, eta_low = 0.1083, eta_vdd = 0.05704 | 128 | 0.91% | 2.90% |
| sg13_lv_nmos_w1p00_l0p13 | slope | s = 83.76 | 22 | 1.18% | 3.14% |
| sg13_lv_nmos_w1p00_l0p13 | floor at VDD | gate 1.08e-12 A, junction 4.53e-15 A, Ig at Vgs = VDD 2.94e-11 A (2.26e-10 A/um2) | | | |
| sg13_lv_pmos_w1p00_l0p13 | alpha_power | k = 0.0003517, vt = 0.4585, alpha = 1.753 | 15 | 1.26% | 1.92% |
| sg13_lv_pmos_w1p00_l0p13 | alpha_drain | k = 0.0001873, vt = 0.4514, alpha = 1.612, kv = 0.6347, lambda = 0.6601 | 336 | 2.81% | 10.54% |
| sg13_lv_pmos_w1p00_l0p13 | subthreshold | vt0 = 0.4294, n = 1.508, eta = 0.05102, vk = 2.339, n1 = -0.004292, vt_vdd = 0.3815, eta_low = 0.05048, eta_vdd = 0.03991 | 120 | 0.91% | 2.15% |
| sg13_lv_pmos_w1p00_l0p13 | slope | s = 89.51 | 21 | 0.83% | 2.00% |
| sg13_lv_pmos_w1p00_l0p13 | floor at VDD | gate 8.58e-13 A, junction 1.5e-13 A, Ig at Vgs = VDD 1.56e-11 A (1.2e-10 A/um2) | | | |
| sg13_lv_nmos_w0p74_l0p13 | alpha_power | k = 0.0005146, vt = 0.5074, alpha = 1.659 | 15 | 2.82% | 4.17% |
| sg13_lv_nmos_w0p74_l0p13 | alpha_drain | k = 0.000301, vt = 0.4826, alpha = 1.641, kv = 0.4826, lambda = 0.5325 | 336 | 4.28% | 16.89% |
| sg13_lv_nmos_w0p74_l0p13 | subthreshold | vt0 = 0.4484, n = 1.41, eta = 0.1089, vk = 0.7841, n1 = -0.02851, vt_vdd = 0.3815, eta_low = 0.1055, eta_vdd = 0.05574 | 129 | 0.94% | 2.97% |
| sg13_lv_nmos_w0p74_l0p13 | slope | s = 84.06 | 22 | 1.27% | 3.39% |
| sg13_lv_nmos_w0p74_l0p13 | floor at VDD | gate 8.03e-13 A, junction 3.38e-15 A, Ig at Vgs = VDD 2.02e-11 A (2.1e-10 A/um2) | | | |
| sg13_lv_pmos_w1p12_l0p13 | alpha_power | k = 0.0003926, vt = 0.4584, alpha = 1.747 | 15 | 1.26% | 1.91% |
| sg13_lv_pmos_w1p12_l0p13 | alpha_drain | k = 0.0002085, vt = 0.4515, alpha = 1.605, kv = 0.6347, lambda = 0.6647 | 336 | 2.81% | 10.55% |
| sg13_lv_pmos_w1p12_l0p13 | subthreshold | vt0 = 0.4287, n = 1.502, eta = 0.05081, vk = 2.377, n1 = -0.004101, vt_vdd = 0.3809, eta_low = 0.05028, eta_vdd = 0.0399 | 121 | 0.91% | 2.16% |
| sg13_lv_pmos_w1p12_l0p13 | slope | s = 89.16 | 21 | 0.83% | 2.03% |
| sg13_lv_pmos_w1p12_l0p13 | floor at VDD | gate 9.64e-13 A, junction 1.69e-13 A, Ig at Vgs = VDD 1.77e-11 A (1.21e-10 A/um2) | | | |

## Every corner

| corner | table against .op | first drain interval without its added points | slope invariant (worst device with a window) | shortest slope window (decades) | playback delay | playback energy | playback crowbar | playback Id | fit misses | listed misses |
|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt_25C | 3.66e-06% | 3.31 | 0.782% | 2.23 | 0.02 | 0.276 | 0.0127 | 0.586 | 0 | 4 |
| mos_ss_25C | 2.24e-06% | 3.57 | 0.904% | 3.23 | 0.0194 | 0.224 | 0.0189 | 0.594 | 0 | 2 |
| mos_ff_25C | 7.17e-06% | 3.25 | 0.78% | 1.26 | 0.0214 | 0.331 | 0.00741 | 0.578 | 0 | 4 |
| mos_sf_25C | 5.07e-06% | 3.44 | 1.04% | 1.73 | 0.0187 | 0.326 | 0.00607 | 0.582 | 0 | 2 |
| mos_fs_25C | 2.81e-06% | 3.37 | 0.747% | 2 | 0.0212 | 0.232 | 0.0125 | 0.59 | 0 | 4 |
| mos_ff_m40C | 5.72e-06% | 3.79 | 1.31% | 2.38 | 0.0213 | 0.335 | 0.0147 | 0.608 | 0 | 4 |
| mos_ss_125C | 1.9e-06% | 2.87 | 0.366% | 0.791 | 0.0188 | 0.233 | 0.00843 | 0.555 | 0 | 5 |

The table column is the worst difference of each table's entry at Vgs 0.6 V and Vds VDD from a
separate .op with the device wired as in a cell (the pmos source at the supply). The next column
is the worst error, over the Id bound, that linear interpolation between Vds = 0 and 25 mV would
make at 12.5 mV, where the drain factor 1 - exp(-Vds/(kT/q)) bends most; the tables hold
points every 2.5 mV in that interval, so the playback's Id column does not meet it.
Invariant 4 compares S, the inverse slope of log10(Id) against Vgs in the table's own column at
VDD from two decades below Icc down to ten times the floor, with n kT/q ln10 from the record's n.
A window shorter than 1 decade is a listed miss and that device has no figure. The playback columns are
the worst error over the bound (5% or 2 ps, 5% or 0.2 fJ, 5% or 1 pA),
at a 0.3294 ns input transition into 64.8 fF, both edges, and for Id at every interval
midpoint of both devices' tables.

## Stack factor

The off current of one sg13_lv_nmos (1.0 um by 0.13 um) over that of two in series at VDD, every
gate at 0, three ways: simulated, by hand from the same device's record (its channel with eta(Vds)
and its floor, the middle node solved where the paths into it balance, the upper device's body
effect left out), and the chapter's "about 10 times" ("Subthreshold conduction"). The channel column
leaves out the leakage from each drain at VDD to its gate, which the stack does not change.

| corner | simulated | simulated, channel only | by hand | chapter | middle node simulated (mV) | middle node by hand (mV) |
|---|---|---|---|---|---|---|
| mos_tt_25C | 4.2 | 4.95 | 4.08 | 10 | 49.9 | 55.7 |
| mos_ss_25C | 2.69 | 4.92 | 2.61 | 10 | 45.8 | 50.5 |
| mos_ff_25C | 4.44 | 4.89 | 4.29 | 10 | 50.7 | 56.6 |
| mos_sf_25C | 3.59 | 4.95 | 3.51 | 10 | 47.8 | 53.4 |
| mos_fs_25C | 4.35 | 4.92 | 4.21 | 10 | 50.3 | 56.2 |
| mos_ff_m40C | 2.34 | 5.29 | 2.26 | 10 | 44.4 | 48.6 |
| mos_ss_125C | 4.32 | 4.37 | 4.16 | 10 | 54.8 | 61.6 |

## Leakage of the cells from the records at mos_tt_25C

Each leakage state of the written library (liberty/rejoule_sg13g2_typ_1p20V_25C.lib) is predicted from the records of
mos_tt_25C as they were written and read back. Each device takes the record of its model whose
finger width is nearest its own, scaled by width: the channel with eta(Vds) and no body effect,
the gate current of each on device at its own gate-to-channel voltage (per area), and the
drain-to-gate and junction floor at each terminal's own voltage. Every conducting device is a short, and each
floating node is solved where the paths into it balance. The power is the sum over every path of
its current times the voltage across it, which is what the supply and the high inputs deliver,
as leakage_power is written. A ratio outside 0.8 to 1.25 is a listed miss (miss).

| cell | state | predicted (pW) | written (pW) | predicted over written | floating nodes (mV) |
|---|---|---|---|---|---|
| sg13g2_a21oi_1 | !A1&!A2&!B1 | 87.63 | 87.84 | 0.998 | net1 55 |
| sg13g2_a21oi_1 | !A1&!A2&B1 | 121.3 | 121.9 | 0.995 | net1 0 |
| sg13g2_a21oi_1 | !A1&A2&!B1 | 105 | 105.6 | 0.995 |  |
| sg13g2_a21oi_1 | !A1&A2&B1 | 124.4 | 125 | 0.995 |  |
| sg13g2_a21oi_1 | A1&!A2&!B1 | 80.75 | 78.97 | 1.023 |  |
| sg13g2_a21oi_1 | A1&!A2&B1 | 124.4 | 125 | 0.995 |  |
| sg13g2_a21oi_1 | A1&A2&!B1 | 158.3 | 138.8 | 1.141 |  |
| sg13g2_a21oi_1 | A1&A2&B1 | 97.53 | 96.25 | 1.013 | net2 1169 |
| sg13g2_buf_8 | !A | 752.8 | 761.7 | 0.988 |  |
| sg13g2_buf_8 | A | 559.9 | 561.2 | 0.998 |  |
| sg13g2_dfrbp_1 | !CLK&!D&!RESET_B&!Q&Q_N | 466.7 | 454.3 | 1.027 | net10 55, net11 55, net8 21, net9 75 |
| sg13g2_dfrbp_1 | !CLK&!D&RESET_B&!Q&Q_N | 501.7 | 481.9 | 1.041 | net9 55 |
| sg13g2_dfrbp_1 | !CLK&!D&RESET_B&Q&!Q_N | 621.9 | 610.6 | 1.019 | net9 55 |
| sg13g2_dfrbp_1 | !CLK&D&!RESET_B&!Q&Q_N | 467 | 453.3 | 1.030 | net11 55, net8 21, net9 75 |
| sg13g2_dfrbp_1 | !CLK&D&RESET_B&!Q&Q_N | 605.4 | 592.9 | 1.021 | net7 1151 |
| sg13g2_dfrbp_1 | !CLK&D&RESET_B&Q&!Q_N | 591.7 | 586.1 | 1.009 | net7 1151 |
| sg13g2_dfrbp_1 | CLK&!D&!RESET_B&!Q&Q_N | 462.2 | 453.5 | 1.019 | net10 55, net11 55, net3 1151, net8 55 |
| sg13g2_dfrbp_1 | CLK&!D&RESET_B&!Q&Q_N | 504.3 | 486.2 | 1.037 | net3 1151 |
| sg13g2_dfrbp_1 | CLK&!D&RESET_B&Q&!Q_N | 602.2 | 594.2 | 1.013 | net12 55 |
| sg13g2_dfrbp_1 | CLK&D&!RESET_B&!Q&Q_N | 462.5 | 452.6 | 1.022 | net11 55, net3 1151, net8 55 |
| sg13g2_dfrbp_1 | CLK&D&RESET_B&!Q&Q_N | 572.1 | 561.5 | 1.019 | net3 1151 |
| sg13g2_dfrbp_1 | CLK&D&RESET_B&Q&!Q_N | 608.3 | 604.8 | 1.006 | net12 55 |
| sg13g2_ebufn_2 | !A&!TE_B | 319.4 | 320.5 | 0.997 |  |
| sg13g2_ebufn_2 | !A&TE_B | 131.3 | 129.2 | 1.016 | Z 662, net4 662, net2 1167 |
| sg13g2_ebufn_2 | A&!TE_B | 277.9 | 277.2 | 1.003 |  |
| sg13g2_ebufn_2 | A&TE_B | 179.2 | 178.8 | 1.002 | Z 1072, net2 1072, net4 53 |
| sg13g2_inv_1 | !A | 40.37 | 40.66 | 0.993 |  |
| sg13g2_inv_1 | A | 78.96 | 79.53 | 0.993 |  |
| sg13g2_mux2_1 | !A0&!A1&!S | 213.4 | 212.9 | 1.002 | net3 55 |
| sg13g2_mux2_1 | !A0&!A1&S | 243.4 | 244.4 | 0.996 | net1 55 |
| sg13g2_mux2_1 | !A0&A1&!S | 209 | 206.5 | 1.012 | net5 1200 |
| sg13g2_mux2_1 | !A0&A1&S | 267.9 | 260.7 | 1.027 | net1 0 |
| sg13g2_mux2_1 | A0&!A1&!S | 237.8 | 229.2 | 1.038 | net3 0 |
| sg13g2_mux2_1 | A0&!A1&S | 239 | 238.1 | 1.004 | net4 1200 |
| sg13g2_mux2_1 | A0&A1&!S | 226.4 | 225.3 | 1.005 | net5 1151 |
| sg13g2_mux2_1 | A0&A1&S | 256.4 | 256.8 | 0.998 | net4 1151 |
| sg13g2_nand2_1 | !A&!B | 47.25 | 47.18 | 1.002 | net1 55 |
| sg13g2_nand2_1 | !A&B | 64.65 | 64.94 | 0.996 |  |
| sg13g2_nand2_1 | A&!B | 40.38 | 38.31 | 1.054 |  |
| sg13g2_nand2_1 | A&B | 157.9 | 159.1 | 0.993 |  |
| sg13g2_xor2_1 | !A&!B | 187.3 | 185.9 | 1.007 | net3 0 |
| sg13g2_xor2_1 | !A&B | 167.4 | 164.5 | 1.018 |  |
| sg13g2_xor2_1 | A&!B | 173.4 | 164.1 | 1.057 |  |
| sg13g2_xor2_1 | A&B | 209 | 185.5 | 1.127 | net6 1151 |

# Creep energy at typ_1p20V_25C

Run: `python -m rejoule creep --corner typ_1p20V_25C --cells sg13g2_a21oi_1 sg13g2_buf_8 sg13g2_dfrbp_1 sg13g2_ebufn_2 sg13g2_mux2_1 sg13g2_xor2_1 --jobs 8 --report reports/creep-typ_1p20V_25C.md` on commit b5a3c41, 2026-12-21. Cells: sg13g2_a21oi_1, sg13g2_buf_8, sg13g2_dfrbp_1, sg13g2_ebufn_2, sg13g2_mux2_1, sg13g2_xor2_1.
Points 790, of which 48 were simulated in 4.3 ngspice CPU minutes.

A net that floats after an input edge, whether an internal stack node or a disabled three-state
output, keeps creeping through leakage long after the energy window has closed. The supply
energy it draws after the close is left out of every table of the library, as it is in the
sign-off tool's simulation. This report gives its size for every edge of a hidden state after
which a net floats, at the table's smallest slew and load (for a three-state output the
smallest external load, beside the output's own capacitance).

Each edge is a transient of its own from the `.op` of its initial state, with gear integration.
Up to the end of the hidden-power run its step is no coarser than that run's, and after it the
simulator's own. An edge runs for 10 us, then 100 us, then 1 ms, then 10 ms, each run afresh from the `.op`,
until every node is within 1 mV of the final state's `.op`. An edge that has not
settled by the end of the last run fails.

The edges of sg13g2_dfrbp_1 start from a stored state, which a `.nodeset` on the master and
slave nodes proposes and a check of the outputs and the master node at the start of the run
confirms. Only the edges that leave both outputs still are run, as in the hidden-power tables.

The window closes where it does in the library's own hidden-power run of the same edge. The creep
energy is the supply energy from that close to the end of the run, less the final state's `.op`
leakage over the same time. A negative figure means that the supply delivers less than that
leakage while the net creeps. The settling time runs from the input's midpoint.

The bound is the project's energy bound at the written hidden power of the edge,
5% of that value or 0.2 fJ, whichever is larger. The last column is the
size of the creep energy over that bound, and a figure above 1 means that the energy the edge
draws in all differs from its table by more than the bound.

The creep energy exceeds the bound at 18 of the 53 edges that settled: sg13g2_ebufn_2 A rise when TE_B (6.01 times), sg13g2_dfrbp_1 RESET_B fall when CLK&!D&!Q&Q_N (3.18 times), sg13g2_a21oi_1 A1 fall when !A2&!B1 (2.54 times), sg13g2_mux2_1 A1 fall when !A0&!S (2.54 times), sg13g2_mux2_1 A0 fall when !A1&S (2.53 times), sg13g2_dfrbp_1 RESET_B fall when !CLK&!D&!Q&Q_N (2.34 times), sg13g2_dfrbp_1 RESET_B fall when CLK&D&!Q&Q_N (2.24 times), sg13g2_a21oi_1 A1 rise when !A2&!B1 (1.79 times), sg13g2_mux2_1 S rise when !A0&!A1 (1.78 times), sg13g2_a21oi_1 A2 fall when !A1&!B1 (1.75 times), sg13g2_mux2_1 A1 rise when A0&!S (1.68 times), sg13g2_dfrbp_1 D fall when CLK&!RESET_B&!Q&Q_N (1.51 times), sg13g2_dfrbp_1 D fall when !CLK&!RESET_B&!Q&Q_N (1.51 times), sg13g2_ebufn_2 A fall when TE_B (1.33 times), sg13g2_a21oi_1 B1 rise when A1&A2 (1.27 times), sg13g2_a21oi_1 B1 fall when A1&A2 (1.19 times), sg13g2_mux2_1 A1 rise when !A0&!S (1.11 times), sg13g2_mux2_1 A1 fall when A0&!S (1.11 times).

| cell | pin | when | edge | floating nets | creep energy (fJ) | settling time (us) | written hidden power (fJ) | bound (fJ) | creep over bound |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 | A1 | !A2&!B1 | rise | net1 | 0.357 | 8.8 | -2.276 | 0.200 | 1.79 |
| sg13g2_a21oi_1 | A1 | !A2&!B1 | fall | net1 | -0.507 | 171.0 | 2.908 | 0.200 | 2.54 |
| sg13g2_a21oi_1 | A1 | !A2&B1 | fall | net1 | 0.000 | 20.3 | 2.303 | 0.200 | 0.00 |
| sg13g2_a21oi_1 | A1 | A2&B1 | rise | net2 | 0.026 | 10.1 | -1.898 | 0.200 | 0.13 |
| sg13g2_a21oi_1 | A2 | !A1&!B1 | fall | net1 | 0.350 | 39.6 | 2.333 | 0.200 | 1.75 |
| sg13g2_a21oi_1 | A2 | !A1&B1 | fall | net1 | 0.000 | 20.3 | 2.303 | 0.200 | 0.00 |
| sg13g2_a21oi_1 | A2 | A1&B1 | rise | net2 | 0.026 | 10.1 | -1.898 | 0.200 | 0.13 |
| sg13g2_a21oi_1 | B1 | A1&A2 | rise | net2 | 0.253 | 55.6 | -0.462 | 0.200 | 1.27 |
| sg13g2_a21oi_1 | B1 | A1&A2 | fall | net2 | 0.239 | 3.3 | 1.163 | 0.200 | 1.19 |
| sg13g2_dfrbp_1 | CLK | !D&!RESET_B&!Q&Q_N | rise | net11, net10, net9, net8, net3 | -0.120 | 56.3 | 7.604 | 0.380 | 0.31 |
| sg13g2_dfrbp_1 | CLK | !D&!RESET_B&!Q&Q_N | fall | net11, net10, net9, net8, net3 | -0.361 | 476.0 | 12.679 | 0.634 | 0.57 |
| sg13g2_dfrbp_1 | CLK | !D&RESET_B&!Q&Q_N | rise | net9, net3 | -0.165 | 56.3 | 7.603 | 0.380 | 0.43 |
| sg13g2_dfrbp_1 | CLK | !D&RESET_B&!Q&Q_N | fall | net9, net3 | -0.223 | 192.0 | 12.665 | 0.633 | 0.35 |
| sg13g2_dfrbp_1 | CLK | !D&RESET_B&Q&!Q_N | fall | net12, net9 | 0.310 | 42.9 | 20.753 | 1.038 | 0.30 |
| sg13g2_dfrbp_1 | CLK | D&!RESET_B&!Q&Q_N | rise | net11, net10, net9, net8, net3 | -0.120 | 56.3 | 7.599 | 0.380 | 0.31 |
| sg13g2_dfrbp_1 | CLK | D&!RESET_B&!Q&Q_N | fall | net11, net10, net9, net8, net3 | -0.361 | 476.0 | 12.677 | 0.634 | 0.57 |
| sg13g2_dfrbp_1 | CLK | D&RESET_B&!Q&Q_N | fall | net3, net7 | 0.236 | 11.5 | 20.307 | 1.015 | 0.23 |
| sg13g2_dfrbp_1 | CLK | D&RESET_B&Q&!Q_N | rise | net12, net7 | -0.224 | 192.0 | 7.815 | 0.391 | 0.57 |
| sg13g2_dfrbp_1 | CLK | D&RESET_B&Q&!Q_N | fall | net12, net7 | -0.165 | 56.3 | 12.594 | 0.630 | 0.26 |
| sg13g2_dfrbp_1 | D | !CLK&!RESET_B&!Q&Q_N | rise | net11, net10, net9, net8, net3 | 0.191 | 10.3 | -0.830 | 0.200 | 0.96 |
| sg13g2_dfrbp_1 | D | !CLK&!RESET_B&!Q&Q_N | fall | net11, net10, net9, net8, net3 | -0.301 | 192.0 | 1.193 | 0.200 | 1.51 |
| sg13g2_dfrbp_1 | D | !CLK&RESET_B&!Q&Q_N | rise | net3, net7 | 0.137 | 11.5 | 7.945 | 0.397 | 0.35 |
| sg13g2_dfrbp_1 | D | !CLK&RESET_B&!Q&Q_N | fall | net9, net3 | 0.187 | 42.9 | 10.302 | 0.515 | 0.36 |
| sg13g2_dfrbp_1 | D | !CLK&RESET_B&Q&!Q_N | rise | net12, net7 | 0.137 | 11.5 | 7.945 | 0.397 | 0.35 |
| sg13g2_dfrbp_1 | D | !CLK&RESET_B&Q&!Q_N | fall | net12, net9 | 0.187 | 42.9 | 10.302 | 0.515 | 0.36 |
| sg13g2_dfrbp_1 | D | CLK&!RESET_B&!Q&Q_N | rise | net11, net10, net9, net8, net3 | 0.190 | 10.3 | -0.829 | 0.200 | 0.95 |
| sg13g2_dfrbp_1 | D | CLK&!RESET_B&!Q&Q_N | fall | net11, net10, net9, net8, net3 | -0.302 | 192.0 | 1.193 | 0.200 | 1.51 |
| sg13g2_dfrbp_1 | D | CLK&RESET_B&!Q&Q_N | rise | net9, net3 | 0.000 | 0.0 | 0.281 | 0.200 | 0.00 |
| sg13g2_dfrbp_1 | D | CLK&RESET_B&!Q&Q_N | fall | net9, net3 | 0.000 | 0.0 | 2.801 | 0.200 | 0.00 |
| sg13g2_dfrbp_1 | D | CLK&RESET_B&Q&!Q_N | rise | net12, net7 | 0.000 | 0.0 | 0.281 | 0.200 | 0.00 |
| sg13g2_dfrbp_1 | D | CLK&RESET_B&Q&!Q_N | fall | net12, net7 | 0.000 | 0.0 | 2.801 | 0.200 | 0.00 |
| sg13g2_dfrbp_1 | RESET_B | !CLK&!D&!Q&Q_N | rise | net9, net3 | -0.014 | 38.9 | -2.543 | 0.200 | 0.07 |
| sg13g2_dfrbp_1 | RESET_B | !CLK&!D&!Q&Q_N | fall | net11, net10, net9, net8, net3 | 0.468 | 101.0 | 2.579 | 0.200 | 2.34 |
| sg13g2_dfrbp_1 | RESET_B | !CLK&D&!Q&Q_N | rise | net3, net7 | 0.137 | 11.5 | 6.633 | 0.332 | 0.41 |
| sg13g2_dfrbp_1 | RESET_B | !CLK&D&!Q&Q_N | fall | net11, net10, net9, net8, net3 | 0.592 | 98.0 | 13.595 | 0.680 | 0.87 |
| sg13g2_dfrbp_1 | RESET_B | CLK&!D&!Q&Q_N | rise | net9, net3 | -0.021 | 13.2 | -2.543 | 0.200 | 0.11 |
| sg13g2_dfrbp_1 | RESET_B | CLK&!D&!Q&Q_N | fall | net11, net10, net9, net8, net3 | 0.636 | 57.8 | 2.584 | 0.200 | 3.18 |
| sg13g2_dfrbp_1 | RESET_B | CLK&D&!Q&Q_N | rise | net9, net3 | -0.021 | 13.2 | -1.344 | 0.200 | 0.11 |
| sg13g2_dfrbp_1 | RESET_B | CLK&D&!Q&Q_N | fall | net11, net10, net9, net8, net3 | 0.626 | 57.8 | 5.585 | 0.279 | 2.24 |
| sg13g2_ebufn_2 | A | TE_B | rise | Z, net4, net2 | 1.202 | 431.0 | 0.510 | 0.200 | 6.01 |
| sg13g2_ebufn_2 | A | TE_B | fall | Z, net4, net2 | 0.435 | 1126.6 | 6.546 | 0.327 | 1.33 |
| sg13g2_mux2_1 | A0 | !A1&S | rise | net4, net1 | 0.086 | 8.6 | -1.751 | 0.200 | 0.43 |
| sg13g2_mux2_1 | A0 | !A1&S | fall | net1 | -0.507 | 171.0 | 2.658 | 0.200 | 2.53 |
| sg13g2_mux2_1 | A0 | A1&S | rise | net4 | -0.024 | 64.5 | -0.411 | 0.200 | 0.12 |
| sg13g2_mux2_1 | A0 | A1&S | fall | net4, net1 | 0.130 | 20.3 | 0.735 | 0.200 | 0.65 |
| sg13g2_mux2_1 | A1 | !A0&!S | rise | net5, net3 | 0.222 | 8.8 | -1.890 | 0.200 | 1.11 |
| sg13g2_mux2_1 | A1 | !A0&!S | fall | net3 | -0.507 | 171.0 | 2.658 | 0.200 | 2.54 |
| sg13g2_mux2_1 | A1 | A0&!S | rise | net5 | -0.336 | 64.4 | -0.596 | 0.200 | 1.68 |
| sg13g2_mux2_1 | A1 | A0&!S | fall | net5, net3 | 0.221 | 20.3 | 1.131 | 0.200 | 1.11 |
| sg13g2_mux2_1 | S | !A0&!A1 | rise | net1 | 0.356 | 39.6 | -0.749 | 0.200 | 1.78 |
| sg13g2_mux2_1 | S | !A0&!A1 | fall | net3 | 0.348 | 39.6 | 7.228 | 0.361 | 0.96 |
| sg13g2_mux2_1 | S | A0&A1 | rise | net4 | 0.091 | 13.1 | -0.411 | 0.200 | 0.46 |
| sg13g2_mux2_1 | S | A0&A1 | fall | net5 | 0.222 | 13.1 | 7.416 | 0.371 | 0.60 |

No hidden state of sg13g2_buf_8, sg13g2_xor2_1 leaves a net floating.

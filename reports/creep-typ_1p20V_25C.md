# Creep energy at typ_1p20V_25C

Run: `python -m rejoule creep --corner typ_1p20V_25C --cells sg13g2_a21oi_1 sg13g2_buf_8 sg13g2_ebufn_2 sg13g2_mux2_1 sg13g2_xor2_1 --jobs 3 --report reports/creep-typ_1p20V_25C.md` on commit 407ebf0, 2026-12-20. Cells: sg13g2_a21oi_1, sg13g2_buf_8, sg13g2_ebufn_2, sg13g2_mux2_1, sg13g2_xor2_1.
Points 360, of which 0 were simulated in 0.0 ngspice CPU minutes.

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

The window closes where it does in the library's own hidden-power run of the same edge. The creep
energy is the supply energy from that close to the end of the run, less the final state's `.op`
leakage over the same time. A negative figure means that the supply delivers less than that
leakage while the net creeps. The settling time runs from the input's midpoint.

The bound is the project's energy bound at the written hidden power of the edge,
5% of that value or 0.2 fJ, whichever is larger. The last column is the
size of the creep energy over that bound, and a figure above 1 means that the energy the edge
draws in all differs from its table by more than the bound.

The creep energy exceeds the bound at 13 of the 23 edges that settled: sg13g2_ebufn_2 A rise when TE_B (6.01 times), sg13g2_a21oi_1 A1 fall when !A2&!B1 (2.54 times), sg13g2_mux2_1 A1 fall when !A0&!S (2.54 times), sg13g2_mux2_1 A0 fall when !A1&S (2.53 times), sg13g2_a21oi_1 A1 rise when !A2&!B1 (1.79 times), sg13g2_mux2_1 S rise when !A0&!A1 (1.78 times), sg13g2_a21oi_1 A2 fall when !A1&!B1 (1.75 times), sg13g2_mux2_1 A1 rise when A0&!S (1.68 times), sg13g2_ebufn_2 A fall when TE_B (1.33 times), sg13g2_a21oi_1 B1 rise when A1&A2 (1.27 times), sg13g2_a21oi_1 B1 fall when A1&A2 (1.19 times), sg13g2_mux2_1 A1 rise when !A0&!S (1.11 times), sg13g2_mux2_1 A1 fall when A0&!S (1.11 times).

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

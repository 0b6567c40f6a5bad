# Creep energy at typ_1p20V_25C

Run: `python -m rejoule creep --corner typ_1p20V_25C --cells sg13g2_a21oi_1 sg13g2_buf_8 --jobs 8 --report reports/creep-typ_1p20V_25C.md` on commit 1131391, 2026-12-20. Cells: sg13g2_a21oi_1, sg13g2_buf_8.
Points 169, of which 0 were simulated in 0.0 ngspice CPU minutes.

An internal net that floats after an input edge keeps creeping through leakage long after the
energy window has closed. The supply energy it draws after the close is left out of every table
of the library, as it is in the sign-off tool's simulation. This report gives its size for every
edge of a hidden state after which a net floats, at the table's smallest slew and load.

Each edge is a transient of its own from the `.op` of its initial state, with gear integration.
Up to the end of the hidden-power run its step is no coarser than that run's, and after it the
simulator's own. An edge runs for 10 us, then 100 us, then 1 ms, each run afresh from the `.op`,
until every node is within 1 mV of the final state's `.op`. An edge that has not
settled by the end of the last run fails.

The window closes where it does in the library's own hidden-power run of the same edge. The creep
energy is the supply energy from that close to the end of the run, less the final state's `.op`
leakage over the same time. A negative figure means that the supply delivers less than that
leakage while the net creeps. The settling time runs from the input's midpoint.

| cell | pin | when | edge | floating nets | creep energy (fJ) | settling time (us) | written hidden power (fJ) |
|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 | A1 | !A2&!B1 | rise | net1 | 0.357 | 8.8 | -2.276 |
| sg13g2_a21oi_1 | A1 | !A2&!B1 | fall | net1 | -0.507 | 171.0 | 2.908 |
| sg13g2_a21oi_1 | A1 | !A2&B1 | fall | net1 | 0.000 | 20.3 | 2.303 |
| sg13g2_a21oi_1 | A1 | A2&B1 | rise | net2 | 0.026 | 10.1 | -1.898 |
| sg13g2_a21oi_1 | A2 | !A1&!B1 | fall | net1 | 0.350 | 39.6 | 2.333 |
| sg13g2_a21oi_1 | A2 | !A1&B1 | fall | net1 | 0.000 | 20.3 | 2.303 |
| sg13g2_a21oi_1 | A2 | A1&B1 | rise | net2 | 0.026 | 10.1 | -1.898 |
| sg13g2_a21oi_1 | B1 | A1&A2 | rise | net2 | 0.253 | 55.6 | -0.462 |
| sg13g2_a21oi_1 | B1 | A1&A2 | fall | net2 | 0.239 | 3.3 | 1.163 |

No hidden state of sg13g2_buf_8 leaves a net floating.

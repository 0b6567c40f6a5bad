# Sign-off of the whole library

Run: `make signoff JOBS=8` (`signoff run signoff/library.toml` after `make`) on commit 3672f70,
2026-12-20, 72 s wall. The cache held every deck from the sample built for `make liberty`. The
library holds sg13g2_a21oi_1, sg13g2_buf_8, sg13g2_mux2_1 and sg13g2_xor2_1 at typ_1p20V_25C, the
same set as the CI sample. Verdict: SIGNOFF PASS (lock, rebuilt, liberty, reference, logic, arcs
and spec passed; goals and faults had nothing to judge).

| figure | value |
|---|---|
| kit median error of delays and slews, typ_1p20V_25C | 2.43% |
| worst arcs error of a delay or slew against ngspice | 2.53% (5.4 ps), sg13g2_a21oi_1 B1 to Y when !A1&A2, cell_fall between points |
| arcs items | 208 of 208 passed |
| liberty items (OpenSTA and Yosys read the library) | 16 of 16 passed |
| `energy_excess` (unseen-energy gate, at most 1) | 0.3654 |
| `leakage_excess` (unseen-leakage gate, at most 1) | 0.07511 |

Everything else the mission holds stands in `signoff/pending`.

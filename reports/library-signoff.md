# Sign-off of the whole library

Run: `make signoff` (`signoff run signoff/library.toml` after `make`, every deck from the cache)
on commit 04e5b43, 2026-12-20, after sg13g2_dfrbp_1 joined the library. The module docstrings of
`rejoule/cells/flop.py` and `clocked.py` were shortened during the run (commit 4379f8a), which changes
no code line. The library holds sg13g2_a21oi_1, sg13g2_buf_8, sg13g2_dfrbp_1, sg13g2_ebufn_2,
sg13g2_mux2_1 and sg13g2_xor2_1 at typ_1p20V_25C, the same set as the CI sample. Verdict: SIGNOFF
OPEN. Lock, rebuilt, liberty, reference, logic and spec passed, goals and faults had nothing to
judge, and the arcs check is open only on sign-off's four items on ebufn_2's Z, which stand in
`signoff/pending` with reasons that start with `tool:`. Sign-off loads Z with the table's index
value as an external load, while the tables follow OpenSTA, which reads that index as the total net
capacitance with Z's own capacitance in it. `make sta-check` stands in for those items.

| figure | value |
|---|---|
| kit median error of delays and slews, typ_1p20V_25C | 2.43% over 13316 entries; sg13g2_buf_8 furthest at 6.13% |
| arcs items | 295 of 299 passed, the other 4 open with `tool:` rows (ebufn_2: energy of Z, A to Z fall delay and slew, A to Z fall slew between points) |
| arcs items of sg13g2_dfrbp_1 | 68 of 68 passed: CLK to Q and Q_N, RESET_B to Q (`clear`) and to Q_N (`preset`) in each of the four CLK and D states and without `when`, on the grid and between points, and its energy, pin capacitance and leakage items |
| liberty items (OpenSTA and Yosys read the library) | 22 of 22 passed, no complaint from OpenSTA |
| `energy_excess` (unseen-energy gate, at most 1) | 0.3654 (sg13g2_buf_8); sg13g2_dfrbp_1 at most 0.116 |
| `leakage_excess` (unseen-leakage gate, at most 1) | 0.07511 (sg13g2_a21oi_1); sg13g2_dfrbp_1 at most 0.000128 |
| spec check (both gates) | 630 s |

Sign-off notes that the library leaves out dfrbp_1's setup and hold of D, which are not built yet
and stand in `signoff/pending` with its other constraint tables. It does not simulate
`three_state_disable` tables. The STA check covers them (`reports/ebufn_2-sta-typ_1p20V_25C.md`).
Everything else the mission holds stands in `signoff/pending`.

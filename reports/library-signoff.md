# Sign-off of the whole library

Run: `make signoff JOBS=4` (`signoff run signoff/library.toml` after `make`) on commit 9fd9e17,
2026-12-20, after the packages by domain, the three-state energy rule and the deck order. The run
of commit 2a3483b gave the same verdict and figures. The library holds sg13g2_a21oi_1, sg13g2_buf_8, sg13g2_ebufn_2, sg13g2_mux2_1 and
sg13g2_xor2_1 at typ_1p20V_25C, the same set as the CI sample. Verdict: SIGNOFF OPEN. Lock,
rebuilt, liberty, reference, logic and spec passed, goals and faults had nothing to judge, and the
arcs check is open only on sign-off's four items on ebufn_2's Z, which stand in `signoff/pending`
with reasons that start with `tool:`. Sign-off loads Z with the table's index value as an external
load, while the tables follow OpenSTA, which reads that index as the total net capacitance with Z's
own capacitance in it. `make sta-check` stands in for those items.

| figure | value |
|---|---|
| kit median error of delays and slews, typ_1p20V_25C | 2.57% over 10516 entries; sg13g2_buf_8 furthest at 6.13% |
| arcs items | 227 of 231 passed, the other 4 open with `tool:` rows (ebufn_2: energy of Z, A to Z fall delay and slew, A to Z fall slew between points) |
| liberty items (OpenSTA and Yosys read the library) | 19 of 19 passed, no complaint from OpenSTA |
| `energy_excess` (unseen-energy gate, at most 1) | 0.3654 (sg13g2_buf_8) |
| `leakage_excess` (unseen-leakage gate, at most 1) | 0.07511 (sg13g2_a21oi_1) |

Sign-off does not simulate `three_state_disable` tables. The STA check covers them
(`reports/ebufn_2-sta-typ_1p20V_25C.md`). Everything else the mission holds stands in
`signoff/pending`.

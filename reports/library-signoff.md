# Sign-off of the whole library

Run: `make signoff` (`signoff run signoff/library.toml` after `make`, every deck from the cache)
on commit 42186cf, 2026-12-21, after sg13g2_dfrbp_1's constraint tables joined the library. The
library holds sg13g2_a21oi_1, sg13g2_buf_8, sg13g2_dfrbp_1, sg13g2_ebufn_2, sg13g2_mux2_1 and
sg13g2_xor2_1 at typ_1p20V_25C, the same set as the CI sample. Verdict: SIGNOFF OPEN. Lock, rebuilt,
liberty, reference, logic and spec passed, goals and faults had nothing to judge, and the arcs
check is open only on sign-off's four items on ebufn_2's Z, which stand in `signoff/pending` with
reasons that start with `tool:`. Sign-off loads Z with the table's index value as an external load,
while the tables follow OpenSTA, which reads that index as the total net capacitance with Z's own
capacitance in it. `make sta-check` stands in for those items.

| figure | value |
|---|---|
| kit median error of delays and slews, typ_1p20V_25C | 2.43% over 13316 entries; sg13g2_buf_8 furthest at 6.13% |
| kit median error of the constraints, typ_1p20V_25C | 4.65% (not judged by sign-off); by type, from `make kit-constraints`, setup 3.7%, hold 8.5%, recovery 5.0%, removal 3.2%, min_pulse_width 71.6% |
| arcs items | 304 of 308 passed, the other 4 open with `tool:` rows (ebufn_2: energy of Z, A to Z fall delay and slew, A to Z fall slew between points) |
| arcs items of sg13g2_dfrbp_1 | 77 of 77 passed: its clock and reset arcs, energy, pin capacitance and leakage, and one item each for setup of D rising and falling, hold of D rising and falling, recovery and removal of RESET_B, and the CLK high, CLK low and RESET_B low pulse widths, each working at its written value plus a margin and disturbed 30% short of it |
| liberty items (OpenSTA and Yosys read the library) | 22 of 22 passed, no complaint from OpenSTA |
| `energy_excess` (unseen-energy gate, at most 1) | 0.3654 (sg13g2_buf_8); sg13g2_dfrbp_1 at most 0.116 |
| `leakage_excess` (unseen-leakage gate, at most 1) | 0.07511 (sg13g2_a21oi_1); sg13g2_dfrbp_1 at most 0.000128 |
| spec check (both gates) | 442 s |

Sign-off compares constraints, pin capacitance, leakage and energy only roughly, and the project's
own checks hold them: each constraint type by a second opinion of its own
(`tests/test_constraint_second.py`). It does not simulate `three_state_disable` tables. The STA check covers them (`reports/ebufn_2-sta-typ_1p20V_25C.md`).
Everything else the mission holds stands in `signoff/pending`.

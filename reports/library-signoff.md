# Sign-off of the whole library

Run: `signoff run signoff/library.toml` after `make sample` (the library's cells and corner) on
commit cb297e6, 2026-12-21. Since the run before it (commit caf73d3) dfrbp_1's constraint tables
gained the points of `[constraints.typ_1p20V_25C]` in `rejoule/cells/grid.toml`, ebufn_2's disable
arcs' transitions became the edge a disable gives Z itself (0), and xor2_1 gained the slew
0.1353 ns; the constraint gate, the three-state path gate and the transition figure were added.
Runs of the same configuration on commits 53eabde and 92be92d, after the first two of these
changes, ended the same way. The library holds sg13g2_a21oi_1, sg13g2_buf_8, sg13g2_dfrbp_1,
sg13g2_ebufn_2, sg13g2_inv_1, sg13g2_mux2_1, sg13g2_nand2_1 and sg13g2_xor2_1 at typ_1p20V_25C,
the same set as the CI sample.
Verdict: SIGNOFF OPEN. Lock, rebuilt, liberty, reference, logic and spec passed, goals and faults
had nothing to judge, and the arcs check is open only on sign-off's four items on ebufn_2's Z,
which stand in `signoff/pending` with reasons that start with `tool:`. Sign-off loads Z with the
table's index value as an external load, while the tables follow OpenSTA, which reads that index as
the total net capacitance with Z's own capacitance in it. `make sta-check` stands in for those
items.

| figure | value |
|---|---|
| kit median error of delays and slews, typ_1p20V_25C | 2.55% over 14756 entries; sg13g2_inv_1 furthest at 6.27% |
| kit median error of the constraints, typ_1p20V_25C | 5.64% (not judged by sign-off); by type at the kit's own index values, from `make kit-constraints`, setup 3.6%, hold 7.5%, recovery 5.0%, removal 3.2%, min_pulse_width 71.6% |
| arcs items | 341 of 345 passed, the other 4 open with `tool:` rows (ebufn_2: energy of Z, A to Z fall delay and slew, A to Z fall slew between points) |
| arcs items of sg13g2_dfrbp_1 and sg13g2_xor2_1 | 77 of 77 and 54 of 54 passed; dfrbp_1's nine constraint items each work at the written value plus a margin and are disturbed 30% short of it, several of them at added points (setup of D falling at CLK 80.82 ps and D 815 ps) |
| liberty items (OpenSTA and Yosys read the library) | 28 of 28 passed, no complaint from OpenSTA |
| `energy_excess` (unseen-energy gate, at most 1) | 0.3679 (sg13g2_inv_1 A to Y fall_power at 2.1963 ns and 0.0312 pF) |
| `leakage_excess` (unseen-leakage gate, at most 1) | 0.1542 (sg13g2_nand2_1 A&!B) |
| `transition_excess` (groups without `when`, at most 1) | 0.5096 (sg13g2_inv_1 A to Y fall_transition at 0.4851 ns and 0.0024 pF, 79.84 ps written against 81.93 ps); the fixed case of xor2_1's group on B 0.289 (50.92 against 50.20 ps at 0.1353 ns and 0.0024 pF) |
| `constraint_excess` (constraint gate, at most 1) | 0.6843 (setup of D falling at 0.04971 and 0.416808 ns, 22.50 ps written against 21.13 ps direct), 144 searches |
| `chain_energy` (at most 0.1) | 0.03409: 60.98 fJ in ngspice against 58.9 fJ from OpenSTA (`reports/chain-gates.md`) |
| `chain_path_delay` (at most 0.1) | 0.02757: b falling to y, 300.2 ps against 308.5 ps |
| `three_state_path` (at most 0.1) | 0.007329: an inv_1 after an enabled ebufn_2, A falling with no load on Z, 113.3 ps from OpenSTA against 112.5 ps |
| spec check (seven rows) | 281 s |

Sign-off compares constraints, pin capacitance, leakage and energy only roughly, and the project's
own checks hold them: each constraint type by a second opinion of its own
(`tests/test_constraint_second.py`) and the constraint tables between their points by the
constraint gate. It does not simulate `three_state_disable` tables. The STA check covers them
(`reports/ebufn_2-sta-typ_1p20V_25C.md`). Everything else the mission holds stands in
`signoff/pending`.

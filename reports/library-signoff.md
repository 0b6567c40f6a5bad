# Sign-off of the whole library

Run: `make signoff JOBS=8` (`signoff run signoff/library.toml` after `make`) on commit e213d94,
2026-12-20. The cache held every deck of this commit from the benchmark runs in
`reports/benchmark.md`. The library holds sg13g2_a21oi_1 and sg13g2_buf_8 at typ_1p20V_25C, the
same set as the CI sample. Verdict: SIGNOFF PASS (rebuilt, lock, liberty, reference, logic, arcs
and spec passed; goals and faults had nothing to judge).

| figure | value |
|---|---|
| kit median error of delays and slews, typ_1p20V_25C | 4.99% |
| arcs items | 72 of 72 passed |
| liberty items (OpenSTA and Yosys read the library) | 10 of 10 passed |
| `energy_excess` (unseen-energy gate, at most 1) | 0.3654 |
| `leakage_excess` (unseen-leakage gate, at most 1) | 0.07511 |

Everything else the mission holds stands in `signoff/pending`.

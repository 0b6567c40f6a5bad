# Sign-off of the whole library

Run: `signoff run signoff/library.toml` on commit cf48e1e, 2026-12-19, after `make` on the same
commit. The library holds sg13g2_a21oi_1 and sg13g2_buf_8 at typ_1p20V_25C, the same set as the CI
sample. Verdict: SIGNOFF PASS (lock, rebuilt, liberty, reference, logic and arcs passed; spec,
goals and faults had nothing to judge).

| figure | value |
|---|---|
| kit median error of delays and slews, typ_1p20V_25C | 4.95% |
| arcs items | 72 of 72 passed |
| liberty items (OpenSTA and Yosys read the library) | 10 of 10 passed |

Everything else the mission holds stands in `signoff/pending`.

# Sign-off of the whole library

Run: `make signoff JOBS=6` (`signoff run signoff/library.toml` after `make`) on commit b4fe8f3,
2026-12-20, with a cold cache. The library holds sg13g2_a21oi_1 and sg13g2_buf_8 at
typ_1p20V_25C, the same set as the CI sample. Verdict: SIGNOFF PASS (rebuilt, lock, liberty,
reference, logic and arcs passed; spec, goals and faults had nothing to judge).

| figure | value |
|---|---|
| kit median error of delays and slews, typ_1p20V_25C | 4.95% |
| arcs items | 72 of 72 passed |
| liberty items (OpenSTA and Yosys read the library) | 10 of 10 passed |
| characterisation | 698 points, 1003 ngspice CPU s, 248 s wall on 6 workers |

Everything else the mission holds stands in `signoff/pending`.

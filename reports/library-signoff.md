# Sign-off of the whole library

Run: `make signoff JOBS=8` (`signoff run signoff/library.toml` after `make`) on commit d081023,
2026-12-20. The cache held every deck of this commit, made by `make sample JOBS=8` on the same
code in a separate checkout (1235 of 1385 points simulated, 1192 ngspice CPU s, 227 s wall). The library holds sg13g2_a21oi_1 and
sg13g2_buf_8 at typ_1p20V_25C, the same set as the CI sample. Verdict: SIGNOFF PASS (lock,
rebuilt, liberty, reference, logic and arcs passed; spec, goals and faults had nothing to judge).

| figure | value |
|---|---|
| kit median error of delays and slews, typ_1p20V_25C | 4.99% |
| arcs items | 72 of 72 passed |
| liberty items (OpenSTA and Yosys read the library) | 10 of 10 passed |
| a21oi_1 B1 rise plus fall energy when A1&A2 at 18.6 ps and 1 fF | 0.7015 fJ written, 0.6772 fJ in sign-off's simulation |

The previous run of this report, on commit b4fe8f3 before every edge started from its settled
state, gave 4.95% and -0.0004 fJ against the same 0.6772 fJ.

Everything else the mission holds stands in `signoff/pending`.

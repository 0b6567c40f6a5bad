# Sign-off of the CI sample

Run: `.ci/run` on a clean clone of commit 41475d4 with an empty HOME, 2026-12-20, on this
machine's 8 cores. It ran the tests (306 passed), built the sample afresh and ran
`signoff run signoff/sample.toml`. Verdict: SIGNOFF PASS (rebuilt, liberty, reference, logic, arcs,
spec and faults passed; goals had nothing to judge, and the lock check had nothing to compare
because the locked files are found beside the project only in its own checkout). CI printed a wall
time of 542 s.

| figure | value |
|---|---|
| kit median error of delays and slews, typ_1p20V_25C (plain netlists, limit 25%) | 4.99% |
| worst arcs error of a delay or slew against ngspice (limit 5% or 2 ps) | 2.53% (5.4 ps) |
| arcs items | 72 of 72 passed |
| `energy_excess` (at most 1) | 0.3654 |
| `leakage_excess` (at most 1) | 0.07511 |
| planted faults caught | 3 of 3 |
| characterisation | 1427 points simulated, 372.8 ngspice CPU s, 71.5 s wall |

The worst arcs error is sg13g2_a21oi_1 B1 to Y when !A1&A2, cell_fall between points: the table
gives 209.2 ps at 485.1 ps slew and 17.8 fF, and ngspice 214.7 ps. The same point's
fall_transition is next (144.9 ps against 148.7 ps, 2.5%). These figures were read from the run's
report.json.

Sign-off compares pin capacitance and energy only within a factor of 1.35. Its energy items agree
closely with the library: buf_8 X 59.47 fJ written against 59.44 fJ simulated, a21oi_1 Y from B1
4.223 against 4.212 fJ, and a21oi_1 B1 under A1&A2, where Y holds low and only hidden power is
written, 0.7014 against 0.6772 fJ. The last was -0.0004 fJ before every edge started from the
`.op` of its settled state (commit cf48e1e). The cause of the remaining 0.024 fJ (3.6%) was not
looked into.

| fault | caught by |
|---|---|
| load energy left in internal_power | the load invariant on sg13g2_buf_8 A to X (`make load-invariant`), "rise_power moves by" |
| supply current sign flipped | the positive-sum rule, which stops the write of sg13g2_buf_8 and names the arc |
| fJ written as pJ | sign-off's energy item of sg13g2_buf_8 X (68780 fJ written against 68.73 fJ) |

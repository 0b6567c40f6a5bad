# Sign-off of the CI sample

Run: `signoff run signoff/sample.toml` on commit cf48e1e, 2026-12-19, after `make sample` on the
same commit. Verdict: SIGNOFF PASS (lock, rebuilt, liberty, reference, logic, arcs and faults
passed; spec and goals had nothing to judge).

| figure | value |
|---|---|
| kit median error of delays and slews, typ_1p20V_25C (plain netlists, limit 25%) | 4.95% |
| worst arcs error of a delay or slew against ngspice (limit 5% or 2 ps) | 4.39% (4.6 ps) |
| arcs items | 72 of 72 passed |
| planted faults caught | 3 of 3 |

The worst arcs error is sg13g2_a21oi_1 A2 to Y, cell_rise between points: the table gives
100.3 ps at 135.3 ps slew and 2.4 fF, and ngspice 104.9 ps. The next worst are the same arc's
rise_transition there (57.25 ps against 55.54 ps, 3.1%) and sg13g2_a21oi_1 B1 to Y when !A1&A2 at
485.1 ps and 17.8 fF (2.6% on fall_transition, 2.5% on cell_fall). These figures were read from
the run's report.json.

Leakage agrees exactly with sign-off's sum over all sources for every state it simulates (for
example 138.8 pW for a21oi_1 A1&A2&!B1 and 561.2 pW for buf_8 A). Sign-off compares pin
capacitance and energy only within a factor of 1.35. Four of its five energy items agree within
0.02 fJ (buf_8 X: 59.47 fJ written, 59.44 fJ simulated; a21oi_1 Y from B1: 4.223 against
4.212 fJ). The fifth, a21oi_1 B1 under A1&A2, where Y holds low and only hidden power is written,
reads -0.0004 fJ rise plus fall in the library against 0.68 fJ in sign-off's simulation, and the
item passed. In the project's own run of that state VDD delivers next to nothing, because both
pull-up paths are off and net2 floats. The gap is not explained yet; it is left for the
unseen-energy gate of the next step, which simulates such points directly.

`.ci/run` on a clean clone of commit 189fd76 with an empty HOME ended in SIGNOFF PASS as well, and
printed a wall time of 282 s on this machine's 8 cores, tests and the cold sample build included.
The same run on a clean clone of commit 0397fc6, held to two cores with `taskset -c 0,1`, ended
in SIGNOFF PASS after 530 s. In those clones the lock check had nothing to compare, because the
locked files are found beside the project only in its own checkout.

| fault | caught by |
|---|---|
| load energy left in internal_power | the load invariant on sg13g2_buf_8 A to X (`make load-invariant`), "rise_power moves by" |
| supply current sign flipped | the positive-sum rule, which stops the write of sg13g2_buf_8 and names the arc |
| fJ written as pJ | sign-off's energy item of sg13g2_buf_8 X (68760 fJ written against 68.73 fJ) |

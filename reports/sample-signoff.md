# Sign-off of the CI sample

Run: `.ci/run` on a clean clone of commit da00d22 with an empty HOME, 2026-12-20, on this
machine's 8 cores. It ran the tests (379 passed), built the sample afresh, and ran
`signoff run signoff/sample.toml` and `signoff run signoff/devices.toml`. Both ended in SIGNOFF PASS.
The sample's rebuilt, liberty, reference, logic, arcs, spec and faults checks passed, goals had
nothing to judge, and the lock check had nothing to compare because the locked files are found
beside the project only in its own checkout. CI printed a wall time of 764 s, well inside its
60 minutes.

The sample holds sg13g2_a21oi_1, sg13g2_buf_8, sg13g2_mux2_1 and sg13g2_xor2_1 at typ_1p20V_25C.

With sg13g2_ebufn_2, `.ci/run` on a clean clone of commit 721c3da with an empty HOME, 2026-12-20,
ran 536 tests, built the five-cell sample afresh (5708 points, 2060.5 ngspice CPU s, 486.8 s wall),
found it byte for byte equal to the committed sample, and ended with the sample in SIGNOFF OPEN and
the devices in SIGNOFF PASS. The sample's arcs check is open only on sign-off's four items on
ebufn_2's Z, which stand in `signoff/pending` with `tool:` reasons (its 227 other items passed), and
its rebuilt, liberty, reference, logic, spec and faults checks passed, with 5 of 5 faults caught.
The kit median error was 2.57% over 10516 entries, `energy_excess` 0.3654 and `leakage_excess`
0.07511, both from the first four cells. CI printed a wall time of 1693 s on 8 cores.

After the packages by domain and the repairs of the fourth landing's review, `.ci/run` on a clean
clone of commit 9fd9e17 with an empty HOME, 2026-12-20, ran 569 tests, built the five-cell sample
afresh with the decks in falling order of expected CPU time (5708 points, 2051.7 ngspice CPU s,
331.6 s wall), found it byte for byte equal to the committed sample, and ended with the sample in
SIGNOFF OPEN (only the four `tool:` items on ebufn_2's Z open, 227 other arcs items passed, 5 of 5
faults caught) and the devices in SIGNOFF PASS. CI printed a wall time of 1530 s on 8 cores, part
of it shared with the library's sign-off.

With sg13g2_dfrbp_1, `.ci/run` on a clean clone of commit e538845 with an empty HOME, 2026-12-21,
ran 676 tests (630.9 s), built the six-cell sample afresh (7433 points, 5241.8 ngspice CPU s,
735.9 s wall), found it byte for byte equal to the committed sample, and ended with the sample in
SIGNOFF OPEN and the devices in SIGNOFF PASS. The sample's arcs check is open only on sign-off's
four items on ebufn_2's Z with `tool:` reasons (295 of 299 items passed, all 68 of dfrbp_1's among
them), and its rebuilt, liberty, reference, logic, spec and faults checks passed, with 6 of 6 faults
caught (the new flop_event_on_both_outputs by `make flop-split`). Sign-off noted that dfrbp_1's
setup and hold of D are left out; they are not built yet. The kit median error was 2.43% over 13316
entries, `energy_excess` 0.3654 and `leakage_excess` 0.07511, both from the combinational cells. The
spec check took 484 s and the faults 528 s, and CI printed a wall time of 2479 s on 8 cores. The run
of the commit before (e34d69a, 2572 s) ended in SIGNOFF FAIL because the xor2 fault's patch no
longer applied to the writer; the patch was regenerated and `tests/test_faults.py` now applies every
listed patch exactly.

With dfrbp_1's constraint tables, `.ci/run` on a clean clone of commit 35245a0 with an empty HOME,
2026-12-21, ran 749 tests (592.6 s), built the six-cell sample afresh (8767 points, 5708.5 ngspice
CPU s, 809.9 s wall), found it byte for byte equal to the committed sample, and ended with the
sample in SIGNOFF OPEN and the devices in SIGNOFF PASS. The sample's arcs check is open only on
sign-off's four items on ebufn_2's Z with `tool:` reasons (304 of 308 items passed). Its nine items
on dfrbp_1's constraints passed, each a run at the written value plus a margin, which works, and one
30% short of it, which is disturbed.

| item | written | works at | disturbed at |
|---|---|---|---|
| setup of D rising, CLK 18.6 ps, D 516.4 ps | 282.3 ps | 296.4 ps | 197.6 ps |
| setup of D falling, CLK 516.4 ps, D 1263 ps | 328.4 ps | 344.8 ps | 223.1 ps |
| hold of D rising, CLK 1263 ps, D 516.4 ps | -102.1 ps | -94.94 ps | -207.4 ps |
| hold of D falling, CLK 18.6 ps, D 1263 ps | -236.2 ps | -224.4 ps | -341.4 ps |
| recovery of RESET_B, CLK 18.6 ps, RESET_B 1263 ps | 429.1 ps | 450.6 ps | 300.4 ps |
| removal of RESET_B, CLK 18.6 ps, RESET_B 1263 ps | -384.4 ps | -365.1 ps | -499.7 ps |
| CLK high pulse, 18.6 ps | 109.2 ps | 116.3 ps | 76.42 ps |
| CLK low pulse, 18.6 ps | 149.4 ps | 156.9 ps | 104.6 ps |
| RESET_B low pulse, 18.6 ps | 98.82 ps | 106 ps | 69.17 ps |

Its rebuilt, liberty, reference, logic, spec and faults checks passed, with 6 of 6 faults caught.
The kit median error was 2.43% for delays and slews and 4.65% for the constraints, as sign-off
gives them; by type (`make kit-constraints` on the same library) setup is 3.7%, hold 8.5%, recovery
5.0%, removal 3.2% and min_pulse_width 71.6%, the last because the kit's pulses reach the rail.
`energy_excess` was 0.3654 and `leakage_excess` 0.07511. The spec check took 397 s and the faults
522 s, and CI printed a wall time of 2413 s on 8 cores.

`.ci/run` was repeated on a clean clone of commit fdcf81c with an empty HOME, 2026-12-20, after the
unseen-gate rows moved into the locked limits files and the device records were refitted. It ran
443 tests, and both configurations ended in SIGNOFF PASS with every figure below unchanged and 5 of
5 faults caught. Its wall time was 1448 s, because the 8 cores were shared with other runs.

| figure | value |
|---|---|
| kit median error of delays and slews, typ_1p20V_25C (plain netlists, limit 25%) | 2.43% |
| worst arcs error of a delay or slew against ngspice (limit 5% or 2 ps) | 2.53% (5.4 ps) |
| arcs items | 208 of 208 passed |
| `energy_excess` (at most 1) | 0.3654 (sg13g2_buf_8 A to X); mux2_1 0.258, xor2_1 0.292 |
| `leakage_excess` (at most 1) | 0.07511 (sg13g2_a21oi_1); mux2_1 0.0288, xor2_1 0.0362 |
| planted faults caught | 5 of 5 |
| characterisation | 3759 points simulated, 854.4 ngspice CPU s, 130.0 s wall |
| time of the steps | tests 246 s, sample signoff faults 277 s, devices signoff 14 s |

The worst arcs error is sg13g2_a21oi_1 B1 to Y when !A1&A2, cell_fall between points: the table
gives 209.2 ps at 485.1 ps slew and 17.8 fF, and ngspice 214.7 ps. No item of mux2_1 or xor2_1 is
worse. These figures were read from the run's report.json and the gates' logs.

mux2_1 and xor2_1 added 2332 points and 570 ngspice CPU s to a cold build (`make CORNERS=typ_1p20V_25C
CELLS="sg13g2_mux2_1 sg13g2_xor2_1" cells` on commit a9c959b's code, 106 s wall). The architecture
priced mux2_1, xor2_1 and ebufn_2 together at about 45 CPU minutes a corner, before the step rule.

Sign-off compares pin capacitance and energy only within a factor of 1.35. Its energy items agree
closely with the library, for example mux2_1 X from S when A0&!A1 25.65 fJ written against 25.58 fJ
simulated, and xor2_1 X from A when !B 15.55 against 15.51 fJ. Its capacitance of mux2_1 A0 spans
1.891 to 3.523 fF over the side states, against 2.088 fF written from the side state that
sensitises nothing (S high). For xor2_1 B it gives 5.327 to 5.362 fF against 5.144 fF written; a
direct run of B with the output switching into 1 fF at 0.1 ns, averaged over both levels of A,
gives 5.139 fF rising and 5.223 fF falling against the written 5.120 and 5.168 fF.

| fault | caught by |
|---|---|
| load energy left in internal_power | the load invariant on sg13g2_buf_8 A to X (`make load-invariant`), "rise_power moves by" |
| supply current sign flipped | the positive-sum rule, which stops the write of sg13g2_buf_8 and names the arc |
| fJ written as pJ | sign-off's energy item of sg13g2_buf_8 X (68780 fJ written against 68.73 fJ) |
| rise and fall swapped on xor2_1 A when !B | sign-off's delay item A-X@!B/fall (1806 ps written against 770.6 ps at 57.6 ps and 300 fF) |
| channel length of xor2_1 MP3 doubled in the CDL conversion | sign-off's delay item A-X@!B/rise (2731 ps written against 1892 ps at 329.4 ps and 300 fF) |

With dfrbp_1's constraint tables on their added points, ebufn_2's disable transitions written as 0,
xor2_1's own slew point, and the constraint, three-state path and transition gates, `.ci/run` on a
clean clone of commit eae3716 with an empty HOME, 2026-12-21, on this machine's 8 cores, ran 810
tests and 1 strict xfail (the listed pin capacitance miss) in 311.7 s, built the eight-cell sample
afresh (13822 points, 4535.2 ngspice CPU s, 627.0 s wall), found it byte for byte equal to the
committed sample, mapped the counter and the chain onto it, and ended with the sample in SIGNOFF
OPEN and the devices in SIGNOFF PASS. The sample's arcs check is open only on sign-off's four items
on ebufn_2's Z with `tool:` reasons (341 of 345 items passed), and its rebuilt, liberty, reference,
logic, spec (7 of 7 rows, 241.7 s) and faults (6 of 6, 227.5 s) checks passed. The figures:
`energy_excess` 0.3679, `leakage_excess` 0.1542, `transition_excess` 0.5096, `constraint_excess`
0.6843, `chain_energy` 0.03409, `chain_path_delay` 0.02757 and `three_state_path` 0.007329; the kit
median error 2.55% over 14756 entries. CI printed a wall time of 1446 s.

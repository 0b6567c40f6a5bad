# Benchmark of make sample

Run on commit 45584b3, 2026-12-20, on this machine with 8 cores (`JOBS=8`). Each cold run started
from an empty cache; each warm run followed it straight away. The step rule is `make sample`; the
fine step throughout is `python -m rejoule --build build/fine cells --fine-steps` on the same
cells and corner, the rule that every point used before this commit. The figures are the summary
line that `rejoule cells` prints and, for `make sample`, the wall time of the whole command.

| run | points | simulated | ngspice CPU (s) | CPU s a point | wall (s) | Python CPU / ngspice CPU |
|---|---|---|---|---|---|---|
| step rule, cold | 1427 | 1427 | 384.7 | 0.27 | 76.1 (make 80.5) | 1.3% |
| step rule, warm | 1427 | 0 | 0 | none | 4.1 (make 8.7) | no ngspice time |
| fine step, cold | 1409 | 1409 | 1279.8 | 0.91 | 249.7 | 0.5% |
| fine step, warm | 1409 | 0 | 0 | none | 4.6 | no ngspice time |

A point is one input edge, a transient of its own. The step rule's 1427 points are 1200 arc edges
(six arc states on the 10 x 10 grid), 48 pilot edges, 140 hidden power edges, 8 pin capacitance
edges, 10 DC states, and 21 edges run again, either after an abort with "timestep too small" or
because their driven nodes settled after their fine stretch. The fine-step run has the same edges
and 3 run again after an abort.

| cost by deck | step rule | fine step |
|---|---|---|
| a21oi_1 arc edge | 0.252 s | 1.007 s |
| buf_8 arc edge | 0.190 s | 0.772 s |
| pilot edge | 1.51 s | 1.60 s |
| hidden power edge | 0.104 s | 0.252 s |

An a21oi_1 grid point, with both its edges, costs 0.50 ngspice CPU s under the step rule, against
the plan's 0.4 s. A cold run of the same commit earlier the same day took 324.3 ngspice CPU s, so
the CPU time of one run varies by about a fifth with the machine's load.

The worst change of each quantity against a tenth of its bound (0.5% or 0.2 ps for delay and
transition, 0.5% or 0.02 fJ for energy), as `make step-comparison` prints it:

| quantity | worst change (share of a tenth of the bound) | point | fine step | step rule |
|---|---|---|---|---|
| delay | 0.23 | a21oi_1 B1 to Y when A1&!A2, cell_fall at 1.8852 ns and 1 fF | 139.342 ps | 139.504 ps |
| transition | 0.31 | buf_8 A to X, rise_transition at 2.5074 ns and 187.2 fF | 148.184 ps | 148.411 ps |
| energy | 0.40 | a21oi_1 A1 to Y when A2&!B1, fall_power at 0.0966 ns and 23.4 fF | 0.0666 fJ | 0.0745 fJ |

After both cold runs the step rule's cache held 125 MB and the fine-step run's build folder
473 MB.

`.ci/run` on a clean clone of commit 41475d4 with an empty HOME, on the same 8 cores, printed a
wall time of 542 s, of which the tests took 358 s and the cold sample 72 s
(`reports/sample-signoff.md`).

## Other timed runs

These runs have no report of their own. Each row names its run.

| figure | value | run |
|---|---|---|
| cold `make devices`, 8 cores | 29.1 s wall, 53.5 s user and 11.2 s system CPU | `python -m rejoule --build FOLDER devices --jobs 8` into an empty folder, timed on commit f6067dd |
| characterisation of sg13g2_ebufn_2 on its 13 x 18 axes, 8 workers | 1949 points, of which 1914 simulated (the rest shared with the earlier 10 x 10 build), 713.5 ngspice CPU s, 306.3 s wall | `make CORNERS=typ_1p20V_25C CELLS=sg13g2_ebufn_2 JOBS=8` on the working tree that became commit 641e50d |

# Benchmark of make sample

Run on commit 69b368d, 2026-12-19, on this machine with 8 cores (`JOBS` 8, from `nproc`). The
cold run followed `make clean-cache` and removal of `build/cells` and `build/lib`; the warm run was
`make sample` again straight after. The figures are the summary line that `rejoule cells` prints
and the wall time of the whole `make sample` from `/usr/bin/time`.

| run | points | points simulated | ngspice CPU (s) | characterisation wall (s) | make wall (s) | Python CPU (s) | Python CPU / ngspice CPU |
|---|---|---|---|---|---|---|---|
| cold | 698 | 698 | 784.0 | 173.3 | 175.5 | 3.9 | 0.5% |
| warm | 698 | 0 | 0 | 3.1 | 5.5 | 3.1 | no ngspice time |

The 698 points are 600 arc points (six arc states on the 10 x 10 grid), 70 hidden power points,
12 pilot points, 10 DC states, 4 pin capacitance points, and 2 points that aborted with "timestep
too small" and were run again with a smaller step. A warm rerun simulates nothing and measures
everything again from the cached raw files. The build folder held 330 MB after the cold run.

The mean cost is 1.12 ngspice CPU seconds a point. Each point covers both input edges with
windows of twelve expected output transitions plus 1.5 ns, and the fastest slews run at a
0.62 ps step, so a point costs several times the 0.21 s of a 3 ns a21oi_1 point at 2 ps.

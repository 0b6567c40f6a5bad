# Rejoule

Rejoule characterises IHP SG13G2 low-voltage standard cells in ngspice 45 and writes Liberty that
OpenSTA and Yosys read: NLDM delay and transition tables, rise and fall `internal_power` on every
arc, hidden power on input pins under `when`, and `leakage_power` for every input state. Every
number in the written library comes from the project's own ngspice runs of the kit's CDL netlists.
The shipped Liberty is read only for its header, the cells' logic and the index values of its
tables.

Built so far: sg13g2_a21oi_1 and sg13g2_buf_8 at the Liberty corner typ_1p20V_25C. What the mission
holds beyond that is listed, with reasons, in `signoff/pending`.

## Set-up and use

On a fresh machine two commands do all set-up. Each makes the Python 3.11 virtual environment in
`.venv` from the pinned dependencies of `pyproject.toml` on first use.

| command | result |
|---|---|
| `make` | characterises every cell and corner built so far and merges `build/lib/rejoule_sg13g2_CORNER.lib` |
| `make test` | runs the tests |

Other targets:

| target | result |
|---|---|
| `make sample` | the fixed CI sample (today the same cells and corner) |
| `make CORNERS=typ_1p20V_25C CELLS=sg13g2_buf_8` | one corner and cell, merged with the library's other cell files |
| `make liberty` | copies the built typical library to `liberty/`, the committed sample |
| `make probe` | the off-grid probe, which writes `reports/probe-typ_1p20V_25C.md` |
| `make creep` | the creep energy of floating nets after the window, which writes `reports/creep-typ_1p20V_25C.md` |
| `make step-comparison` | the sample with the step rule and with the fine step throughout, and the worst change of each quantity |
| `make signoff` | `signoff run signoff/library.toml` on the whole library |
| `make clean-cache` | removes the simulation cache |

`JOBS=N` sets the number of ngspice workers (default `nproc`).

The kit's Liberty is read with the project's own reader (`rejoule/kit.py`) rather than with
liberty-parser, because every build reads each cell's logic and index values and the header from
the shipped 1.7 MB file of each corner: the own reader took 0.025 s for sg13g2_a21oi_1 from the typical
file, and liberty-parser 1.3 s to parse the file before the cell could be looked up (both timed on
this machine on commit e0e91ad). It also names the file and line of any fault it meets.
liberty-parser reads the project's own written Liberty in the tests and the gates.

The project needs these tools on the machine: ngspice 45 with OSDI, the ihp-sg13g2 kit under
`$PDK_ROOT`, Python 3.11, and the machine's sign-off command `signoff`, which in turn runs OpenSTA and
Yosys. Every ngspice run sets `PDK=ihp-sg13g2` itself, whatever the environment says. The Python
packages are those the issue names (numpy, scipy, lmfit, matplotlib and liberty-parser, with pytest
and spicelib for the tests), all served by PyPI at the pinned versions.

## Sign-off

`signoff` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its
reason. `signoff/sample.toml` is the CI sample and `signoff/library.toml` covers everything built so
far. Both include a limits file copied unchanged from the locked set. `.ci/run` runs the tests,
builds the sample afresh, runs `signoff run signoff/sample.toml`, prints `signoff/pending`, and fails
on `SIGNOFF FAIL` or `SIGNOFF ERROR`, or when a row of an accuracy gate stands in the pending list.
No bound of the project is wider than the specification's, for a class of arcs or otherwise. A cell,
arc or corner whose model misses is left out of the written library and stands in
`signoff/pending` with its measured error until it passes.

Sign-off simulates delays and slews again, but holds energy, pin capacitance and leakage only within
a factor of 1.35. The project's own accuracy gates hold them to the specification's bounds. Each is
a `[[bench]]` command of both configurations, run by signoff at every corner with signoff's
models and netlist (`$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`) rather than the project's, and judged by
a `[[spec]]` row at most 1.

| gate | figure | method |
|---|---|---|
| unseen energy | `energy_excess` | every edge run directly from its settled state at five off-grid points of every internal_power table (the midpoints of the first and last interval of each axis at the other axis's centre, and the centre, where the centre is the midpoint of the middle interval), and at three points of every hidden power table; the worst error against the written table, interpolated bilinearly as OpenSTA does, over 5% of the direct value or 0.2 fJ, whichever is larger |
| unseen leakage | `leakage_excess` | every written leakage state reached by a transient from each state that differs in one input, held with gear integration until every node is within 1 mV of the state's `.op` (10 us, 100 us, then 1 ms); the power of every source from its charge over the last tenth of the hold, against the written value, over 5% or 1 pA times VDD |

A group without `when` is judged against the mean of its states' direct runs, as it is written. A
direct run that fails, a table that is missing or garbled, or a state that does not settle fails
the gate, and it is never read as zero.

## Method

Each step renders a SPICE deck template from `rejoule/decks/`, runs `ngspice -b` on it and reads
the binary raw file with `rejoule/raw.py`.

| template | run | points in one deck |
|---|---|---|
| `leak.sp` | `.op` of every full input state, which is also the DC truth table | every state |
| `arc.sp` | one arc state (input pin and side state) | both input edges of every grid point |
| `hidden.sp` | one input toggling with every output held | both input edges at every slew |
| `pincap.sp` | charge from the input source | both input edges |
| `rc.sp` | a capacitor charged and discharged through a resistor | every resistance |

The points of a deck run in a `.control` loop of `alterparam`, `reset` and `tran`, and each plot
is appended to one raw file together with its point index. A point is one input edge, and its
transient starts from the `.op` of the input's first level, as if that state had been held
indefinitely. The energy of an edge then does not depend on how long the previous level was held,
which matters where an internal node floats. With A1 and A2 of a21oi_1 high, net2 creeps up to
1.17 V for tens of microseconds after B1 rises, and a falling B1 edge 2 ns after the rising one
draws 0.46 fJ against 1.22 fJ after a long hold (`tests/test_settled_edges.py`). The kit's `.spiceinit` is copied beside
every deck, and each worker of the process pool has its own run folder and runs ngspice with one
thread. A point fails when ngspice exits non-zero, when its part of the log holds an error,
"aborted" or "timestep too small", when its plot is missing, out of order or ends before its stop
time, or when a measurement cannot be made. A failed point gets no value, and its arc is left out
of the library and printed as a miss.

ngspice 45 now and then lands a few rounding steps short of a breakpoint, cuts its step below the
minimum and aborts with "timestep too small" (3 of the 1409 points of the sample with the fine
step throughout in `reports/benchmark.md`). A point that aborts is run once more, in a deck of its
own, with a 10% smaller step and step limit, and takes that run's plot. A point whose repeat fails
too stays failed. Every deck ends with `quit 0`, so that a failed last
point fails alone by its own part of the log and its plot.

Results are cached in `build/cache` under the SHA-256 of the deck, the `.spiceinit`, every model
file the deck reaches (OSDI files included) and the ngspice version line. Entries are renamed into
place when complete, and whole-deck failures are kept apart under `build/cache/failed`. Measured
numbers are computed again from the raw files on every build.

### Timing of a point

The driver is a straight ramp from rail to rail whose 20% to 80% time is the table's input
transition. A pilot run of each arc state at the fastest and the slowest slew and the smallest and
largest load gives the expected output transition and delay over the grid. Each edge's transient
runs twelve expected transitions (at the fastest slew) plus 1.5 ns past the ramp, and two holds
more, so that the energy window has room for every hold it may take.

The step is fine only while a node moves. From the start of the input ramp through its end, the
expected delay and four expected output transitions at the point's own slew and load, the step is
held near a fiftieth of the faster of the ramp and that transition. Past that stretch the
simulator's own error control sets the step, up to 20 ps. ngspice keeps one largest step for a
whole transient, and a second transient cannot carry on from the first, so the fine stretch is
held by breakpoints rather than by the step limit: a pulse source, which drives nothing, has a
corner every five fine steps. After each breakpoint ngspice restarts at a tenth of the gap and
doubles its step, which keeps it under about half the gap. The breakpoints suit the loop of
`alterparam` and `tran`, since the pulse's delay, gap and count are parameters of each point.
An edge whose driven nodes settle after its fine stretch has ended, because its estimate was
short, is run again with a stretch that reaches past its settling.

`make step-comparison` builds the sample both ways, with this rule and with the fine step over the
whole transient in `build/fine`, and prints the worst change of each of delay, transition and
energy against a tenth of its bound (0.5% or 0.2 ps, 0.5% or 0.02 fJ, whichever is larger). A
quantity past that is a miss, and the command fails.

### Measurements

Thresholds, units and `slew_derate_from_library` come from the shipped header of the corner (50%
for delay, 20% and 80% for transition, ns, pF, pW and pJ).

| figure | definition |
|---|---|
| delay | input 50% to output 50% |
| transition | output 20% to 80% |
| supply energy | integral of VDD times the current VDD delivers over the window, by `scipy.integrate` |
| window leakage | `.op` supply current of the state before the input's midpoint and of the state after it, times VDD and time |
| rise_power | supply energy less window leakage less the index load times VDD squared |
| fall_power | supply energy less window leakage |
| hidden power | supply energy of an input edge with every output held, less window leakage |
| leakage_power | power delivered by VDD and by every input held high, in the `.op` of one full input state |
| pin capacitance | charge delivered by the input source over an edge, divided by VDD |

The energy window opens before the input moves. It closes a hold time after every node that the
final input state connects to a rail through conducting transistors is within 0.1% of that rail.
The hold is 1 ns plus three expected output transitions, because a floating stack node (net1 of
a21oi_1 with A2 low) creeps for about a nanosecond after an edge. The leakage-corrected integral
must then change by less than 0.01 fJ over a further 0.2 ns. Where it still moves, the close is
moved out by one hold at a time, three holds at most, and the point fails only when the last hold
is not flat either. The settled supply current is never read from one sample, because trapezoidal
integration leaves it alternating from point to point.

A floating node keeps creeping after the window has closed, and that energy is in no table, as in
sign-off's own simulation. `make creep` measures it for every hidden state whose final state
leaves a net floating, by a long gear-integrated run of each edge, and `reports/creep-typ_1p20V_25C.md`
states it as an omission with its size.

Leakage power counts the inputs' sources as well as VDD, because the gate current drawn from a high
input is dissipated in the cell (most of a21oi_1's leakage with every input high). The
energy windows subtract VDD's own `.op` current, since they integrate VDD alone.

Energies keep their sign. The sum of rise_power and fall_power of every output arc must be
positive at every point, and a sum that is not stops the write of that cell and names the arc.
Pin capacitance is measured at 0.1 ns input transition with the other inputs in a state that
sensitises nothing, or, where no such state exists (buf_8), with the output switching into the
smallest grid load, averaged over the sensitising states. A pin whose measurement fails in any of
its states gets no capacitance.

Every number written must be finite, and the writer refuses any other with the cell, pin and table
named. A failed measurement leaves its table out and never writes a default: an arc with a failed
point is left out of its cell, and a cell with a pin that has no capacitance, or with no leakage
state, is left out of the library. The cells step and the merge print every cell left out with its
reasons, and the merge ends with a count. Such a cell stands in `signoff/pending` by name with its
reason.

### Arcs and tables

For each input and each side state under which the output depends on it, the cell has one arc
state. A pin with several sensitising states gets one timing group per state with `when` and
`sdf_cond`, and one group without `when` that holds, at every point, the delay of the slowest
state, the largest transition of the states and their mean internal energy. The transition is
taken apart from the delay, because two states can tie on delay and differ in transition, and a
table that followed the slowest state would jump between them from point to point. At a21oi_1 B1,
1.8371 ns and 9.4 fF, the direct runs of `tests/cases/second_b1_fall_a21oi_1.sp` give A1&!A2 and
!A1&!A2 delays of 297.2 and 297.1 ps with fall transitions of 323.6 and 291.4 ps. A pin with one
sensitising state (a21oi_1 A1 and A2, buf_8 A) gets a single group without `when`, because its
condition would only restate the function. Hidden power is written on each input pin under `when`
for every side state in which the outputs hold.

Tables start from the index values of the same cell's shipped tables (7 x 7). Points added to
them come from the off-grid probe, are held in `rejoule/grid.toml` and apply to every cell. The
probe (`reports/probe-typ_1p20V_25C.md`) added the midpoints of the first, fifth and sixth slew
intervals and three points in the first load interval, which gives 10 x 10 tables whose worst
interpolation error at the interval midpoints and centres is 0.80 of the bound (5% or 2 ps for
delay and transition, 5% or 0.2 fJ for energy).

## Results

| figure | value | run |
|---|---|---|
| sign-off of the CI sample | SIGNOFF PASS, CI wall time 542 s on 8 cores | `reports/sample-signoff.md` (commit 41475d4) |
| kit median error of delays and slews, typ_1p20V_25C | 4.99% | the same run |
| worst arcs error against ngspice | 2.53% (5.4 ps) | the same run |
| cold `make sample`, 8 cores | 1427 points, 384.7 ngspice CPU s (0.27 s a point), 80.5 s wall, Python 1.3% of ngspice | `reports/benchmark.md` (commit 45584b3) |
| the same with the fine step throughout | 1409 points, 1279.8 ngspice CPU s (0.91 s a point), 249.7 s wall | the same report |
| warm `make sample` | nothing simulated, 8.7 s | the same report |
| worst change of the step rule against the fine step, as a share of a tenth of the bound | delay 0.23, transition 0.31, energy 0.40 | the same report |
| unseen-point gates at typ_1p20V_25C | `energy_excess` 0.3654, `leakage_excess` 0.07511 | `reports/sample-signoff.md` (commit 41475d4); worst arc and state in `reports/unseen-gates.md` (commit 0011a3d) |
| a21oi_1 B1 hidden power when A1&A2, rise plus fall at 0.0186 ns | 0.7015 fJ against 0.7577 fJ from the settled-state deck | `reports/second-opinions.md` |

## Layout

| path | contents |
|---|---|
| `rejoule/` | `kit.py`, `decks/`, `run.py`, `raw.py`, `measure.py`, `logic.py`, `arcs.py`, `characterise.py`, `liberty.py`, `tables.py`, `probe.py`, `checks/`, `__main__.py` |
| `signoff/` | `sample.toml`, `library.toml`, their locked limits files, `pending` |
| `liberty/` | the committed typical library, generated by `make liberty` |
| `reports/` | short reports, each naming the run that made it |
| `doc/design_review.rst` | the design review's findings and what covers each |
| `tests/` | tests, `cases/` (inputs written here) and `faults/` (planted bugs) |

# Rejoule

Rejoule characterises IHP SG13G2 low-voltage standard cells in ngspice 45 and writes Liberty that
OpenSTA and Yosys read: NLDM delay and transition tables, rise and fall `internal_power` on every
arc, hidden power on input pins under `when`, and `leakage_power` for every input state. Every
number in the written library comes from the project's own ngspice runs of the kit's CDL netlists.
The shipped Liberty is read only for its header, the cells' logic and the index values of its
tables.

Built so far: sg13g2_a21oi_1, sg13g2_buf_8, sg13g2_ebufn_2, sg13g2_mux2_1 and sg13g2_xor2_1 at the
Liberty corner typ_1p20V_25C, and the Id tables, fit records and table playback of sg13_lv_nmos and sg13_lv_pmos at
seven device corners. What the mission holds beyond that is listed, with reasons, in
`signoff/pending`.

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
| `make sta-check` | OpenSTA's reading of ebufn_2's Z in the built library against direct ngspice runs, which writes `reports/ebufn_2-sta-typ_1p20V_25C.md` |
| `make held-leakage` | each disabled state of ebufn_2 with Z floating and held at either rail, which writes `reports/ebufn_2-leakage-typ_1p20V_25C.md` |
| `make creep` | the creep energy of floating nets after the window at every hidden edge of the library's cells, beside the energy bound, which writes `reports/creep-typ_1p20V_25C.md` |
| `make devices` | Id tables, fit records and playback at every device corner in `build/devices/`, and `reports/fits.md` |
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
reason. `signoff/sample.toml` is the CI sample, `signoff/library.toml` covers every cell built so far, and
`signoff/devices.toml` judges the device tables and fits at the seven device corners. Each includes
a limits file copied unchanged from the locked set. `.ci/run` runs the tests, builds the sample
afresh, runs `signoff run signoff/sample.toml` and `signoff run signoff/devices.toml`, prints
`signoff/pending`, and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR` from either, or when a row of an
accuracy gate stands in the pending list. It also fails when the fresh sample differs from the
committed `liberty/` sample by a single byte, which holds a rearrangement of the characterisation's
files to the same results.
No bound of the project is wider than the specification's, for a class of arcs or otherwise. A cell,
arc or corner whose model misses is left out of the written library and stands in
`signoff/pending` with its measured error until it passes.

Sign-off simulates delays and slews again, but holds energy, pin capacitance and leakage only within
a factor of 1.35. The project's own accuracy gates hold them to the specification's bounds. Each is
a `[[bench]]` command of both configurations, run by signoff at every corner with signoff's
models and netlist (`$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`) rather than the project's, and judged by
a `[[spec]]` row at most 1. The gates' rows, like those of the device benches, stand in the locked
limits files, and the configurations hold only the benches.

A gate judges `lib/rejoule_sg13g2_CORNER.lib` in the folder that the global `--build` option names
(default `build`, in the project's root, where signoff starts the command), and runs its
simulations under `$SIGNOFF_DIR`. `--jobs` is required of the gates and of the device benches, and
the configurations set 4 ngspice workers, so that a sign-off given fewer cores than the machine has
does not start a worker for each of them.

| gate | figure | method |
|---|---|---|
| unseen energy | `energy_excess` | every edge run directly from its settled state at five off-grid points of every internal_power table (the midpoints of the first and last interval of each axis at the other axis's centre, and the centre, where the centre is the midpoint of the middle interval), and at three points of every hidden power table; the worst error against the written table, interpolated bilinearly as OpenSTA does, over 5% of the direct value or 0.2 fJ, whichever is larger |
| unseen leakage | `leakage_excess` | every written leakage state reached by a transient from each state that differs in one input, held with gear integration until every node, a floating three-state output among them, is within 1 mV of the state's `.op` (10 us, 100 us, 1 ms, then 10 ms); the power of every source from its charge over the last tenth of the hold, against the written value, over 5% or 1 pA times VDD |

A three-state output's tables are indexed by total net capacitance, so each is probed on its own
index, and its direct run loads the output with the index value less the output's written rise or
fall capacitance. A group without `when` is judged against the mean of its states' direct runs, as it is written. A
direct run that fails, a table that is missing or garbled, or a state that does not settle fails
the gate, and it is never read as zero.

Sign-off loads a three-state output with the table's index value itself and subtracts nothing,
while OpenSTA adds the pin's own capacitance to the net. Its delay, slew and energy items on
ebufn_2's Z therefore miss on tables that OpenSTA reads correctly, and they stand in
`signoff/pending` with reasons that start with `tool:`. `make sta-check` stands in for them, and
`tests/test_three_state_sta.py` runs it in CI. OpenSTA reads the library with a one-instance netlist
in `sta/`, and its delay and slew from A and TE_B (enable and disable, rise and fall) are compared
with direct runs of the project's decks at the same external load, on the grid, between points and
in the first load column. The written energy, read at the external load plus Z's written capacitance,
is compared as well. The bounds are 5% or 2 ps and 5% or 0.2 fJ. With `set_load 0` OpenSTA reads Z's
net at Z's written capacitance.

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
states it as an omission with its size, beside the energy bound at the edge's written hidden power,
and names the edges where it exceeds that bound. A disabled three-state output floats as well.
ebufn_2's Z takes 1.13 ms to settle after A falls under TE_B, so an edge runs for 10 us, 100 us,
1 ms, then 10 ms.

Leakage power counts the inputs' sources as well as VDD, because the gate current drawn from a high
input is dissipated in the cell (most of a21oi_1's leakage with every input high). The
energy windows subtract VDD's own `.op` current, since they integrate VDD alone.

Energies keep their sign. The sum of rise_power and fall_power of every output arc must be
positive at every point, and a sum that is not stops the write of that cell and names the arc.
Pin capacitance is measured at 0.1 ns input transition with the other inputs in a state that
sensitises nothing, or, where no such state exists (buf_8 A, xor2_1 A and B), with the output switching into the
smallest grid load, averaged over the sensitising states. A pin whose measurement fails in any of
its states gets no capacitance.

Every number written must be finite, and the writer refuses any other with the cell, pin and table
named. A failed measurement leaves its table out and never writes a default: an arc with a failed
point is left out of its cell, and a cell with a pin that has no capacitance, or with no leakage
state, is left out of the library. The cells step and the merge print every cell left out with its
reasons, and the merge ends with a count. Such a cell stands in `signoff/pending` by name with its
reason.

### Three-state outputs

sg13g2_ebufn_2 drives Z from A while TE_B is low and leaves it floating while TE_B is high. The load
axis of such an output is `total_output_net_capacitance`, as OpenSTA reads it, since OpenSTA adds
the pin's own capacitance to the net. The decks load Z with the external load, from 0.001 pF to
0.6 pF (the kit's index values less the kit's own Z rise capacitance, with the project's inserts).
Each rise table is indexed by the external load plus Z's written rise capacitance and each fall
table by the external load plus its fall capacitance, and rise_power subtracts that index value
times VDD squared. Z's capacitance is measured first, with the driver off (TE_B high), from the
charge a source on Z delivers over an edge, averaged over both levels of A.

| run | start | timed | energy |
|---|---|---|---|
| enable (TE_B falls) | the `.op` with Z held at the other rail through a switch (1 ohm on, 1e15 ohm off) that opens at 25 ps, before TE_B moves at 100 ps | TE_B 50% to Z 50%, and Z 20% to 80% | supply energy less window leakage, and for a rising Z less the index load times VDD squared |
| disable, timing (TE_B rises) | the `.op` with Z driven and pulled towards the opposite rail through 20 kohm | TE_B 50% to Z's move by a tenth of its swing from its starting level towards the opposite rail, and Z 20% to 80% as the pull takes it there | none |
| disable, energy (TE_B rises) | the `.op` with Z driven and no pull | none | supply energy less window leakage, with Z left floating at its driven level |

20 kohm keeps the driven level within 10% of its rail (1.099 V and 0.058 V at typ_1p20V_25C). The
disable's energy comes from a run without the pull, because the pull's current changes over the
whole TE_B ramp. Every edge checks each output's level at the start of its run, within 10% of
VDD: a held output at its holding rail and an enabled one at its function's rail. A disable whose
output never moves a tenth of its swing, or an enable whose output starts off the other rail, is a
failed point, never a number.

The written leakage of a state with TE_B high is the cell alone, with Z floating at its `.op` level.
The leak runs also hold Z at each rail, as another driver of the net would, and those states key
the window leakage of the edges that start or end with Z there. `python -m rejoule held-leakage`
writes them beside the written values in `reports/ebufn_2-leakage-typ_1p20V_25C.md`.

On Z, A to Z is `combinational` under !TE_B (one state, so one group without `when`). TE_B has a
`three_state_enable` group (`negative_unate`), whose rise tables come from the state A high and fall
tables from A low, and a `three_state_disable` group (`positive_unate`), whose rise tables are the 0
to Z edge of the state A low and fall tables the 1 to Z edge of A high. TE_B's internal power is
written under `when` "A" and "!A", each with the enable energy under Z's own edge and the disable
energy under the other, and without `when` as their mean. A toggling under TE_B is hidden power
under `when` "TE_B".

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
condition would only restate the function.

Each state is unate, and its group says so. Where the states of a pin differ in sense, the group
without `when` is `non_unate`. mux2_1 S is positive unate under !A0&A1 and negative under A0&!A1,
and xor2_1 A is positive under !B and negative under B (B likewise). For such a group the
cell_rise table holds, at each point, the slowest of the states whose output rises, whichever input
edge drives it.

Hidden power is written on each input pin under `when` for every side state in which the outputs
hold. mux2_1 has three: the deselected data input (A0 under S, A1 under !S) and S under A0 equal to
A1, where the internal select inverter switches while X holds. xor2_1 has none, because each of its
inputs switches X under both levels of the other.

Tables start from the index values of the same cell's shipped tables (7 x 7). Points added to
them come from the off-grid probe and are held in `rejoule/grid.toml`. The shared points apply to
every cell: the midpoints of the first, fifth and sixth slew intervals and three points in the
first load interval, which give 10 x 10 tables. A cell may have points of its own on top of them,
under `[cells.NAME]`, where only that cell needs them. ebufn_2's enable delay (Z rising as TE_B
falls under A) climbs steeply with load at slow slews, where Z crosses 50% before TE_B does
(-85.5 ps at 1.8852 ns and 0.001 pF, 273 ps at 2.5074 ns and 0.0239 pF), and needs three more slews
and eight more loads, so its tables are 13 x 18. The probe (`reports/probe-typ_1p20V_25C.md`, `make
probe JOBS=3` on commit 596a115, seven rounds) gives a worst interpolation error at the interval
midpoints and centres of 0.81 of the bound (5% or 2 ps for delay and transition, 5% or 0.2 fJ for
energy) for ebufn_2's enable delay on those axes, and 0.54, 0.32, 0.41 and 0.45 for a21oi_1, buf_8,
mux2_1 and xor2_1 on the shared ones. The header has table templates of each size in use.

## Results

| figure | value | run |
|---|---|---|
| sign-off of the CI sample (a21oi_1, buf_8, mux2_1, xor2_1) | SIGNOFF PASS, 5 of 5 planted faults caught, CI wall time 764 s on 8 cores | `reports/sample-signoff.md` (commit da00d22) |
| sign-off of the CI sample with ebufn_2 (five cells) | SIGNOFF OPEN, only on four `tool:` items of ebufn_2's Z; 5 of 5 planted faults caught; the fresh sample byte for byte equal to the committed one; CI wall time 1693 s on 8 cores | `reports/sample-signoff.md` (commit 721c3da) |
| kit median error of delays and slews, typ_1p20V_25C | 2.43% | the same run |
| worst arcs error against ngspice | 2.53% (5.4 ps) | the same run |
| unseen-point gates at typ_1p20V_25C | `energy_excess` 0.3654, `leakage_excess` 0.07511 | the same run; worst arc and state of the first two cells in `reports/unseen-gates.md` (commit 0011a3d) |
| sign-off of the whole library (five cells) | SIGNOFF OPEN, only on four `tool:` items of ebufn_2's Z; kit median 2.57% | `reports/library-signoff.md` (commit 2a3483b) |
| cold `make sample` of a21oi_1 and buf_8, 8 cores | 1427 points, 384.7 ngspice CPU s (0.27 s a point), 80.5 s wall, Python 1.3% of ngspice | `reports/benchmark.md` (commit 45584b3) |
| the same with the fine step throughout | 1409 points, 1279.8 ngspice CPU s (0.91 s a point), 249.7 s wall | the same report |
| warm `make sample` | nothing simulated, 8.7 s | the same report |
| worst change of the step rule against the fine step, as a share of a tenth of the bound | delay 0.23, transition 0.31, energy 0.40 | the same report |
| cold `make sample` of all four cells in CI | 3759 points, 854.4 ngspice CPU s, 130.0 s wall | `reports/sample-signoff.md` (commit da00d22) |
| sign-off of the device tables and fits, seven device corners | SIGNOFF PASS with the locked rows, spec check 23 s | `reports/devices-signoff.md` (commit f6067dd) |
| worst playback error over its bound (delay, energy, crowbar, Id) | 0.0214, 0.335, 0.0189, 0.608 | the same run |
| invariant 4, S from the table against n kT/q ln10 from the record | worst 1.31% (mos_ff_m40C), 0.366% to 1.31% over the corners; both pmos at mos_ss_125C without a figure (windows of 0.79 decades) | the same run |
| slope S from the table at mos_tt_25C (1.0 um nmos, pmos) | 83.8 and 89.5 mV a decade, with n = 1.41 and 1.51 from the subthreshold record at VDD | `make devices` on commit f6067dd, `reports/fits.md` |
| alpha-power fit at mos_tt_25C (1.0 um nmos, pmos) | alpha 1.76 and 1.82, VT 0.476 and 0.439 V, RMS residual 3.8% and 1.8% | the same run |
| alpha-power with drain at mos_tt_25C (1.0 um nmos, pmos) | alpha 1.66 and 1.61, lambda 0.513 and 0.660 per volt, RMS residual 4.5% and 2.8% | the same run |
| held-out worst Id error at Vds 0.6 V over every device and corner | subthreshold 2.4% to 7.5%; alpha-power with drain 8.8% to 18.9%; the diagonal alpha-power record 23.5% to 56.7% | the same run |
| cell leakage predicted from the records over written, every state of the four cells | 0.988 to 1.141 | the same run |
| stack factor of two off sg13_lv_nmos | 2.34 to 4.44 simulated (4.37 to 5.29 without the upper drain's gate leakage), 2.26 to 4.29 by hand from the records | the same run |
| cold `make devices`, 8 cores | 29.1 s wall, 53.5 s user and 11.2 s system CPU | `python -m rejoule --build FOLDER devices --jobs 8` into an empty folder, timed on commit f6067dd |
| creep energy after the window past the energy bound | 13 of 23 hidden edges with a floating net, worst ebufn_2 A rising under TE_B (1.202 fJ, 6.01 times the bound), where Z floats | `make creep JOBS=3` on commit 407ebf0, `reports/creep-typ_1p20V_25C.md` |
| off-grid probe, worst interpolation error over the bound | ebufn_2 0.81 (enable delay) on its 13 x 18 axes after seven rounds; a21oi_1 0.54, buf_8 0.32, mux2_1 0.41, xor2_1 0.45 on the shared 10 x 10 | `make probe JOBS=3` on commit 596a115, `reports/probe-typ_1p20V_25C.md` |
| unseen-point gates on sg13g2_ebufn_2 at typ_1p20V_25C, 13 x 18 tables | `energy_excess` 0.1831 (A to Z rise_power at 0.4851 ns and 0.0233 pF), `leakage_excess` 7.089e-05; Z floating after A falls under TE_B settled 1.13 ms after the edge, in the 10 ms hold | `python -m rejoule unseen energy` and `... leakage --jobs 2 --cells sg13g2_ebufn_2` with the kit's models and netlist in a sign-off-like environment, commit 641e50d |
| the same gates over all five cells, ebufn_2 on the shared 10 x 10 axes | 0.3654 and 0.07511, as before ebufn_2 joined | the same commands with all five cells, commit c4c0947 |
| OpenSTA against ngspice on ebufn_2's Z (`make sta-check`) | none of 396 figures missed; delay and slew worst 0.345 of 5% or 2 ps (TE_B to Z, 1 to Z delay at 2.2 ns and 0.15 pF external); energy worst 0.009 of 5% or 0.2 fJ; OpenSTA's load equal to the external load plus Z's written capacitance to its last printed digit | `make sta-check JOBS=3`, commit 641e50d, `reports/ebufn_2-sta-typ_1p20V_25C.md` |
| ebufn_2 leakage with TE_B high, Z floating (written) against Z held low and high | !A&TE_B 129.2, 185.1 and 105.4 pW; A&TE_B 178.8, 233.2 and 141.1 pW | `make held-leakage`, commit 3a10241, `reports/ebufn_2-leakage-typ_1p20V_25C.md` |
| characterisation of sg13g2_ebufn_2 on its 13 x 18 axes, 8 workers | 1949 points, of which 1914 simulated (the rest shared with the earlier 10 x 10 build), 713.5 ngspice CPU s, 306.3 s wall | `make CORNERS=typ_1p20V_25C CELLS=sg13g2_ebufn_2 JOBS=8` on the working tree that became commit 641e50d |
| a21oi_1 B1 hidden power when A1&A2, rise plus fall at 0.0186 ns | 0.7015 fJ against 0.7577 fJ from the settled-state deck | `reports/second-opinions.md` |

## Devices

The devices are sg13_lv_nmos and sg13_lv_pmos at W = 1.0 um, L = 0.13 um and ng = 1, and at the
widths of sg13g2_inv_1 read from the kit's CDL (0.74 um and 1.12 um). These are also the finger
widths of sg13g2_a21oi_1 and sg13g2_buf_8; mux2_1 and xor2_1 add 0.55 um nmos and 0.84 um pmos
fingers, which take the nearest record scaled by width. The device corners are the sections of `cornerMOSlv.lib`,
read from the file, at 25 C, and the section and temperature of every Liberty corner of the kit,
which adds mos_ss at 125 C and mos_ff at -40 C. The `_mismatch` and `_stat` sections are
statistical variants of those sections, not corners. Every device corner is judged at the supply of
the typical Liberty corner (1.2 V), at which DIBL and the off currents are taken.

| corner | section | temperature (C) |
|---|---|---|
| mos_tt_25C, mos_ss_25C, mos_ff_25C, mos_sf_25C, mos_fs_25C | mos_tt, mos_ss, mos_ff, mos_sf, mos_fs | 25 |
| mos_ss_125C | mos_ss | 125 |
| mos_ff_m40C | mos_ff | -40 |

`idvds.sp` runs a nested `.dc` of one device: Vgs from 0 to 1.65 V in 10 mV steps and Vds from 0 to
1.65 V in 25 mV steps, with Vbs = 0 and the PMOS sources turned round so that the table holds Vsg
and Vsd. A second sweep adds drain points every 2.5 mV below 25 mV. In subthreshold the drain
factor 1 - exp(-Vds/(kT/q)) bends so sharply in the first interval that linear interpolation at
12.5 mV would miss by 2.9 to 3.8 times the bound of 5% or 1 pA (`reports/fits.md`). The tables are
written to `build/devices/CORNER/DEVICE.table` in the text format that XSPICE `table2D` reads, with a
head line that names the device, size, corner and supply, and are never committed. The fits read
the written file back.

Each device also has a floor run (`floor.sp`) with a source on every terminal. With Vgs = 0 it
sweeps the drain and takes the current that leaves through the gate (drain-to-gate tunnelling) and
through the bulk (the drain junction), which together are the drain current less the channel's
share. A second device of the same size, on with Vgs = VDD and every other terminal at 0, gives the
gate current of an on device. The floor is kept at the subthreshold family's drain voltages and
interpolated log-linearly between them. The on-state gate current is a device of its own rather
than the first one altered, because an `.op` after `alter` gave a pmos gate current 7% off a fresh
`.op` of the same bias.

| record | model | data |
|---|---|---|
| alpha-power | Id = K (Vgs - VT)^alpha at Vds = Vgs, 1 <= alpha <= 2 | the table's diagonal points (every 50 mV) at least 0.2 V above VTcc at VDD, less every supply within 25 mV of a Liberty corner voltage |
| alpha-power with drain | Sakurai and Newton's form, Idsat = K (Vgs - VT)^alpha and Vdsat = Kv (Vgs - VT)^(alpha/2), with Idsat (1 + lambda Vds) above Vdsat and Idsat (2 - Vds/Vdsat)(Vds/Vdsat)(1 + lambda Vds) below it, 1 <= alpha <= 2, lambda >= 0 | the same diagonal points and the columns at Vds 0.3 V, 0.9 V and VDD, from 0.2 V above VTcc at VDD |
| subthreshold | Id = Icc exp((Vgs - VT0 + eta(Vds) Vds)/(n(Vds) kT/q)) (1 - exp(-Vds/(kT/q))), with Icc = 100 nA times W/L, eta(Vds) Vds = eta vk (1 - exp(-Vds/vk)) and n(Vds) = n + n1 (Vds - VDD), n >= 1 | the channel's current (the table's less the floor) at Vds 0.05, 0.1, 0.2, 0.3 V and VDD, each from two decades below Icc down to ten times that drain voltage's floor |
| slope S | inverse slope of log10(Id) against Vgs, in mV a decade | the table's own column at VDD over the same window, at least one decade long |
| floor | gate and junction currents of an off device at each drain voltage, and the gate current of an on device per area | the floor run |

The form of the subthreshold drain terms was chosen by the residuals. A linear eta, a saturating
eta, and a saturating eta with a slope factor linear in Vds were fitted to every device and corner,
and their median RMS residuals are 4.66%, 1.31% and 0.958% (`reports/fits.md`, commit f6067dd), so
the record takes the last. n is the slope factor at VDD. VT0 takes the place of I0, because the two
are the same parameter once Icc is fixed. No fit sees Vds = 0.6 V. Every record is scored there
against the table, the subthreshold record (with the floor added) below its own VT less 0.1 V and
the alpha-power records above their VT plus 0.1 V. A worst error above 10% is a listed miss with
one row a device and corner in `signoff/pending`. The diagonal record stays the one that the
alpha-power delay ratio uses.

The fits use lmfit, in the log of the current. A fit that does not converge or ends on a bound is
a miss with its reason and gets no number. Every record in `build/devices/CORNER/DEVICE.toml`
keeps the values, the RMS and worst residual in per cent of the current, the number of points, the
floor, the slope's window and the held-out scores, and `build/devices/fits.csv` holds the fits of
every corner. Invariant 4 compares S with n kT/q ln10 from the record's n and the corner's own
temperature, within 2%. A slope window shorter than one decade is a listed miss with its span, and
that device has no figure in the invariant. Invariant 6 is reported: the off current of one 1.0 um
sg13_lv_nmos at VDD over that of two in series, simulated with and without the leakage from the
upper drain to its gate, by hand from the same device's record, and beside the chapter's "about ten
times".

The playback replaces each transistor of sg13g2_inv_1 by XSPICE `table2D` current sources fed from its
Id table. The table holds Vds >= 0 only, and the output overshoots a rail while the input moves, so
each device is two sources, one for each direction of drain current. The table holds no charge, so
each device also has three capacitors (gate to source, gate to drain, drain to bulk), each the charge
its terminals take over a 1 ns rail-to-rail ramp of the lone device (`charge.sp`) divided by VDD.
Without them the falling output, on which the transistor netlist returns charge to VDD through the
PMOS gate and draws -0.93 fJ at mos_tt_25C, could only draw energy. The played-back inverter is
compared with the kit's netlist in `playback.sp`: the DC transfer curve and its peak crowbar current,
and the 50% delay and supply energy of both edges at 0.3294 ns into 64.8 fF, the centre of the kit's
inv_1 table. `idcheck.sp` compares Id of the table source with the transistor at every interval
midpoint of both tables.

The records explain the cells' leakage. Each written leakage state of every cell of the library is
predicted from the typical corner's records as written and read back, and reported beside the
written `leakage_power` as a ratio. Each device takes the record of its model whose finger width is
nearest its own, scaled by width: the channel with eta(Vds) and without body effect, the on-state
gate current per area where the gate is the whole supply from its channel, and the drain-to-gate
and junction floor at each terminal's own voltage. Every conducting device is a short, and every
floating node, with the nodes that conducting devices join to it, is solved by bisection where the
currents into it balance. The power is the sum of current times voltage over every path, which
equals what the supply and the high inputs deliver. A ratio outside 0.8 to 1.25 is a listed miss.
The stack factor by hand is the same solution for one device and for two in series.

`signoff/devices.toml` sets `no_liberty` and has one `[[corner]]` for each device corner. Its two
`[[bench]]` commands (`python -m rejoule device-bench sweep` and `... playback`) run the same code with
signoff's models and netlist and print every figure as `name = number`.

| row | figure | bound |
|---|---|---|
| table_entry | each table's entry at Vgs 0.6 V and Vds VDD against a separate `.op` with the device wired as in a cell | at most 0.01% |
| fit_misses | fits that did not converge or ended on a bound | 0 |
| slope_invariant | invariant 4, worst of the devices whose window spans a decade | at most 2% |
| stack_factor | invariant 6, against the chapter's ten (stretch, gates nothing) | at least 10 |
| playback_delay, playback_energy, playback_crowbar, playback_current | worst error over 5% or 2 ps, 5% or 0.2 fJ, 5% or 1 pA, 5% or 1 pA | at most 1 |

## Layout

| path | contents |
|---|---|
| `rejoule/` | `kit.py`, `decks/`, `run.py`, `raw.py`, `measure.py`, `logic.py`, `arcs.py`, `cell.py` (cell set-up, axes, testbench fields), `schedule.py` (edge timing and the step rule), `session.py` (runs and repeats of decks), `edges.py` (delay, transition and energy window of one edge), `states.py` (`.op` of every input state, truth table, leakage power), `timing.py` (pilots and timing arcs), `hidden.py` (hidden power), `capacitance.py` (pin capacitance, a three-state output's with its driver off), `tristate.py` (three-state enable and disable arcs), `characterise.py` (the whole cell, left-out reasons), `liberty.py`, `tables.py`, `probe.py`, `devices.py` (corners, sweeps, table files), `floor.py` (gate and junction leakage), `fits.py` (threshold and the alpha-power records), `subthreshold.py` (window, slope and the subthreshold record), `records.py` (record files and held-out scores), `leakage.py` (stack factor, cell leakage from the records), `playback.py`, `device_flow.py`, `checks/` (the unseen gates, the STA check of three-state outputs), `__main__.py` |
| `sta/` | the one-instance netlist and Tcl of the STA check |
| `signoff/` | `sample.toml`, `library.toml`, `devices.toml`, their locked limits files, `pending` |
| `liberty/` | the committed typical library, generated by `make liberty` |
| `reports/` | short reports, each naming the run that made it |
| `doc/design_review.rst` | the design review's findings and what covers each |
| `tests/` | tests, `cases/` (inputs written here) and `faults/` (planted bugs) |

# Rejoule

Rejoule characterises IHP SG13G2 low-voltage standard cells in ngspice 45 and writes Liberty that
OpenSTA and Yosys read: NLDM delay and transition tables, rise and fall `internal_power` on every
arc, hidden power on input pins under `when`, and `leakage_power` for every input state. Every
number in the written library comes from the project's own ngspice runs of the kit's CDL netlists.
The shipped Liberty is read only for its header, the cells' logic and the index values of its
tables.

Built so far: sg13g2_a21oi_1, sg13g2_buf_8, sg13g2_dfrbp_1 (with its constraint tables),
sg13g2_ebufn_2, sg13g2_inv_1, sg13g2_mux2_1, sg13g2_nand2_1 and sg13g2_xor2_1 at the Liberty corner
typ_1p20V_25C, and the Id tables, fit records and table playback of sg13_lv_nmos and
sg13_lv_pmos at seven device corners. What the mission holds beyond that is listed, with reasons,
in `signoff/pending`.

How each figure is measured is described in `doc/method.rst` for the cells and in
`doc/devices.rst` for the device tables, fits and playback.

A flop's edge of CLK or RESET_B switches Q and Q_N at once, and OpenSTA adds the internal power of
both output pins, so the event's internal energy is split between them. Each output's deck loads
that output with the table's index value L and the other output with the first index value L0.
With E(L) the event's supply energy less the window leakage and less the C VDD^2 of each output
that rises, each output's table holds E(L) - E(L0)/2. The two tables then add up to the event
once: at L0 each holds half of it, and at other loads the sum is the event wherever each output
stage draws from its own load alone. The stored state of every run is set by a `.nodeset` on the
master and slave nodes that `rejoule/cells/storage.toml` names, and a point whose `.op` does not
hold it fails.

The flop's setup, hold and recovery are the times at which the CLK to Q delay is pushed out by 10%,
and its removal and RESET_B pulse width the least values at which Q stays cleared or ends
cleared. Each table entry is one search in one deck, whose plots are all kept, and the entry is
derived from the plots. A search whose bracket does not hold, whose probe fails or which does not
converge within 24 probes leaves its table out of the library as a listed miss. The constraint
tables are written on the kit's index values with points added where the constraints bend
(`rejoule/cells/grid.toml`), 10 x 9 for the two-axis tables and six points for a pulse width.

## Set-up and use

On a fresh machine two commands do all set-up. Each makes the Python 3.11 virtual environment in
`.venv` from the pinned dependencies of `pyproject.toml` on first use.

| command | result |
|---|---|
| `make` (`make all`) | characterises every cell and corner built so far and merges `build/lib/rejoule_sg13g2_CORNER.lib` |
| `make test` | runs the tests |

Other targets:

| target | result |
|---|---|
| `make cells` | characterises the cells and corners of `CELLS` and `CORNERS`, without the merge |
| `make merge` | merges the library's cell files into one library a corner and prints the size of `build/` |
| `make sample` | the fixed CI sample (today the same cells and corner) |
| `make CORNERS=typ_1p20V_25C CELLS=sg13g2_buf_8` | one corner and cell, merged with the library's other cell files |
| `make liberty` | copies the built typical library to `liberty/`, the committed sample |
| `make costs` | the ngspice CPU time a point of each cell's kind of deck in `rejoule/cells/costs.toml`, from the run records of a cold `make sample`, which orders the decks that are not cached |
| `make probe` | the off-grid probe, which writes `reports/probe-typ_1p20V_25C.md` |
| `make sta-check` | OpenSTA's reading of ebufn_2's Z in the built library against direct ngspice runs, which writes `reports/ebufn_2-sta-typ_1p20V_25C.md` |
| `make held-leakage` | each disabled state of ebufn_2 with Z floating and held at either rail, which writes `reports/ebufn_2-leakage-typ_1p20V_25C.md` |
| `make creep` | the creep energy of floating nets after the window at every hidden edge of the library's cells, beside the energy bound, which writes `reports/creep-typ_1p20V_25C.md` |
| `make devices` | Id tables, fit records and playback at every device corner in `build/devices/`, and `reports/fits.md` |
| `make step-comparison` | the sample with the step rule and with the fine step throughout, and the worst change of each quantity |
| `make load-invariant` | the load invariant on sg13g2_buf_8 alone, the check that stands for the load-energy fault |
| `make flop-split` | sg13g2_dfrbp_1 built afresh, and its Q and Q_N shares of one CLK event against a direct run, the check that stands for the fault of an event written on both outputs |
| `make map` | Yosys maps `yosys/counter.v` and `yosys/chain.v` onto every library in `build/lib`, and fails where a generic cell is left or Yosys warns |
| `make constraint-probe` | direct searches along every edge of the built library's constraint tables, against a line through the kit's points and through the written ones, which writes `reports/constraint-probe-typ_1p20V_25C.md` |
| `make kit-constraints` | the built library's constraint tables against the kit's at the kit's own index values, by type |
| `make signoff` | `signoff run signoff/library.toml` on the whole library |
| `make clean-cache` | removes the simulation cache |
| `make clean` | removes `build/` |

`JOBS=N` sets the number of ngspice workers (default `nproc`).

The kit's Liberty is read with the project's own reader (`rejoule/liberty/kit.py`) rather than
with liberty-parser, because every build reads each cell's logic and index values and the header
from the shipped 1.7 MB file of each corner. The own reader took 0.025 s for sg13g2_a21oi_1 from
the typical file, and liberty-parser 1.3 s to parse the file before the cell could be looked up
(both timed on this machine on commit e0e91ad). It also names the file and line of any fault it
meets. liberty-parser reads the project's own written Liberty in the tests and the gates.

The project needs these tools on the machine: ngspice 45 with OSDI, the ihp-sg13g2 kit under
`$PDK_ROOT`, Python 3.11, and the machine's sign-off command `signoff`, which in turn runs OpenSTA
and Yosys. Every ngspice run sets `PDK=ihp-sg13g2` itself, whatever the environment says. The
Python packages are numpy, scipy, lmfit, matplotlib and liberty-parser, with pytest and spicelib
for the tests, all served by PyPI at the pinned versions of `pyproject.toml`.

## Sign-off

`signoff` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its
reason. `signoff/sample.toml` is the CI sample, `signoff/library.toml` covers every cell built so
far, and `signoff/devices.toml` judges the device tables and fits at the seven device corners. Each
includes a limits file copied unchanged from the locked set.

`.ci/run` runs the tests, builds the sample afresh, runs `signoff run signoff/sample.toml` and
`signoff run signoff/devices.toml`, and prints `signoff/pending`. It fails on `SIGNOFF FAIL` or
`SIGNOFF ERROR` from either, or when a row of an accuracy gate stands in the pending list. It also
fails when the fresh sample differs from the committed `liberty/` sample by a single byte, which
holds a rearrangement of the characterisation's files to the same results.

No bound of the project is wider than the specification's, for a class of arcs or otherwise. A
cell, arc or corner whose model misses is left out of the written library and stands in
`signoff/pending` with its measured error until it passes.

Sign-off simulates delays and slews again, but holds energy, pin capacitance and leakage only
within a factor of 1.35. The project's own accuracy gates hold them to the specification's bounds.
Its energy items on dfrbp_1's Q and Q_N pass the written shares of a CLK event (25.43 fJ against
its 51.05 fJ for the cycle, `make signoff` on commit 04e5b43) and pass a library with the whole
event on each pin as well (50.86 fJ, the fault planted on commit 9c8ae7a and judged by the arcs
check alone), so `make flop-split` checks the shares against a direct run instead, and the planted fault
`flop_event_on_both_outputs` is caught there.
Each gate is a `[[bench]]` command of both configurations, run by signoff at every corner with
signoff's models and netlist (`$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`) rather than the project's, and
judged by a `[[spec]]` row at most 1. The gates' rows, like those of the device benches, stand in
the locked limits files, and the configurations hold only the benches. A gate judges
`lib/rejoule_sg13g2_CORNER.lib` in the folder that the global `--build` option names (default
`build`, in the project's root, where signoff starts the command), and runs its simulations under
`$SIGNOFF_DIR`. `--jobs` is required of the gates and of the device benches, and the configurations
set 4 ngspice workers, so that a sign-off given fewer cores than the machine has does not start a
worker for each of them.

| gate | figure | method |
|---|---|---|
| unseen energy | `energy_excess` | every edge run directly from its settled state at five off-grid points of every internal_power table (the midpoints of the first and last interval of each axis at the other axis's centre, and the centre, where the centre is the midpoint of the middle interval), and at three points of every hidden power table; the worst error against the written table, interpolated bilinearly as OpenSTA does, over 5% of the direct value or 0.2 fJ, whichever is larger |
| transitions of the groups without `when` | `transition_excess` | printed by the unseen energy bench from the same direct runs: the rise and fall transition of every timing group without `when` at the five points of its tables, and at fixed cases (sg13g2_xor2_1 B to X rising at 0.1353 ns and 0.0024 pF), against the largest of the group's states, as the group is written, over 5% or 2 ps, whichever is larger; a three-state group takes the states whose enable or disable edge moves the output that way; a library with no such group, or without a fixed case's group, fails |
| unseen constraints | `constraint_excess` | every written constraint table searched directly by the project's own definitions at the centre of each of its four corner cells, the midpoints of the first and last interval of each axis at the other axis's centre and the centre, or at the midpoint of every interval of a pulse width's table, on the written axes and again on the kit's own axes; each point the largest over the constraint's starts, as the table takes it, against a bilinear reading, over 5% or 2 ps, whichever is larger; a search that fails or does not converge fails the gate |
| three-state path | `three_state_path_error` | an enabled ebufn_2 driving an inv_1 (`sta/ebufn_2_inv_1.v`), with none and 0.05 pF more on Z, A rising and falling at 0.05 ns; OpenSTA's arrival at the inverter's output, with TE_B held by `set_case_analysis` and with TE_B timed, against ngspice's 50% delay, worst error as a share, at most 0.1 |
| unseen leakage | `leakage_excess` | every written leakage state reached by a transient from each state that differs in one input, held with gear integration until every node, a floating three-state output among them, is within 1 mV of the state's `.op` (10 us, 100 us, 1 ms, then 10 ms); the power of every source from its charge over the last tenth of the hold, against the written value, over 5% or 1 pA times VDD |

A three-state output's tables are indexed by total net capacitance, so each is probed on its own
index, and its direct run loads the output with the index value less the output's written rise or
fall capacitance. A group without `when` is judged against the mean of its states' direct runs, as
it is written. A direct run that fails, a table that is missing or garbled, or a state that does
not settle fails the gate, and it is never read as zero.

Sign-off loads a three-state output with the table's index value itself and subtracts nothing,
while OpenSTA adds the pin's own capacitance to the net. Its delay, slew and energy items on
ebufn_2's Z therefore miss on tables that OpenSTA reads correctly, and they stand in
`signoff/pending` with reasons that start with `tool:`. `make sta-check` stands in for them, and
`tests/test_three_state_sta.py` runs it in CI. OpenSTA reads the library with a one-instance
netlist in `sta/`, and its delay and slew from A and TE_B (enable and disable, rise and fall) are
compared with direct runs of the project's decks at the same external load, on the grid, between
points and in the first load column. The written energy, read at the external load plus Z's
written capacitance, is compared as well. The bounds are 5% or 2 ps and 5% or 0.2 fJ. With
`set_load 0` OpenSTA reads Z's net at Z's written capacitance.

OpenSTA gives Z the worst slew of all arcs into it, the disable arcs included, even with TE_B held
low by `set_case_analysis`. A disable leaves Z to whatever else drives the net and makes no edge of
its own, so the disable arcs' transition tables hold 0, checked at every grid point by the run that
leaves Z floating (Z must stay short of its first slew threshold), and OpenSTA's slew on Z is that
of the edges the enabled driver makes. The three-state path gate holds OpenSTA's arrival through an
enabled ebufn_2 into an inv_1 to ngspice.

## Layout

`rejoule/__main__.py` is the one entry. Each subpackage imports only those above it in the table
(`tests/test_modules.py` holds this order).

| path | contents |
|---|---|
| `rejoule/liberty/` | `kit.py` (the kit's reader: model corners, `.spiceinit`, CDL, shipped Liberty header, logic and index values), `tables.py` (bilinear interpolation, the slowest-state rule of a group without `when`, the specification's bounds), `writer.py` (the Liberty writer) |
| `rejoule/spice/` | `run.py` (deck rendering, cache, process pool), `raw.py` (binary raw reader), `measure.py` (delay, transition, energy window), `decks/` (SPICE deck templates) |
| `rejoule/cells/` | `logic.py`, `arcs.py`, `cell.py`, `schedule.py`, `session.py`, `edges.py`, `states.py`, `timing.py`, `hidden.py`, `capacitance.py`, `tristate.py`, `characterise.py`, `flop.py` and `clocked.py` (flop states and decks), `grid.toml` (the index points added from the probe) and `storage.toml` (each flop's state nodes) |
| `rejoule/studies/` | `probe.py` (off-grid probe), `creep.py` (creep energy report) |
| `rejoule/checks/` | the own gates and checks: `bench.py`, `invariants.py`, `steps.py`, `three_state_sta.py`, `unseen_energy.py`, `unseen_leakage.py` |
| `rejoule/devices/` | `sweeps.py` (corners, Id sweeps, table files), `floor.py`, `fits.py`, `subthreshold.py`, `records.py`, `playback.py`, `leakage.py`, `flow.py` (the device flow, its report and its sign-off bench) |
| `sta/` | one-instance netlists and the Tcl of the STA check and of dfrbp_1's edge report |
| `signoff/` | `sample.toml`, `library.toml`, `devices.toml`, their locked limits files, `pending` |
| `liberty/` | the committed typical library, generated by `make liberty` |
| `reports/` | short reports, each naming the run that made it |
| `doc/` | `method.rst` and `devices.rst` (the reference manual), `design_review.rst` (the design review's findings and what covers each) |
| `tests/` | tests, `cases/` (inputs written here) and `faults/` (planted bugs) |

## Results

Further figures stand in the reports under `reports/`, each with the run that made it.

| figure | value | run |
|---|---|---|
| sign-off of the CI sample (eight cells) | SIGNOFF OPEN, only on four `tool:` items of ebufn_2's Z; spec 7 of 7; 6 of 6 planted faults caught; the fresh sample byte for byte equal to the committed one; CI wall time 1446 s on 8 cores | `.ci/run`, `reports/sample-signoff.md` (commit eae3716) |
| sign-off of the whole library (eight cells) | SIGNOFF OPEN, only on four `tool:` items of ebufn_2's Z; kit median 2.55% over 14756 entries, constraints 5.64%; spec 7 of 7 | `signoff run signoff/library.toml` after `make sample`, `reports/library-signoff.md` (commit cb297e6) |
| transitions of the groups without `when` (`transition_excess`, at most 1) | 0.5096 (sg13g2_inv_1 A to Y fall at 0.4851 ns and 0.0024 pF); xor2_1's group on B at 0.1353 ns and 0.0024 pF 0.289 (50.92 ps written, 50.20 ps for the larger state), which read 1.110 on the library of commit 92be92d | `signoff run signoff/library.toml` on commit cb297e6 |
| off-grid probe of xor2_1, mux2_1 and a21oi_1 on their written axes, the groups without `when` among the judged | worst 0.61 (xor2_1 B's group, X rising at 0.2517 ns and 0.0178 pF), 0.49 and 0.80, no point to add | `python -m rejoule probe --written` on commit cb297e6, `reports/probe-xor2_1-typ_1p20V_25C.md`, `reports/probe-mux2_1-typ_1p20V_25C.md`, `reports/probe-a21oi_1-typ_1p20V_25C.md` |
| mapped chain against OpenSTA | internal energy 60.98 fJ in ngspice against 58.9 fJ (3.4%); path delay of b to y 271.8 against 274 ps rising and 300.2 against 308.5 ps falling (worst 2.8%) | `make signoff` (commit caf73d3), `reports/chain-gates.md` |
| Yosys mapping of the counter and the chain | 11 cells (4 dfrbp_1) and 7 cells, no generic cell left | `make map` (commit caf73d3), `reports/chain-gates.md` |
| kit median error, typ_1p20V_25C, sample of eight cells | delays and slews 2.55% over 14756 entries; constraints 5.64% | `.ci/run`, `reports/sample-signoff.md` (commit eae3716) |
| unseen-point gates at typ_1p20V_25C | `energy_excess` 0.3679 (sg13g2_inv_1), `leakage_excess` 0.1542 (sg13g2_nand2_1 A&!B); sg13g2_dfrbp_1 at most 0.116 and 0.000128 (commit 04e5b43) | `make signoff` (commit caf73d3), `reports/library-signoff.md`, `reports/unseen-gates.md` |
| dfrbp_1's Q and Q_N shares of one CLK event against a direct run at 0.0966 ns, Q at 0.0234 pF and Q_N at 0.0066 pF | 25.28 against 25.29 fJ with Q rising, 26.06 against 26.21 fJ with Q falling | `tests/test_flop_runs.py` on the committed sample |
| dfrbp_1 constraint searches at typ_1p20V_25C, 10 x 9 and 6-point tables | 576 searches of the 558 entries in 5602 probes and 2146.7 ngspice CPU s | a cold `make sample` (commit 53eabde), `reports/benchmark.md` |
| dfrbp_1 constraints between grid points (`constraint_excess`, at most 1) | 0.684 (setup of D falling at 0.04971 and 0.416808 ns, 22.50 ps written against 21.13 ps direct) over 144 searches | `signoff run signoff/sample.toml` on the tree of commit 53eabde |
| dfrbp_1 constraints along the tables' edges, a line through the axis points against direct searches | worst 10.03 times the bound through the kit's four points, 0.951 through the written ones | `make constraint-probe` (commit 53eabde), `reports/constraint-probe-typ_1p20V_25C.md` |
| dfrbp_1 constraints against the kit at its own index values, median error by type | setup 3.6%, hold 7.5%, recovery 5.0%, removal 3.2%; min_pulse_width 71.6%, because the kit's pulses reach the rail | `make kit-constraints` (commit 53eabde) |
| second opinion of each constraint type, 5 ps inside and outside one written entry | every type works inside and fails outside, and fails with the written value turned in sign or scaled | `tests/test_constraint_second.py` on the committed sample |
| off-grid probe of dfrbp_1 on its written axes | worst 0.25 of the bound (CLK to Q_N fall transition), no point to add | `reports/probe-dfrbp_1-typ_1p20V_25C.md` (commit 0b26cb3 with the probe changes of a1d92ad) |
| OpenSTA against ngspice on ebufn_2's Z (`make sta-check`) | none of 396 figures missed; delay and slew worst 0.345 of 5% or 2 ps (TE_B to Z, 1 to Z delay at 2.2 ns and 0.15 pF external); the disable arcs' slews 0, as the direct runs give them, since a disable makes no edge of its own on Z; energy worst 0.009 of 5% or 0.2 fJ; OpenSTA's load equal to the external load plus Z's written capacitance to its last printed digit | `make sta-check`, commit e5297ec, `reports/ebufn_2-sta-typ_1p20V_25C.md` |
| OpenSTA's arrival through an enabled ebufn_2 into an inv_1 (`three_state_path`, at most 0.1) | 0.0073: 113.3 ps against 112.5 ps in ngspice with A falling and no load on Z; the same with TE_B held by case analysis and timed, and with 0.05 pF on Z (313.2 against 312.9 ps rising) | `signoff sim signoff/sample.toml three_state_path` on commit e5297ec |
| sign-off of the device tables and fits, seven device corners | SIGNOFF PASS with the locked rows, spec check 23 s | `reports/devices-signoff.md` (commit f6067dd) |
| held-out worst Id error over every device and corner (no fit sees Vds 0.6 V) | at Vds 0.6 V, subthreshold 1.5% to 7.5% and alpha-power with drain 8.8% to 18.9%; the diagonal alpha-power record on the diagonal at the Liberty supplies it skipped, 2.4% to 8.7% | `make devices` on commit 1e81834, `reports/fits.md` |
| cell leakage predicted from the records over written, every state of the six cells | 0.988 to 1.141; dfrbp_1's 12 states 1.006 to 1.041 | `make devices` on commit 8d83a3d, `reports/fits.md` |
| cold `make sample` of the five cells, 8 idle cores | 5708 points, 2185.4 ngspice CPU s, 346.7 s wall (539.9 s with the decks in the order made) | `reports/benchmark.md` (commits 12922ef and 03daf75) |
| cold `make sample` of the eight cells, inside `.ci/run` | 13822 points, 4535.2 ngspice CPU s, 627.0 s wall | `reports/sample-signoff.md` (commit eae3716) |
| creep energy after the window past the energy bound | 18 of 53 hidden edges with a floating net, worst ebufn_2 A rising under TE_B (1.202 fJ, 6.01 times the bound), where Z floats; dfrbp_1 5 of 30, worst RESET_B falling under CLK&!D&!Q&Q_N (3.18 times) | `make creep` on commit b5a3c41, `reports/creep-typ_1p20V_25C.md` |

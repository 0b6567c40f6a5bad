Characterisation method
=======================

Each step renders a SPICE deck template from ``rejoule/spice/decks/``, runs ``ngspice -b`` on it
and reads the binary raw file with ``rejoule/spice/raw.py``.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - template
     - run
     - points in one deck
   * - ``leak.sp``
     - ``.op`` of every full input state, which is also the DC truth table
     - every state
   * - ``arc.sp``
     - one arc state (input pin and side state)
     - both input edges of every grid point
   * - ``hidden.sp``
     - one input toggling with every output held
     - both input edges at every slew
   * - ``pincap.sp``
     - charge from the input source
     - both input edges
   * - ``rc.sp``
     - a capacitor charged and discharged through a resistor
     - every resistance

Decks and runs
--------------

The points of a deck run in a ``.control`` loop of ``alterparam``, ``reset`` and ``tran``, and each
plot is appended to one raw file together with its point index. A point is one input edge. Its
transient starts from the ``.op`` of the input's first level, as if that state had been held
indefinitely, so the energy of an edge does not depend on how long the previous level was held.
This matters where an internal node floats. With A1 and A2 of a21oi_1 high, net2 creeps up to
1.17 V for tens of microseconds after B1 rises, and a falling B1 edge 2 ns after the rising one
draws 0.46 fJ against 1.22 fJ after a long hold (``tests/test_settled_edges.py``).

The kit's ``.spiceinit`` is copied beside every deck. Each worker of the process pool has its own
run folder and runs ngspice with one thread.

A point fails in any of these cases:

* ngspice exits non-zero.
* Its part of the log holds an error, "aborted" or "timestep too small".
* Its plot is missing, out of order or ends before its stop time.
* A measurement cannot be made.

A failed point gets no value, and its arc is left out of the library and printed as a miss.

ngspice 45 now and then lands a few rounding steps short of a breakpoint, cuts its step below the
minimum and aborts with "timestep too small" (3 of the 1409 points of the sample with the fine
step throughout in ``reports/benchmark.md``). A point that aborts is run once more, in a deck of
its own, with a 10% smaller step and step limit, and takes that run's plot. A point whose repeat
fails too stays failed. Every deck ends with ``quit 0``, so that a failed last point fails alone by
its own part of the log and its plot.

Results are cached in ``build/cache`` under the SHA-256 of the deck, the ``.spiceinit``, every
model file the deck reaches (OSDI files included) and the ngspice version line. Entries are renamed
into place when complete, and whole-deck failures are kept apart under ``build/cache/failed``.
Measured numbers are computed again from the raw files on every build.

Timing of a point
-----------------

The driver is a straight ramp from rail to rail whose 20% to 80% time is the table's input
transition. A pilot run of each arc state at the fastest and the slowest slew and the smallest and
largest load gives the expected output transition and delay over the grid. Each edge's transient
runs twelve expected transitions (at the fastest slew) plus 1.5 ns past the ramp, and two holds
more, so that the energy window has room for every hold it may take.

The step is fine only while a node moves. From the start of the input ramp through its end, the
expected delay and four expected output transitions at the point's own slew and load, the step is
held near a fiftieth of the faster of the ramp and that transition. Past that stretch the
simulator's own error control sets the step, up to 20 ps.

ngspice keeps one largest step for a whole transient, and a second transient cannot carry on from
the first, so the fine stretch is held by breakpoints rather than by the step limit. A pulse
source, which drives nothing, has a corner every five fine steps. After each breakpoint ngspice
restarts at a tenth of the gap and doubles its step, which keeps it under about half the gap. The
breakpoints suit the loop of ``alterparam`` and ``tran``, since the pulse's delay, gap and count
are parameters of each point. An edge whose driven nodes settle after its fine stretch has ended,
because its estimate was short, is run again with a stretch that reaches past its settling.

``make step-comparison`` builds the sample both ways, with this rule and with the fine step over
the whole transient in ``build/fine``. It prints the worst change of each of delay, transition and
energy against a tenth of its bound (0.5% or 0.2 ps, 0.5% or 0.02 fJ, whichever is larger). A
quantity past that is a miss, and the command fails.

Measurements
------------

Thresholds, units and ``slew_derate_from_library`` come from the shipped header of the corner (50%
for delay, 20% and 80% for transition, ns, pF, pW and pJ).

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - figure
     - definition
   * - delay
     - input 50% to output 50%
   * - transition
     - output 20% to 80%
   * - supply energy
     - integral of VDD times the current VDD delivers over the window, by ``scipy.integrate``
   * - window leakage
     - ``.op`` supply current of the state before the input's midpoint and of the state after it,
       times VDD and time
   * - rise_power
     - supply energy less window leakage less the index load times VDD squared
   * - fall_power
     - supply energy less window leakage
   * - hidden power
     - supply energy of an input edge with every output held, less window leakage
   * - leakage_power
     - power delivered by VDD and by every input held high, in the ``.op`` of one full input state
   * - pin capacitance
     - charge delivered by the input source over an edge, divided by VDD

Energy window
~~~~~~~~~~~~~

The energy window opens before the input moves. It closes a hold time after every node that the
final input state connects to a rail through conducting transistors is within 0.1% of that rail.
The hold is 1 ns plus three expected output transitions, because a floating stack node (net1 of
a21oi_1 with A2 low) creeps for about a nanosecond after an edge. The leakage-corrected integral
must then change by less than 0.01 fJ over a further 0.2 ns. Where it still moves, the close is
moved out by one hold at a time, three holds at most, and the point fails only when the last hold
is not flat either. The settled supply current is never read from one sample, because trapezoidal
integration leaves it alternating from point to point.

A floating node keeps creeping after the window has closed, and that energy is in no table, as in
sign-off's own simulation. ``make creep`` measures it for every hidden state whose final state
leaves a net floating, by a long gear-integrated run of each edge.
``reports/creep-typ_1p20V_25C.md`` states it as an omission with its size, beside the energy bound
at the edge's written hidden power, and names the edges where it exceeds that bound. A disabled
three-state output floats as well. ebufn_2's Z takes 1.13 ms to settle after A falls under TE_B,
so an edge runs for 10 us, 100 us, 1 ms, then 10 ms.

Leakage, signs and pin capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Leakage power counts the inputs' sources as well as VDD, because the gate current drawn from a
high input is dissipated in the cell (most of a21oi_1's leakage with every input high). The energy
windows subtract VDD's own ``.op`` current, since they integrate VDD alone.

Energies keep their sign. The sum of rise_power and fall_power of every output arc must be positive
at every point, and a sum that is not stops the write of that cell and names the arc.

Pin capacitance is measured at 0.1 ns input transition with the other inputs in a state that
sensitises nothing. Where no such state exists (buf_8 A, xor2_1 A and B), it is measured with the
output switching into the smallest grid load and averaged over the sensitising states. A pin whose
measurement fails in any of its states gets no capacitance.

Failed measurements
~~~~~~~~~~~~~~~~~~~

Every number written must be finite, and the writer refuses any other with the cell, pin and table
named. A failed measurement leaves its table out and never writes a default. An arc with a failed
point is left out of its cell, and a cell with a pin that has no capacitance, or with no leakage
state, is left out of the library. The cells step and the merge print every cell left out with its
reasons, and the merge ends with a count. Such a cell stands in ``signoff/pending`` by name with
its reason.

Three-state outputs
-------------------

sg13g2_ebufn_2 drives Z from A while TE_B is low and leaves it floating while TE_B is high. The load
axis of such an output is ``total_output_net_capacitance``, as OpenSTA reads it, since OpenSTA adds
the pin's own capacitance to the net. The decks load Z with the external load, from 0.001 pF to
0.6 pF (the kit's index values less the kit's own Z rise capacitance, with the project's inserts).
Each rise table is indexed by the external load plus Z's written rise capacitance and each fall
table by the external load plus its fall capacitance, and rise_power subtracts that index value
times VDD squared. Z's capacitance is measured first, with the driver off (TE_B high), from the
charge a source on Z delivers over an edge, averaged over both levels of A.

.. list-table::
   :header-rows: 1
   :widths: 16 34 26 24

   * - run
     - start
     - timed
     - energy
   * - enable (TE_B falls)
     - the ``.op`` with Z held at the other rail through a switch (1 ohm on, 1e15 ohm off) that
       opens at 25 ps, before TE_B moves at 100 ps
     - TE_B 50% to Z 50%, and Z 20% to 80%
     - supply energy less window leakage, and for a rising Z less the index load times VDD squared
   * - disable, timing (TE_B rises)
     - the ``.op`` with Z driven and pulled towards the opposite rail through 20 kohm
     - TE_B 50% to Z's move by a tenth of its swing from its starting level towards the opposite
       rail, and Z 20% to 80% as the pull takes it there
     - none
   * - disable, energy (TE_B rises)
     - the ``.op`` with Z driven and no pull
     - none
     - supply energy less window leakage, with Z left floating at its driven level

20 kohm keeps the driven level within 10% of its rail (1.099 V and 0.058 V at typ_1p20V_25C). The
disable's energy comes from a run without the pull, because the pull's current changes over the
whole TE_B ramp. Every edge checks each output's level at the start of its run, within 10% of VDD.
A held output must be at its holding rail and an enabled one at its function's rail. A disable
whose output never moves a tenth of its swing, or an enable whose output starts off the other rail,
is a failed point, never a number.

The written leakage of a state with TE_B high is the cell alone, with Z floating at its ``.op``
level. The leak runs also hold Z at each rail, as another driver of the net would, and those states
key the window leakage of the edges that start or end with Z there. ``python -m rejoule
held-leakage`` writes them beside the written values in
``reports/ebufn_2-leakage-typ_1p20V_25C.md``.

On Z, A to Z is ``combinational`` under !TE_B (one state, so one group without ``when``). TE_B has
a ``three_state_enable`` group (``negative_unate``), whose rise tables come from the state A high
and fall tables from A low. It also has a ``three_state_disable`` group (``positive_unate``), whose
rise tables are the 0 to Z edge of the state A low and fall tables the 1 to Z edge of A high.
TE_B's internal power is written under ``when`` "A" and "!A", each with the enable energy under
Z's own edge and the disable energy under the other, and without ``when`` as their mean. A toggling
under TE_B is hidden power under ``when`` "TE_B".

Arcs and tables
---------------

For each input and each side state under which the output depends on it, the cell has one arc
state. A pin with several sensitising states gets one timing group per state with ``when`` and
``sdf_cond``, and one group without ``when`` that holds, at every point, the delay of the slowest
state, the largest transition of the states and their mean internal energy. The transition is
taken apart from the delay, because two states can tie on delay and differ in transition, and a
table that followed the slowest state would jump between them from point to point. At a21oi_1 B1,
1.8371 ns and 9.4 fF, the direct runs of ``tests/cases/second_b1_fall_a21oi_1.sp`` give A1&!A2 and
!A1&!A2 delays of 297.2 and 297.1 ps with fall transitions of 323.6 and 291.4 ps. A pin with one
sensitising state (a21oi_1 A1 and A2, buf_8 A) gets a single group without ``when``, because its
condition would only restate the function.

Each state is unate, and its group says so. Where the states of a pin differ in sense, the group
without ``when`` is ``non_unate``. mux2_1 S is positive unate under !A0&A1 and negative under
A0&!A1, and xor2_1 A is positive under !B and negative under B (B likewise). For such a group the
cell_rise table holds, at each point, the slowest of the states whose output rises, whichever
input edge drives it.

Hidden power is written on each input pin under ``when`` for every side state in which the outputs
hold. mux2_1 has three, the deselected data input (A0 under S, A1 under !S) and S under A0 equal to
A1, where the internal select inverter switches while X holds. xor2_1 has none, because each of its
inputs switches X under both levels of the other.

Tables start from the index values of the same cell's shipped tables (7 x 7). Points added to them
come from the off-grid probe and are held in ``rejoule/cells/grid.toml``. The shared points apply
to every cell. They are the midpoints of the first, fifth and sixth slew intervals and three points
in the first load interval, which give 10 x 10 tables. A cell may have points of its own on top of
them, under ``[cells.NAME]``, where only that cell needs them.

ebufn_2's enable delay (Z rising as TE_B falls under A) climbs steeply with load at slow slews,
where Z crosses 50% before TE_B does (-85.5 ps at 1.8852 ns and 0.001 pF, 273 ps at 2.5074 ns and
0.0239 pF). It needs three more slews and eight more loads, so its tables are 13 x 18. The probe
(``reports/probe-typ_1p20V_25C.md``, ``make probe JOBS=3`` on commit 596a115, seven rounds) gives
a worst interpolation error at the interval midpoints and centres of 0.81 of the bound (5% or 2 ps
for delay and transition, 5% or 0.2 fJ for energy) for ebufn_2's enable delay on those axes. The
same run judged a21oi_1, buf_8, mux2_1 and xor2_1 at the 13 x 18 positions too (0.54, 0.32, 0.41
and 0.45), not on the shared 10 x 10 axes that they are written on. The probe last ran on the shared
axes for a21oi_1 and buf_8 alone (``make probe`` on commit 677312f, worst 0.80), so mux2_1 and
xor2_1 have no probe figure on their written axes. Sign-off's between-point items and the unseen
energy gate do judge them there. The header has table templates of each size in use.

Modules
-------

The cells' characterisation is in ``rejoule/cells/``, on top of the deck runner and measurements
of ``rejoule/spice/`` and the kit reader, tables and writer of ``rejoule/liberty/``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - module
     - contents
   * - ``rejoule/liberty/kit.py``
     - the kit's reader (model corners, ``.spiceinit``, CDL, shipped Liberty header, logic and
       index values)
   * - ``rejoule/liberty/tables.py``
     - bilinear interpolation, the slowest-state rule of a group without ``when``, and the
       specification's bounds of 5% or 0.2 fJ and 5% or 1 pA
   * - ``rejoule/liberty/writer.py``
     - the Liberty writer
   * - ``rejoule/spice/run.py``
     - deck rendering, cache and process pool
   * - ``rejoule/spice/raw.py``
     - binary raw reader
   * - ``rejoule/spice/measure.py``
     - delay, transition and energy window
   * - ``rejoule/cells/logic.py``
     - the parser of a cell's function and three_state expressions
   * - ``rejoule/cells/arcs.py``
     - arc, hidden and three-state states of each pin with their ``when`` and ``sdf_cond``
   * - ``rejoule/cells/cell.py``
     - cell set-up, axes, testbench fields
   * - ``rejoule/cells/schedule.py``
     - edge timing and the step rule
   * - ``rejoule/cells/session.py``
     - runs and repeats of decks
   * - ``rejoule/cells/edges.py``
     - delay, transition and energy window of one edge
   * - ``rejoule/cells/states.py``
     - ``.op`` of every input state, truth table, leakage power
   * - ``rejoule/cells/timing.py``
     - pilots and timing arcs
   * - ``rejoule/cells/hidden.py``
     - hidden power
   * - ``rejoule/cells/capacitance.py``
     - pin capacitance, a three-state output's with its driver off
   * - ``rejoule/cells/tristate.py``
     - three-state enable and disable arcs
   * - ``rejoule/cells/characterise.py``
     - the whole cell, left-out reasons
   * - ``rejoule/studies/probe.py``
     - the off-grid probe
   * - ``rejoule/studies/creep.py``
     - the creep energy report

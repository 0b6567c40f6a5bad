Design review findings
======================

This table holds the findings of the design review of the plan, the cases of a second reading of
the plan and the specification, and the faults found while building, with what the project does
about each and the test or run that covers it. A finding whose part is not built yet names the step of the order of
work that builds it, and its part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R1
     - ebufn_2 A to Z at 0.001 pF. OpenSTA adds Z's own capacitance to the net, so a table
       indexed by the pin's load alone is read at several times the simulated load, and the pin's
       C V^2 is counted twice.
     - serious
     - The load axis is ``total_output_net_capacitance``. The deck loads the pin with the index
       value less the pin's capacitance, and rise_power subtracts the index value times VDD^2.
     - ``make sta-check`` and ``tests/test_three_state_sta.py``
       (``reports/ebufn_2-sta-typ_1p20V_25C.md``, commit 641e50d): with ``set_load 0`` OpenSTA reads
       Z's net at 0.005077 pF rising and 0.005027 pF falling, Z's written capacitance, and every
       delay, slew and energy of the first load column agrees with a direct run at 0.001 pF.
   * - R2
     - a21oi_1 B1 into 0.3 pF. The settled supply current alternates from time point to time
       point long after the edge, so a window that waits for the current to settle never closes,
       and leakage read from one sample is wrong.
     - serious
     - The window closes a hold time after every driven node is within 0.1% of its rail, and the
       leakage-corrected integral must then move by less than 0.01 fJ over 0.2 ns. Window leakage
       comes from the ``.op`` of the states before and after the edge. On this machine the current
       after the rising-output window alternated between 2.24 nA and 4.36 nA, and after the
       falling-output window between -840 pA and +966 pA around a mean of 63 pA (``.op`` 62.7 pA).
     - ``tests/test_measure.py``: ``test_a21oi_windows_close``,
       ``test_a21oi_settled_current_rings``, ``test_a21oi_leakage_from_one_sample``, and
       ``test_edge_window_flatness_limit`` (a case just past the flatness limit).
   * - R3
     - A ``.control`` loop whose second ``tran`` aborts with "timestep too small". ngspice exits 0,
       the log has no "Error" line, and the raw file holds a short plot.
     - serious
     - Each plot carries its point index and is checked for order and stop time. "aborted" and
       "timestep too small" in the point's part of the log fail the point. ngspice's output is
       line-buffered so that an error lands in the part of the log of the point that printed it.
     - ``tests/test_run.py``: ``test_abort_fails_that_point_alone``,
       ``test_short_plot_fails_without_a_log_line``, ``test_fault_inside_a_point``,
       ``test_plot_missing``, ``test_plots_out_of_order``, ``test_stop_time_limit``.
   * - R4
     - dfrbp_1 setup probe with D 20 ps before CLK. Q does not move, and "no crossing" would count
       as a failed run, which empties every constraint table.
     - serious
     - Each probe has three outcomes (captured, not captured, failed), and both ends of the bracket
       are checked before the search.
     - ``tests/test_constraints.py``: ``test_probe_captured_with_its_delay``,
       ``test_probe_not_captured``, ``test_probe_that_ends_between_the_levels_fails``,
       ``test_failed_probe_is_a_miss_never_a_value``, and a bracket whose passing end fails
       (``test_bracket_whose_passing_end_fails_is_a_miss``) or whose failing end passes.
   * - R5
     - The kit's own tables hold negative energies (dfrbp_1 RESET_B, ebufn_2 TE_B). Refusing every
       negative energy would drop those cells.
     - serious
     - Energies keep their sign. The rise plus fall energy of every output arc must be positive at
       every point, and a sum that is not stops the write of the cell and names the arc.
     - ``tests/test_invariants.py``: ``test_rc_energy_simulated``; ``tests/test_liberty.py``:
       ``test_rise_plus_fall_not_positive_stops_the_write``,
       ``test_positive_sum_rule_names_the_worst_point_in_both_orders``,
       ``test_negative_hidden_power_is_written``; the ``supply_sign_flipped`` fault.
   * - R6
     - Yosys ``abc -liberty`` on a library of the six cells stops with "ABC failed".
     - serious
     - Map with ``abc -liberty`` once the library holds inv_1 and nand2_1 (Y1); ``abc -g`` stops the
       same way on this Yosys.
     - ``make map`` on every library CI writes; ``tests/test_mapping.py``:
       ``test_library_without_nand2_stops_abc``, ``test_generic_gate_left_fails``.
   * - R7
     - The bound of 10% over whole timed paths had no check.
     - serious
     - The chain bench prints the ngspice path delay and OpenSTA's arrival, held within 10% by a
       spec row.
     - The ``chain`` bench and its ``chain_path_delay`` spec row; ``tests/test_chain_gate.py``:
       ``test_sample_chain_meets_both_bounds``.
   * - R8
     - xor2_1 A and B have no side state that sensitises nothing, so the pins would lose their
       capacitance.
     - serious
     - Where no such state exists, the pin is measured with the output switching into the smallest
       grid load, averaged over the sensitising states. sg13g2_buf_8 A already takes this path.
     - ``tests/test_second_opinion.py``: ``test_pin_capacitance_with_the_output_switching``
       (xor2_1 A against ``tests/cases/second_pincap_xor2_1.sp``, both side states); sign-off's
       capacitance items of xor2_1 A and B in ``reports/sample-signoff.md``.
   * - R9
     - The first budget priced a corner at 10 CPU minutes with 0.15 s a point, and plain
       bisection of the constraints at 27 CPU minutes.
     - serious
     - Secant search from the neighbouring entry. The budget uses measured times, and make prints
       points, ngspice CPU time and wall time for every run.
     - ``reports/benchmark.md``, arcs and constraint searches: dfrbp_1's 120 searches take 1334
       probes and 1191.2 ngspice CPU s (commit 39c5121), over the plan's about 700 runs and 15 CPU
       minutes, and stand in ``mission:budget:dfrbp_1``.
   * - R10
     - a21oi_1 B1 at 1 fF misses linear interpolation by 8% (cell_fall) and 9%
       (rise_transition) at the first slew interval's midpoint.
     - serious
     - Index points are added once from a committed probe report and held in
       ``rejoule/cells/grid.toml``.
     - The probe of a21oi_1 and buf_8 on commit 677312f (10 x 10 tables, worst midpoint error 0.80
       of the bound), since replaced in ``reports/probe-typ_1p20V_25C.md`` by the run of commit
       596a115 (design review B10), signoff's between-point items of the arcs check, and the ``unseen_energy`` bench at
       five fixed off-grid points of every energy table.
   * - R11
     - Six corners of raw files at a fixed 2 ps step need 1.7 to 4.2 GB, and each fault would
       rebuild the whole library.
     - serious
     - Each edge's step is a fiftieth of the faster of its ramp and its expected output
       transition while its nodes move, and at most 20 ps after (F4). A fault's build remakes only
       its own cell and corner.
     - ``tests/test_characterise.py``: ``test_step_follows_the_faster_of_ramp_and_transition``;
       the size of ``build/`` printed by ``make merge``; the fault runs of ``signoff/sample.toml``.
   * - R12
     - CI must end within 60 minutes, and the whole library costs about 170 CPU minutes.
     - serious
     - CI runs the fixed sample through ``signoff/sample.toml``. The whole library is signed off
       with ``signoff/library.toml`` at the close of each issue that changes characterisation.
     - The wall time that ``.ci/run`` prints: 282 s on 8 cores for a clean clone of commit
       189fd76, and 530 s on two cores for commit 0397fc6 (``reports/sample-signoff.md``).
   * - R13
     - A constraint search driven from Python needs one deck a step.
     - moderate
     - One deck runs an entry's search in ``.control`` and keeps every step's plot.
     - ``tests/test_constraints.py``: ``test_setup_entry_is_derived_from_its_kept_plots`` runs
       the first setup entry's deck, derives the entry from its raw file, derives it again from the
       cached file, and finds it in the committed sample.

Second review
-------------

These cases came from reading the plan and the specification. Cases S1 to S3 were then shown by
short ngspice runs of sg13g2_dfrbp_1 at typ_1p20V_25C (0.1 ns slew, 1 fF on Q and on Q_N), whose
decks are kept in ``tests/cases/review_dfrbp_1_*.sp`` and run by hand on commit b4fe8f3. The flop
is not built yet, so none of them is run by a test. Each part stands in ``signoff/pending`` under a
``review:`` key until it lands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - case
     - severity
     - rule, or the reason for none
     - covered by
   * - S1
     - A CLK edge of dfrbp_1 switches Q and Q_N in one event. Writing that event's energy in full on
       both outputs makes OpenSTA count it twice, and no check compares a flop's total power.
     - serious
     - The internal energy of a two-output event is divided between Q and Q_N so that their sum is
       one event, after both loads' energy is removed, and dfrbp_1 joins the chain-energy gate.
     - Holds: one CLK rise draws 24.7 fJ beyond leakage and the charged load with Q rising and
       25.6 fJ with Q falling (``review_dfrbp_1_two_outputs.sp``), so both pins in full would read
       about 50 fJ. Each output's table holds E(L) - E(L0)/2 (``doc/method.rst``, Flip-flops).
       ``tests/test_flop_runs.py``: ``test_q_and_q_n_add_up_to_one_clock_event`` reads the
       committed sample at 0.0966 ns with Q at 0.0234 pF and Q_N at 0.0066 pF, 25.28 and 26.06 fJ
       against a direct run's 25.29 and 26.21 fJ, and fails with either share doubled. The planted
       fault ``flop_event_on_both_outputs`` drops the split; sign-off's energy items on Q and Q_N
       pass it as they pass the split tables, and ``make flop-split`` (the same test on dfrbp_1
       built afresh) catches it at 49.97 against 25.29 fJ. The chain-energy gate is not built yet
       (step 6, ``mission:gate:chain_energy``).
   * - S2
     - Removal and RESET_B pulse width have no CLK to Q delay to degrade, so a 10% push-out
       search finds the recovery point and writes a removal that lets Q capture.
     - serious
     - Removal is the earliest release for which Q stays cleared, and the RESET_B pulse width is
       the shortest low pulse that leaves Q cleared, both searched by outcome.
     - Holds: with D high, Q captures for a RESET_B release up to 110 ps before the CLK 50% point
       and stays cleared from 108 ps before it on. A 10% push-out of CLK to Q (234.9 ps against
       213.6 ps) is reached at a release 130 ps before CLK, so a removal taken from it would pass
       a release 120 ps before CLK at which Q captures (``review_dfrbp_1_removal.sp``). The
       shortest RESET_B low pulse that clears Q is between 131 and 140 ps
       (``review_dfrbp_1_reset_pulse.sp``). Built: ``tests/test_constraint_second.py`` runs
       one removal entry and one RESET_B pulse-width entry just inside and just outside, and
       ``tests/test_constraints.py`` holds the outcome searches' derivation
       (``test_removal_answer_can_be_negative``, ``test_pulse_width_of_the_clear_switches``).
   * - S3
     - A falling CLK while D differs from Q switches the clock inverters and the master latch, and
       its energy is in no table when hidden power is written only while D equals Q.
     - moderate
     - CLK internal power is also written under ``when`` D differs from Q, with the measured
       falling-edge energy and no rising-edge energy, which the output arcs already hold.
     - Holds: a falling CLK with Q high draws 20.5 fJ while D is low and 12.3 fJ while D is high
       (``review_dfrbp_1_clk_fall.sp``), so 8.2 fJ a cycle of a divide-by-two would be in no
       table. ``tests/test_flop_runs.py``: ``test_clock_fall_under_d_differing_from_q`` reads both
       groups of the committed sample against a direct run at 0.0966 ns, with the two swapped
       failing, and checks the zero rise_power under D differing from Q.
   * - S4
     - A wider bound for a class of arcs that misses its own would let the arcs be written with no
       pending row, and lock the eased bound once the rows move into the limits file.
     - serious
     - The project keeps no wider bound. A cell, arc or class that misses is left out of the
       written library and stands in ``signoff/pending`` with its measured error.
     - Already handled: the project keeps no wider bound, as the README states, and the gates
       of step 2 and later take the specification's bounds.
   * - S5
     - Setup, hold, recovery, removal and pulse width are simulated by no check, so a sign error
       in the writer would ship.
     - serious
     - For each constraint type, a fixed simulation at one table entry just inside the written
       value must work and one just outside must fail, with the edges placed independently of
       the search code.
     - ``tests/test_constraint_second.py``: for each type a deck of its own, with the edges placed
       by the test 5 ps inside and 5 ps outside one written entry of the committed sample (at
       0.51636 ns constrained and 0.0186 ns related transition, so that swapped axes show), must
       work and must fail; the same check fails on the value with its sign turned or scaled.

Review of the first landing
---------------------------

These faults were found by running the first landing against cases it had not been built on:
cells outside the mission, random off-grid points with decks and measurement code written apart
from the project's, and hand models.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - case
     - severity
     - fix, or the reason for none
     - covered by
   * - F1
     - A pin whose capacitance measurement failed was written as ``capacitance : nan``, because the
       mean of an empty list was taken. The merge wrote the cell, make exited 0 and OpenSTA read
       the file without a warning.
     - serious
     - The writer refuses every number that is not finite and names the cell, pin and table. A pin
       whose measurement fails in any of its side states gets no capacitance, and a cell with such
       a pin or without leakage is left out of the library. The cells step and the merge print every
       cell left out with its reasons, and the merge ends with a count.
     - ``tests/test_left_out.py`` (a short plot and a window that never becomes flat, from decks
       in ``tests/cases/``, with RuntimeWarning an error; an xor2_1 pin with one failed side
       state); ``tests/test_liberty.py``: ``test_writer_refuses_a_number_that_is_not_finite``.
   * - F2
     - a21oi_1 B1 under A1&A2 with back-to-back edges gave -0.463 and +0.463 fJ, because the
       falling edge started where the rising edge had left the floating net2. From the settled
       state of B1 held high the falling edge draws 1.22 fJ. A fixed hold also failed the flatness
       rule where a floating node crept past it.
     - serious
     - Every edge is a transient of its own from the ``.op`` of its initial state, for arcs, hidden
       power and pin capacitance alike. The window's close moves out by a hold at a time, three
       holds at most, while the integral is not flat. The creep after the window is measured by a
       long gear-integrated run and reported as an omission.
     - ``tests/test_settled_edges.py`` (a deck from the settled state, and a two-edge history
       after 2 ns and after 200 us); ``tests/test_measure.py``:
       ``test_edge_window_takes_another_hold_while_not_flat``, ``test_edge_window_flatness_limit``
       (just past the last hold); ``reports/creep-typ_1p20V_25C.md``.
   * - F3
     - The group without ``when`` of a21oi_1 B1 took the transition of the slowest-delay state
       point by point. Where two states tie on delay and differ in transition, the table jumped
       between them and read 5.8% below the slowest state's direct run at (1.8371 ns, 9.4 fF).
     - serious
     - The group's transition is the largest of the states at every point, taken apart from the
       delay, so it is never below the slowest state's and follows one state between points.
     - ``tests/test_default_group.py`` (direct runs of each state at that point);
       ``tests/test_liberty.py``: ``test_default_transition_is_the_largest_of_the_states``.
   * - F4
     - The fine step of the fastest slew held for the whole window of every point, so the sample
       cost about 1.1 ngspice CPU s a point and would not fit CI on two cores with six cells.
     - serious
     - The fine step is held by breakpoints only through the ramp, the expected delay and four
       expected transitions at the point's own slew and load, and the simulator's error control
       sets the step after it, up to 20 ps. An edge whose nodes settle after that stretch is run
       again with a longer one.
     - ``reports/benchmark.md`` (384.7 against 1279.8 ngspice CPU s, worst change 0.40 of a tenth
       of the bound, from ``make step-comparison``); ``tests/test_steps.py``. An a21oi_1 grid
       point still costs 0.50 s against the plan's 0.4 s, and stands in ``signoff/pending``.

Review of the changed plan
--------------------------

These cases came from reading the changed plan against the requirements, each worked with short
ngspice runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - case
     - severity
     - fix, or the reason for none
     - covered by
   * - C1
     - dfrbp_1 with CLK low has no unique ``.op``: it gives Q equal to not D whatever was stored, so
       a setup probe never reads "captured" and CLK hidden power under D equal to Q records a whole
       CLK to Q event.
     - serious
     - The stored state is set with ``.nodeset`` on the master and slave nodes and checked after
       the ``.op``; a wrong state fails the point.
     - ``tests/test_flop_runs.py``: ``test_every_state_holds_after_its_op`` (all 12 states with
       the shipped nodes, and with the slave's nodes swapped the four in which the slave holds the
       bit fail, with the two that the master's proposal does not rescue), ``test_wrong_nodeset_fails_the_leakage_run`` and
       ``test_wrong_nodeset_fails_the_point`` (a transient that starts from the wrong bit fails
       with the state named). Every leak run and every transient of dfrbp_1 makes the same check.
   * - C2
     - ebufn_2 with TE_B high leaves Z at 1.08 V or 0.63 V in the ``.op``, so an enable edge does
       not start from the other rail.
     - serious
     - Z is held at the other rail through a switch that opens before the input moves, and every
       output's starting level is checked before the edge.
     - ``tests/test_tristate.py``: ``test_enable_edges_start_at_the_other_rail`` (Z within 1% of
       VDD of the other rail at the ``.op`` and when TE_B starts to move, for A low and high) and
       ``test_enable_from_a_floating_output_is_refused``.
   * - C3
     - a21oi_1 after B1 rises under A1&A2: net2 creeps for tens of microseconds, and a leakage run
       held for a microsecond misses the state's ``.op`` value on correct data. VDD alone draws
       about 33 pA against its 18.5 pA ``.op`` current, while the high inputs' gate current is
       about half its ``.op`` value, so the power from every source reads 23% low (74.2 pW
       against 96.2 pW, ``test_b1_rise_short_hold_misses``).
     - serious
     - The unseen-leakage gate holds each state until every node is within 1 mV of its ``.op``
       value, in runs of 10 us, 100 us and 1 ms, and takes the power from the charge over the last
       tenth of the hold with gear integration. The creep energy after an edge's window is
       reported as an omission (F2).
     - The ``unseen_leakage`` bench and its ``leakage_excess`` spec row;
       ``tests/test_unseen_leakage.py`` (the short hold on that state misses, and the settled
       hold agrees);
       ``reports/creep-typ_1p20V_25C.md``.
   * - C4
     - The kit's removal table is mostly negative, so a search over releases after CLK has no
       failing end.
     - serious
     - The removal bracket is measured from the CLK 50% point and spans both signs.
     - The removal bracket spans both signs (``test_removal_bracket_spans_both_signs``), and 15
       of the 16 written removal entries are negative, from -0.539 to 0.031 ns; the fixed run
       inside and outside one removal entry is in ``tests/test_constraint_second.py`` (S5).
   * - C5
     - ebufn_2 disable energy through the timing resistor moves with the resistor (-32 fJ at
       10 kohm, +9.5 fJ at 100 kohm).
     - serious
     - The resistor is for timing only; the energy comes from a run with the pull released before
       the edge and Z left floating.
     - ``tests/test_tristate.py``: ``test_disable_energy_does_not_move_with_the_pull`` (the same
       disable energy with a 20 kohm and a 40 kohm pull, whose delays differ).

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - case
     - severity
     - fix, or the reason for none
     - covered by
   * - B1
     - ngspice 45 now and then lands a few rounding steps short of a breakpoint (a PWL corner or
       the stop time), cuts its step below the minimum and aborts with "timestep too small". It
       hit 2 of the 698 points of the sample built at commit 69b368d.
     - serious
     - A point that aborts is run once more, in a deck of its own, with a 10% smaller step, and
       takes that run's plot. A point whose repeat fails too stays failed with both reasons. Every
       deck ends with ``quit 0``, so that an aborted last point does not fail the whole deck.
     - ``tests/test_characterise.py``: ``test_aborted_point_is_repeated_with_a_smaller_step``,
       ``test_point_whose_repeat_aborts_stays_failed``.
   * - B2
     - ngspice holds back its normal output when writing to a file but prints errors at once, so
       an error could be charged to the point before the one that printed it.
     - serious
     - ngspice runs under ``stdbuf -oL``.
     - ``tests/test_run.py``: ``test_fault_inside_a_point``.
   * - B3
     - A deck of one point failed, because ``compose`` of one value makes a scalar that ngspice
       cannot index, and an ``alterparam`` error was logged in the previous point's part.
     - moderate
     - Every list ends with a spare value, the loop runs to the deck's point count, and the point
       marker is printed before the point's parameters are set.
     - ``tests/test_measure.py``: ``test_arc_deck_of_one_point``.
   * - B4
     - A floating stack node keeps charging for microseconds after an edge (net1 of a21oi_1 with
       A2 low), so hidden power depends on how long the window stays open.
     - minor
     - The window stays open at least 1 ns after settling, and longer by a hold at a time while the
       drift is 0.01 fJ per 0.2 ns or more (F2). The energy drawn after the close is left out of
       the table and reported as an omission.
     - ``tests/test_second_opinion.py``: ``test_hidden_power_second_opinion`` (within 5% of a
       fixed 5 ns window); ``reports/creep-typ_1p20V_25C.md``.
   * - B5
     - Sign-off's energy item compares rise plus fall energy at the smallest grid load (1 fF),
       where the load's C VDD^2 is 1.44 fJ against 59 fJ of buf_8 internal energy, so a load
       energy left in internal_power passes it.
     - moderate
     - The load invariant catches that fault on buf_8 and stands as its ``[[fault]]`` command.
     - ``load_energy_in_internal`` in ``signoff/sample.toml``; ``tests/test_invariants.py``:
       ``test_load_invariant_buf_8``.
   * - B6
     - With every input of a21oi_1 high, the gate current drawn from the inputs is most of the
       cell's leakage (96 pW from all sources against 22 pW from VDD alone in the sign-off run of
       the sample built at commit 69b368d), and the kit's table counts it.
     - serious
     - ``leakage_power`` is the power delivered by VDD and by every input held high. Energy
       windows still subtract VDD's own ``.op`` current, because they integrate VDD alone.
     - ``tests/test_characterise.py``: ``test_leakage_counts_the_high_inputs``; sign-off's
       leakage items, which agree exactly (``reports/sample-signoff.md``).

   * - B7
     - The Id table's drain axis in 25 mV steps is too coarse for linear interpolation in the
       first interval. In subthreshold the drain factor 1 - exp(-Vds/(kT/q)) is 0.38 at 12.5 mV
       and 0.62 at 25 mV, so the midpoint reads about a fifth low, 2.9 to 3.8 times the bound of
       5% or 1 pA over the seven device corners.
     - serious
     - Each table adds drain points every 2.5 mV below 25 mV from a second sweep of the same deck.
       The worst midpoint error of the played-back tables is then 0.56 to 0.61 of the bound, in the
       25 mV to 50 mV interval near threshold.
     - ``playback_current`` of ``signoff/devices.toml``; the first-interval column of
       ``reports/fits.md``; ``tests/test_devices.py``: ``test_tables_hold_the_first_interval_points``.
   * - B8
     - A playback of Id tables alone cannot give the supply energy of the inverter's falling
       output. The transistor netlist draws -0.93 fJ at mos_tt_25C on that edge, because charge
       returns to VDD through the pmos gate and, while the output overshoots VDD, through the pmos
       conducting backwards. A current source from VDD to the output that only reads Vds >= 0
       can only draw energy there.
     - serious
     - Each device is two ``table2D`` sources, one for each direction of drain current, and three
       capacitors from the charge its terminals take over a rail-to-rail ramp of the lone device.
       The energy error is then 0.22 to 0.34 of the bound and the delay error 0.02 of it.
     - ``playback_energy`` and ``playback_delay`` of ``signoff/devices.toml``; ``reports/fits.md``.
   * - B9
     - The stack factor of two off sg13_lv_nmos is 2.3 to 4.4, not the chapter's "about ten
       times" ("Subthreshold conduction"), and the hand figure from the fitted n and eta gives 7.5
       to 8.4. Up to 19% (mos_tt_25C) of the stack's supply current leaks from the upper drain to
       its gate and does not pass the stack, and the off current falls less with the drain
       voltage than eta, taken at the constant-current threshold, says (1.84 times the fits' at
       50 mV, mos_tt_25C). The same missing leakage puts the cells' leakage predicted from the
       fits at 0.16 to 0.77 of the written values.
     - minor
     - Reported, not a pass mark: the factor with and without the gate leakage beside the hand
       figure, and the cells' states beside the written library. G3 later put the floor and
       eta(Vds) into the records, which brought the hand figure to within 4% of the simulated one.
     - ``reports/fits.md``; ``stack_factor`` (stretch) of ``signoff/devices.toml``;
       ``tests/test_devices.py``: ``test_stack_factor_against_a_load_line``.
   * - B10
     - ebufn_2's enable delay (Z rising as TE_B falls under A) climbs steeply with load at slow
       slews, where Z crosses 50% before TE_B does (-85.5 ps at 1.8852 ns and 0.001 pF external,
       273 ps at 2.5074 ns and 0.0239 pF). On the shared 10 x 10 axes interpolation misses by up to
       4.65 times the bound (1.8852 ns, 0.0039 pF).
     - serious
     - ebufn_2 takes index points of its own from the probe (three more slews and eight more loads,
       13 x 18 tables) under ``[cells.sg13g2_ebufn_2]`` in ``rejoule/cells/grid.toml``; the other
       cells keep the shared points and their tables are unchanged. The probe of commit 596a115
       judged them at the 13 x 18 positions, not on the shared axes.
     - ``reports/probe-typ_1p20V_25C.md`` (``make probe JOBS=3`` on commit 596a115, worst 0.81 on
       ebufn_2's axes); ``tests/test_characterise.py``: ``test_own_inserts_apply_to_their_cell_alone``,
       ``test_own_inserts_with_an_unknown_key_fail``, ``test_header_has_templates_of_every_size_once``;
       ``tests/test_probe.py``.

Review of the third landing
---------------------------

These findings came from running the third landing against cases it had not been built on:
unseen cells, random off-grid points with independent decks, two more Liberty corners, and the
device records against sweeps at a drain voltage that no fit used. The review of the plan for the
next steps added A1 and W1 about the device records, E1 about ebufn_2's load axis and D1 about
dfrbp_1's reset arcs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - case
     - severity
     - fix, or the reason for none
     - covered by
   * - G1
     - Invariant 4 read about 1e-10% at every corner, because S and n came from one straight line
       fitted on the same points and could not disagree. At mos_ss_125C the pmos window reached
       Vgs = 0, where the junction floor bends the slope.
     - serious
     - S is the inverse slope of the table's own column at VDD over a window from two decades
       below Icc down to ten times the measured gate and junction floor, and n comes from the
       subthreshold record fitted over the drain family with the floor taken out. The worst figure
       over the seven corners is now 1.31% (``reports/devices-signoff.md``, commit f6067dd).
     - ``slope_invariant`` of ``signoff/devices.toml``; ``tests/test_subthreshold.py``:
       ``test_slope_error_just_past_two_percent``, ``test_slope_invariant_limit``,
       ``test_slope_comes_from_the_table_not_the_record``,
       ``test_hot_pmos_slope_bends_where_the_floor_takes_over``.
   * - G2
     - At Vds = 0.6 V the subthreshold record without a drain term read Id 54 to 92% high, one
       linear eta read it 28 to 48% low, and the diagonal alpha-power record missed above
       threshold by a median of 7 to 11%.
     - serious
     - The subthreshold record is fitted at Vds 0.05, 0.1, 0.2, 0.3 V and VDD with a saturating
       eta(Vds) and a slope factor linear in Vds, the form with the lowest residuals of three
       (median RMS 4.66%, 1.31% and 0.958%). Its held-out worst is 2.4 to 7.5%. The alpha-power
       record with drain (G2 and A1) and the diagonal record are scored the same way, and each
       worst above 10% is a listed miss.
     - The held-out table of ``reports/fits.md`` (commit f6067dd); ``mission:held_out:`` rows in
       ``signoff/pending``; ``tests/test_subthreshold.py``: ``test_family_record_recovers_its_terms``,
       ``test_every_form_fits_the_family``, ``test_held_out_limit``,
       ``test_held_out_takes_the_worst_point``, ``test_held_out_is_never_fitted``.
   * - G3
     - Cell leakage predicted from the fits was 0.16 to 0.77 of the written values, and the stack
       factor by hand was 7.5 to 8.4 against 2.3 to 4.4 simulated, because the fits held no gate
       or junction leakage and one eta from the threshold.
     - serious
     - The records hold the gate current of an on device (per area) and the floor of an off
       device at each drain voltage of the family, from a run with a source on every terminal.
       Each state is solved with eta(Vds) and summed as current times voltage over every path.
       Every state of the four built cells now lies between 0.988 and 1.141 of the written value,
       and the stack factor by hand lies within 4% of the simulated one.
     - The leakage and stack tables of ``reports/fits.md``; ``tests/test_leakage.py``;
       ``tests/test_subthreshold.py``: ``test_floor_against_a_direct_op``
       (``tests/cases/second_floor.sp``).
   * - G4
     - The creep report covered a21oi_1 and buf_8 only, so mux2_1 A0 falling under !A1&S, whose
       edge draws 2.152 fJ in all against 2.658 fJ written, was in no report.
     - moderate
     - ``make creep`` runs over every cell of the library and gives each edge's creep beside the
       energy bound at its written hidden power. Thirteen edges of a21oi_1, mux2_1 and ebufn_2
       exceed it, and stand in ``signoff/pending`` as ``mission:creep:hidden_power``. ebufn_2's two
       hidden edges, after which Z floats, exceed it by 6.01 and 1.33 times.
     - ``reports/creep-typ_1p20V_25C.md``; ``tests/test_creep.py``: ``test_picks_mux2_1``,
       ``test_bound_share_or_floor``, ``test_just_past_and_just_inside_the_bound``,
       ``test_mux2_1_a0_fall_row``, ``test_failed_edge_is_never_inside_the_bound``.
   * - G5
     - At fast_1p65V_m40C a21oi_1's fall_power rises ninefold between the 0.3294 and 0.6408 ns
       slews at 0.18 pF, and interpolation misses by 1.84 times the energy bound.
     - serious
     - The probe judges energy and runs at every Liberty corner before that corner is built.
     - Not built yet (step 7, the other Liberty corners); ``mission:corner:fast_1p65V_m40C`` in
       ``signoff/pending``.
   * - G6
     - The unseen gates read ``build/lib`` whatever ``--build`` named, and a bench command started
       as many ngspice workers as the machine has cores.
     - minor
     - The gates read the library of the build folder they are given, and ``--jobs`` is a required
       option of every bench command, set in each configuration.
     - ``tests/test_unseen_energy.py``: ``test_gate_reads_the_named_build_folder``,
       ``test_library_missing_from_the_named_folder_fails``, ``test_bench_without_jobs_is_refused``;
       ``tests/test_unseen_leakage.py``: ``test_gate_judges_the_library_of_the_named_build_folder``,
       ``test_unseen_leakage_without_jobs_is_refused``.
   * - A1
     - Sakurai and Newton's Vdsat form holds Id at Idsat above Vdsat, but nmos current at Vgs 0.6
       to 0.8 V still rises 18 to 31% from Vds 0.6 to 1.2 V.
     - serious
     - A record of its own adds lambda in saturation, fitted on the diagonal and at Vds 0.3, 0.9 V
       and VDD from 0.2 V above VTcc. The diagonal record stays the one the delay ratio uses. The
       record with drain still misses the held-out point near threshold, by 10.04 to 18.9% at 23 of
       the 28 devices and corners (``make devices`` on commit 1e81834), each a listed miss.
     - ``tests/test_fits.py``: ``test_drain_record_recovers_a_known_lambda``,
       ``test_drain_current_by_hand``; ``tests/test_devices.py``:
       ``test_fits_by_hand_from_two_table_points``; the held-out table of ``reports/fits.md``.
   * - W1
     - At mos_ss_125C four decades below the pmos VTcc lies outside the table, and a clipped window
       reads 119.3 mV a decade against 110.1 between Vgs 0.10 and 0.20 V, so the invariant would
       fail on the method.
     - moderate
     - The window ends where the current is ten times the floor and must span a decade. Both pmos
       windows at mos_ss_125C span 0.79 decades and are listed misses with their span, and those
       devices have no slope figure.
     - ``mission:slope_window:`` rows in ``signoff/pending``; ``tests/test_subthreshold.py``:
       ``test_window_stops_at_ten_times_the_floor``,
       ``test_window_shorter_than_a_decade_is_a_listed_miss``,
       ``test_hot_pmos_window_is_a_listed_miss_with_its_span``.
   * - E1
     - Sign-off loads ebufn_2's Z with the index value and subtracts nothing, while OpenSTA adds
       Z's own capacitance to the net, so tables made for OpenSTA miss sign-off's delay, slew and
       energy items on Z. At typ_1p20V_25C six items missed, for example A to Z fall slew at
       17.48 fF, 52.57 ps written against 64.72 ps from sign-off's run.
     - serious
     - The tables follow OpenSTA and the kit. Sign-off's items on Z stand in ``signoff/pending``
       with ``tool:`` reasons, and an own check stands in: OpenSTA reads the library with an
       external load, and its delay and slew and the table's energy are compared with ngspice at
       that load, on the grid and between points.
     - ``make sta-check`` (none of 396 figures missed; delay and slew worst 0.345 of the bound, the
       TE_B to Z 1 to Z delay at 2.2 ns and 0.15 pF external, commit 641e50d);
       ``tests/test_three_state_sta.py``.

Review of the fourth landing
----------------------------

These faults were found by running the fourth landing (commit a0dbeaa) against cases it had not
been built on: three unseen cells through the project's own entry and sign-off, 32 random
off-grid points of ebufn_2, the device records at drain voltages that no fit used, and a
clean-clone CI run. V1 to V5 came from reading the changed plan. Each test named here fails
before its repair.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - D1
     - RESET_B to Q_N written as ``clear``: OpenSTA 3.1.0 reads it without a warning and
       ``report_edges`` shows no RESET_B to Q_N edge, so every path through it is lost. The kit
       writes ``preset`` with cell_rise.
     - serious
     - Q's reset arc is ``clear`` with cell_fall, and Q_N's is ``preset`` with cell_rise, each
       timing type taken from the output's edge on the clearing input's edge.
     - ``tests/test_flop_runs.py``: ``test_opensta_reports_both_reset_edges`` runs
       ``sta/dfrbp_1_edges.tcl`` on the committed sample and finds RESET_B to Q falling and
       RESET_B to Q_N rising, neither disabled, and both CLK edges on each output.
       ``tests/test_flop.py``: ``test_reset_events``.
   * - D2
     - A constraint probe that starts from the ``.op`` of its state finds the floating nodes of the
       stacks between the latches (net9 and net12 of dfrbp_1) at their DC levels, where a flop in
       use holds the charge of its last clock cycle. The hold of D rising at 0.51636 and 0.0186 ns
       came out at -163.4 ps (library of commit 46f43d9), where a deck clocked a few nanoseconds
       before puts the 10% push-out near -153.4 ps, and the RESET_B pulse width 5.5 ps longer
       than that deck's (``tests/test_constraint_second.py`` against that library, before it was
       committed).
     - serious
     - Every search deck first clocks the stored bit in again with a pulse of the table's first
       transition and then moves each input to its start, and the probe's own edges follow at
       least 1 ns later.
     - ``tests/test_constraint_second.py``, whose decks load Q with a clock pulse of their own:
       before the fix its hold and RESET_B pulse-width tests failed, and with it every type agrees.
       ``tests/test_constraints.py``: ``test_probe_edges_are_looked_for_after_the_history``.
   * - D3
     - Pin capacitance written from a state that sensitises nothing (a21oi_1 B1 2.24 fF) leaves out
       the Miller share that a driver delivers while the receiver's output moves the other way.
       The mapped chain then drew 73.25 fJ of internal energy in ngspice against OpenSTA's
       58.76 fJ, 19.8% apart, with the excess in the inverters that drive a21oi_1's inputs (a run
       of ``python -m rejoule gate chain`` on the working tree before commit caf73d3, under the
       kit's typical models).
     - serious
     - A combinational cell's pin capacitance is measured with the output switching, averaged
       over every sensitising side state (a21oi_1 B1 3.74 fF); the chain then reads 3.4%.
     - The ``chain`` bench and its ``chain_energy`` spec row; ``tests/test_chain_gate.py``:
       ``test_sample_chain_meets_both_bounds`` and ``test_energy_off_by_a_factor_of_two_fails``.
   * - D4
     - dfrbp_1's constraints on the kit's four points: RESET_B's pulse width at 0.26748 ns read
       233.1 ps against 268.8 ps searched.
     - serious
     - Points added by ``make constraint-probe``, and both bracket ends must lie near the limit.
     - ``constraint_excess`` of the ``unseen_constraint`` bench.
   * - D5
     - ebufn_2's disable transitions held the timing pull's RC; OpenSTA took them as Z's slew, timing
       an inv_1 after an enabled ebufn_2 50% late.
     - serious
     - A disable makes no edge on Z, written as 0.
     - ``three_state_path`` of both configurations.
   * - D6
     - xor2_1's group without ``when`` on B read X rising at 0.1353 ns, 0.0024 pF as 52.98 ps,
       its larger state 50.20 ps.
     - serious
     - The probe judges such groups; xor2_1 gains the slew 0.1353 ns.
     - ``transition_excess`` of the unseen energy bench.
   * - Y1
     - ``abc -liberty`` on a library without an AND2, NAND2, OR2 or NOR2 gate stops with "ABC failed
       with status B", and ``abc -g`` the same way.
     - serious
     - sg13g2_inv_1 and sg13g2_nand2_1 join the library, and the mapping step asserts that no
       generic cell is left.
     - ``tests/test_mapping.py``: ``test_counter_and_chain_map_onto_the_sample``,
       ``test_library_without_nand2_stops_abc``, ``test_generic_gate_left_fails``.
   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - H1
     - sg13g2_einvn_2 through ``rejoule cells`` at typ_1p20V_25C was refused: A to Z rise_power
       plus fall_power is -2.902 fJ at 0.0576 ns and 0.001 pF, at 45 of 100 points. On the
       total-capacitance axis the rise gives up Z's own 5.07 fF (7.30 fJ), and the tables read at
       the index plus Z's capacitance reproduce sign-off's ngspice, so the rule was wrong.
     - serious
     - On a three-state output's total-capacitance axis the rule holds rise plus fall plus
       C_Z VDD^2, the supply's energy per cycle beyond the external load, with C_Z the rise
       capacitance that the deck took off the index.
     - ``tests/test_liberty.py``: ``test_three_state_sum_counts_the_outputs_own_energy``
       (einvn_2's figures pass, a sum 0.001 fJ below -C_Z VDD^2 fails),
       ``test_external_load_axis_keeps_the_plain_sum``,
       ``test_turned_supply_sign_is_still_refused_on_a_three_state_output``; the
       ``supply_sign_flipped`` fault of ``signoff/sample.toml``; einvn_2 through
       ``make CORNERS=typ_1p20V_25C CELLS=sg13g2_einvn_2`` on commit f98c59a, which wrote the
       cell (869 points, 264.2 ngspice CPU s); einvn_2 does not join the library.
   * - H2
     - The diagonal record of 10 of the 14 records at 1.0 um was fitted on Vgs = Vds = 0.6 V, while
       the report and the README said that no fit sees Vds = 0.6 V.
     - moderate
     - 0.6 V leaves every fit's points, the diagonal's included, and ``reports/fits.md`` lists each
       fit's drain voltages and diagonal supplies.
     - ``tests/test_subthreshold.py``: ``test_no_fit_reads_the_held_out_drain`` (a table that
       notes every drain voltage a fit reads); the points table of ``reports/fits.md``.
   * - H3
     - ``reports/fits.md`` was made before ebufn_2 joined the library, and a fresh run left two of
       ebufn_2's four disabled states without a prediction (an on device's gate 0.54 or 1.07 V
       from a channel at the floating Z, where the records held Ig at 0 and VDD only), with no
       pending row.
     - moderate
     - The floor run measures the on device's gate current over its gate-to-channel voltage, and
       every state of the committed library is predicted. The report is made from the committed
       library.
     - ``tests/test_devices.py``: ``test_fits_report_covers_every_state_of_the_committed_library``;
       ``tests/test_leakage.py``: ``test_floating_output_takes_the_gate_current_at_its_own_voltage``;
       ``tests/test_subthreshold.py``: ``test_floor_against_a_direct_op`` with
       ``tests/cases/second_gate_channel.sp``; ``reports/fits.md`` (``make devices`` on commit
       1e81834, every state of the five cells within 0.988 to 1.141).
   * - H4
     - Decks started in the order they were made, so the largest could start last and run alone:
       the cold sample on a clean clone took 642 s wall for 2550 ngspice CPU s on 8 cores, and the
       arcs stage ended with two decks of 234 and 319 CPU s running alone.
     - minor
     - Decks that are not cached start in falling order of their expected CPU time (design review
       V3).
     - ``tests/test_run.py``: ``test_longest_expected_deck_starts_first``,
       ``test_start_order_in_both_orders``, ``test_without_any_cost_the_most_points_start_first``;
       ``reports/benchmark.md``: a cold ``make sample`` on 8 idle cores in one sitting took 539.9 s
       wall with the decks in the order made (commit 03daf75) and 346.7 s in falling order of
       expected CPU time (commit 12922ef), both byte for byte equal to the committed sample.
   * - H5
     - The record with drain reads 11 to 21% low at VT + 0.1 V at drain voltages no fit used, and
       17.3% in its own training set, so its form fails in moderate inversion.
     - serious for the device goal
     - Not built yet: the chapter's soft-plus record that joins the two regions, scored at the
       held-out drain voltage over every Vgs (step 3 of the order of work).
     - ``mission:record:joined`` in ``signoff/pending``; the held-out rows of the record with drain.
   * - V1
     - The joined record, multiplied by the other records' drain terms, counts the low-Vds roll-off
       twice, is not defined below VT, and jumps 30% where read as a switch at VT.
     - serious
     - Its drain terms are built on the soft-plus overdrive and the low-Vds factors blended by the
       soft-plus weight. Not built yet, with H5.
     - ``mission:record:joined`` in ``signoff/pending``.
   * - V2
     - After H2 the diagonal record has one held-out point, (0.6, 0.6), and an empty band below VT.
     - minor
     - The diagonal record is scored on the diagonal at the supplies its fit skipped near the
       Liberty corner voltages, and the records with drain terms at 0.6 V in their bands.
     - ``tests/test_subthreshold.py``: ``test_no_fit_reads_the_held_out_drain`` (the diagonal
       score's region and supply); the held-out table of ``reports/fits.md``.
   * - V3
     - Falling order of points alone ignores decks of unequal cost a point (dfrbp_1 about 1.0 s
       against 0.36 s) and decks that need a measured number.
     - minor
     - Expected CPU time from the same deck's last logged run, else its group's logged or
       committed cost a point (``rejoule/cells/costs.toml``, generated by ``python -m rejoule
       costs``). Decks that need a measured number stay in the stage after it.
     - ``tests/test_run.py``: ``test_longest_expected_deck_starts_first``;
       ``tests/test_costs.py``.
   * - V4
     - Four paths of the plan named the flat package, and a ``liberty.py`` beside a ``liberty/``
       package is shadowed on import.
     - minor
     - The package is split into subpackages by domain, with the writer as
       ``rejoule/liberty/writer.py``.
     - ``tests/test_modules.py``: ``test_no_subpackage_imports_one_above_it``.
   * - V5
     - No gate of the cells sits on a floating node, but an on device's channel does: ebufn_2's
       MP3 lies 1.07 V under a floating Z and MN2 0.54 V over it, outside a gate current known
       at 0 and VDD only.
     - minor
     - Ig per area over the gate-to-channel voltage of an on device, from 25 mV to VDD. An off
       device's gate sits at its own rail, so its gate-to-drain voltage runs from 0 to -VDD, which
       the floor's drain sweep covers.
     - as H3.

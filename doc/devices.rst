Devices
=======

The devices are sg13_lv_nmos and sg13_lv_pmos at W = 1.0 um, L = 0.13 um and ng = 1, and at the
widths of sg13g2_inv_1 read from the kit's CDL (0.74 um and 1.12 um). These are also the finger
widths of sg13g2_a21oi_1 and sg13g2_buf_8. mux2_1 and xor2_1 add 0.55 um nmos and 0.84 um pmos
fingers, which take the nearest record scaled by width.

Corners
-------

The device corners are the sections of ``cornerMOSlv.lib``, read from the file, at 25 C, and the
section and temperature of every Liberty corner of the kit, which adds mos_ss at 125 C and mos_ff
at -40 C. The ``_mismatch`` and ``_stat`` sections are statistical variants of those sections, not
corners. Every device corner is judged at the supply of the typical Liberty corner (1.2 V), at
which DIBL and the off currents are taken.

.. list-table::
   :header-rows: 1
   :widths: 40 40 20

   * - corner
     - section
     - temperature (C)
   * - mos_tt_25C, mos_ss_25C, mos_ff_25C, mos_sf_25C, mos_fs_25C
     - mos_tt, mos_ss, mos_ff, mos_sf, mos_fs
     - 25
   * - mos_ss_125C
     - mos_ss
     - 125
   * - mos_ff_m40C
     - mos_ff
     - -40

Id tables
---------

The deck templates are in ``rejoule/spice/decks/``. ``idvds.sp`` runs a nested ``.dc`` of one
device, with Vgs from 0 to 1.65 V in 10 mV steps and Vds from 0 to 1.65 V in 25 mV steps, Vbs = 0
and the PMOS sources turned round so that the table holds Vsg and Vsd. A second sweep adds drain
points every 2.5 mV below 25 mV. In subthreshold the drain factor 1 - exp(-Vds/(kT/q)) bends so
sharply in the first interval that linear interpolation at 12.5 mV would miss by 2.9 to 3.8 times
the bound of 5% or 1 pA (``reports/fits.md``).

The tables are written to ``build/devices/CORNER/DEVICE.table`` in the text format that XSPICE
``table2D`` reads, with a head line that names the device, size, corner and supply, and are never
committed. The fits read the written file back.

Floor
-----

Each device also has a floor run (``floor.sp``) with a source on every terminal. With Vgs = 0 it
sweeps the drain and takes the current that leaves through the gate (drain-to-gate tunnelling) and
through the bulk (the drain junction), which together are the drain current less the channel's
share. The floor is kept at every 25 mV drain point from the subthreshold family's lowest drain
voltage (50 mV) to VDD and interpolated log-linearly between them, and linearly from zero below.

A second device of the same size, on with Vgs = VDD and every other terminal at 0, gives the gate
current of an on device. It is a device of its own rather than the first one altered, because an
``.op`` after ``alter`` gave a pmos gate current 7% off a fresh ``.op`` of the same bias.

A third device, on, with its drain and source together at a swept channel voltage and its bulk at
its rail, gives the gate current at every gate-to-channel voltage from 25 mV to VDD in 25 mV steps.
A cell's state puts such a bias on an on device whose channel sits at a floating node. In
sg13g2_ebufn_2 with TE_B high, MP3 (A high) lies 1.07 V under a floating Z, and MN2 (A low) 0.54 V
over it. This sweep runs from the fully on end with gmin at 1e-15, reltol at its default and
abstol at 1e-15. Under the deck's own tolerances the PSP model fails to converge at some channel
voltages and falls back on a transient ``.op`` that leaves a spike of nanoamperes, and with the
default gmin some points carry gmin times the gate's voltage on top of the gate current. Both were
seen in trial sweeps that are not kept. With these options every device and corner of ``make
devices`` on commit 54713b7 sweeps without a spike, and the gate current at VDD equals the ``.op``
of the second device. A sweep whose gate current does not rise at every step with the
gate-to-channel voltage fails the floor. ``tests/cases/second_gate_channel.sp`` checks the sweep
against a fresh ``.op`` at ebufn_2's two biases, within 1%.

Records
-------

.. list-table::
   :header-rows: 1
   :widths: 16 46 38

   * - record
     - model
     - data
   * - alpha-power
     - Id = K (Vgs - VT)^alpha at Vds = Vgs, 1 <= alpha <= 2
     - the table's diagonal points (every 50 mV) at least 0.2 V above VTcc at VDD, less every
       supply within 25 mV of a Liberty corner voltage and less 0.6 V
   * - alpha-power with drain
     - Sakurai and Newton's form, Idsat = K (Vgs - VT)^alpha and Vdsat = Kv (Vgs - VT)^(alpha/2),
       with Idsat (1 + lambda Vds) above Vdsat and Idsat (2 - Vds/Vdsat)(Vds/Vdsat)(1 + lambda Vds)
       below it, 1 <= alpha <= 2, lambda >= 0
     - the same diagonal points and the columns at Vds 0.3 V, 0.9 V and VDD, from 0.2 V above VTcc
       at VDD
   * - subthreshold
     - Id = Icc exp((Vgs - VT0 + eta(Vds) Vds)/(n(Vds) kT/q)) (1 - exp(-Vds/(kT/q))), with
       Icc = 100 nA times W/L, eta(Vds) Vds = eta vk (1 - exp(-Vds/vk)) and
       n(Vds) = n + n1 (Vds - VDD), n >= 1
     - the channel's current (the table's less the floor) at Vds 0.05, 0.1, 0.2, 0.3 V and VDD,
       each from two decades below Icc down to ten times that drain voltage's floor
   * - slope S
     - inverse slope of log10(Id) against Vgs, in mV a decade
     - the table's own column at VDD over the same window, at least one decade long
   * - floor
     - gate and junction currents of an off device at each drain voltage, and the gate current of
       an on device per area at each gate-to-channel voltage
     - the floor run

The form of the subthreshold drain terms was chosen by the residuals. A linear eta, a saturating
eta, and a saturating eta with a slope factor linear in Vds were fitted to every device and corner.
Their median RMS residuals are 4.66%, 1.31% and 0.958% (``reports/fits.md``, commits f6067dd and 1e81834), so
the record takes the last. n is the slope factor at VDD. VT0 takes the place of I0, because the two
are the same parameter once Icc is fixed.

No fit sees Vds = 0.6 V, the diagonal's point Vgs = Vds = 0.6 V included, and
``tests/test_subthreshold.py`` holds this with a table that notes every drain voltage a fit reads.
``reports/fits.md`` lists each fit's drain voltages and diagonal supplies. The records with drain
terms are scored at 0.6 V against the table, the subthreshold record (with the floor added) below
its own VT less 0.1 V and the record with drain above its VT plus 0.1 V. The diagonal record has
no drain term and claims nothing off the diagonal, so it is scored on the diagonal at the supplies
that its fit leaves out for lying within 25 mV of a Liberty corner voltage (1.1, 1.2, 1.3, 1.35,
1.5 and 1.65 V). A worst error above 10% is a listed miss with one row a device and corner in
``signoff/pending``. The diagonal record stays the one that the alpha-power delay ratio uses.

Fits
----

The fits use lmfit, in the log of the current. A fit that does not converge or ends on a bound is
a miss with its reason and gets no number. Every record in ``build/devices/CORNER/DEVICE.toml``
keeps the values, the RMS and worst residual in per cent of the current, the number of points, the
floor, the slope's window and the held-out scores, and ``build/devices/fits.csv`` holds the fits of
every corner.

Invariant 4 compares S with n kT/q ln10 from the record's n and the corner's own temperature,
within 2%. A slope window shorter than one decade is a listed miss with its span, and that device
has no figure in the invariant.

Invariant 6 is reported. It is the off current of one 1.0 um sg13_lv_nmos at VDD over that of two
in series, simulated with and without the leakage from the upper drain to its gate, and by hand
from the same device's record, beside the chapter's "about ten times".

Playback
--------

The playback replaces each transistor of sg13g2_inv_1 by XSPICE ``table2D`` current sources fed
from its Id table. The table holds Vds >= 0 only, and the output overshoots a rail while the input
moves, so each device is two sources, one for each direction of drain current. The table holds no
charge, so each device also has three capacitors (gate to source, gate to drain, drain to bulk).
Each is the charge its terminals take over a 1 ns rail-to-rail ramp of the lone device
(``charge.sp``) divided by VDD. Without them the falling output, on which the transistor netlist
returns charge to VDD through the PMOS gate and draws -0.93 fJ at mos_tt_25C, could only draw
energy.

The played-back inverter is compared with the kit's netlist in ``playback.sp``. The comparison
covers the DC transfer curve and its peak crowbar current, and the 50% delay and supply energy of
both edges at 0.3294 ns into 64.8 fF, the centre of the kit's inv_1 table. ``idcheck.sp`` compares
Id of the table source with the transistor at every interval midpoint of both tables.

Cell leakage from the records
-----------------------------

The records explain the cells' leakage. Each written leakage state of every cell of the library is
predicted from the typical corner's records as written and read back, and reported beside the
written ``leakage_power`` as a ratio. Each device takes the record of its model whose finger width
is nearest its own, scaled by width. It contributes the channel with eta(Vds) and without body
effect, the gate current per area of every on device at its own gate-to-channel voltage, and the
drain-to-gate and junction floor at each terminal's own voltage.

Every conducting device is a short, and every floating node, with the nodes that conducting
devices join to it, is solved by bisection where the currents into it balance. The power is the
sum of current times voltage over every path, which equals what the supply and the high inputs
deliver. A ratio outside 0.8 to 1.25 is a listed miss. The stack factor by hand is the same
solution for one device and for two in series. A flop's latch nodes hold their level by feedback,
which no rail reaches through the inputs, so they are set to the levels of the stored bit
(``rejoule/cells/storage.toml``) before the rails are followed. sg13g2_dfrbp_1's 12 states are
predicted within 1.006 to 1.041 of the written values (``reports/fits.md``, commit 8d83a3d).

Sign-off bench
--------------

``signoff/devices.toml`` sets ``no_liberty`` and has one ``[[corner]]`` for each device corner. Its
two ``[[bench]]`` commands (``python -m rejoule device-bench sweep`` and ``... playback``) run the
same code with signoff's models and netlist and print every figure as ``name = number``.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - row
     - figure
     - bound
   * - table_entry
     - each table's entry at Vgs 0.6 V and Vds VDD against a separate ``.op`` with the device wired
       as in a cell
     - at most 0.01%
   * - fit_misses
     - fits that did not converge or ended on a bound
     - 0
   * - slope_invariant
     - invariant 4, worst of the devices whose window spans a decade
     - at most 2%
   * - stack_factor
     - invariant 6, against the chapter's ten (stretch, gates nothing)
     - at least 10
   * - playback_delay, playback_energy, playback_crowbar, playback_current
     - worst error over 5% or 2 ps, 5% or 0.2 fJ, 5% or 1 pA, 5% or 1 pA
     - at most 1

Modules
-------

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - module
     - contents
   * - ``rejoule/devices/sweeps.py``
     - corners, sweeps, table files
   * - ``rejoule/devices/floor.py``
     - gate and junction leakage
   * - ``rejoule/devices/fits.py``
     - threshold and the alpha-power records
   * - ``rejoule/devices/subthreshold.py``
     - window, slope and the subthreshold record
   * - ``rejoule/devices/records.py``
     - record files and held-out scores
   * - ``rejoule/devices/leakage.py``
     - stack factor, cell leakage from the records
   * - ``rejoule/devices/playback.py``
     - the playback of sg13g2_inv_1
   * - ``rejoule/devices/flow.py``
     - the device flow, its report and its sign-off bench

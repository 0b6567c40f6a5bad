# Sign-off of the device tables and fits

Run: `signoff run signoff/devices.toml` on commit f6067dd, 2026-12-20, with the spec rows of the
locked limits file; the spec check took 23 s on 8 cores. Verdict: SIGNOFF PASS (lock and spec
passed; the Liberty checks are not applicable under `no_liberty`, and goals and faults had nothing
to judge). Each row is the worst of the seven device corners, simulated with signoff's models and,
for the playback, signoff's netlist of sg13g2_inv_1.

| row | bound | worst | corner | range over the corners |
|---|---|---|---|---|
| table_entry: each table's entry at Vgs 0.6 V and Vds VDD against a separate `.op` | at most 0.01% | 7.2e-06% | mos_ff_25C | 1.9e-06% to 7.2e-06% |
| fit_misses | 0 | 0 | every corner | 0 |
| slope_invariant: S from the table at VDD against n kT/q ln10 from the record | at most 2% | 1.31% | mos_ff_m40C | 0.366% to 1.31% |
| playback_delay, over 5% or 2 ps | at most 1 | 0.0214 | mos_ff_25C | 0.0187 to 0.0214 |
| playback_energy, over 5% or 0.2 fJ | at most 1 | 0.335 | mos_ff_m40C | 0.224 to 0.335 |
| playback_crowbar, over 5% or 1 pA | at most 1 | 0.0189 | mos_ss_25C | 0.00607 to 0.0189 |
| playback_current, over 5% or 1 pA | at most 1 | 0.608 | mos_ff_m40C | 0.555 to 0.608 |
| stack_factor (stretch, gates nothing) | at least 10 | 2.34 | mos_ff_m40C | 2.34 to 4.44 |

The slope figure is now the table's own slope over the window that stops at ten times the gate
and junction floor, against the n of the record fitted over the drain family, so it no longer
reads below 1e-6%. At mos_ss_125C both pmos windows span 0.79 decades, shorter than one, so those
two devices have no slope figure and stand in `signoff/pending`; the row there is the worst of the
two nmos. The stack factor falls short of the chapter's ten at every corner, and the hand figure
from the records agrees with the simulated one within 4% (`reports/fits.md`).

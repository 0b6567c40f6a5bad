# Sign-off of the device tables and fits

Run: `signoff run signoff/devices.toml` on commit 6b3c87d, 2026-12-20, 15 s wall on 8 cores.
Verdict: SIGNOFF PASS (lock and spec passed; the Liberty checks are not applicable under
`no_liberty`, and goals and faults had nothing to judge). Each row is the worst of the seven
device corners, simulated with signoff's models and, for the playback, signoff's netlist of
sg13g2_inv_1.

| row | bound | worst | corner |
|---|---|---|---|
| table_entry: each table's entry at Vgs 0.6 V and Vds VDD against a separate `.op` | at most 0.01% | 7.2e-06% | mos_ff_25C |
| fit_misses | 0 | 0 | every corner |
| slope_invariant: S against n kT/q ln10 | at most 2% | 7.6e-09% | mos_ff_25C |
| playback_delay, over 5% or 2 ps | at most 1 | 0.0214 | mos_ff_25C |
| playback_energy, over 5% or 0.2 fJ | at most 1 | 0.335 | mos_ff_m40C |
| playback_crowbar, over 5% or 1 pA | at most 1 | 0.0189 | mos_ss_25C |
| playback_current, over 5% or 1 pA | at most 1 | 0.608 | mos_ff_m40C |
| stack_factor (stretch, gates nothing) | at least 10 | 2.34 (from 2.34 to 4.44) | mos_ff_m40C |

The stack factor falls short of the chapter's ten at every corner. `reports/fits.md` gives the
reasons measured at mos_tt_25C, and the design review table holds it as B9.

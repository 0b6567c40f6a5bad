# Unseen-point gates

Run: `signoff run signoff/sample.toml` inside `.ci/run` on a clean clone of commit 0011a3d with an
empty HOME, 2026-12-20, on this machine's 8 cores. Both gates ran as signoff `[[bench]]` commands
with signoff's models and netlist, and both spec rows passed. The only corner built is
typ_1p20V_25C.

| corner | figure | value (at most 1) | worst |
|---|---|---|---|
| typ_1p20V_25C | `energy_excess` | 0.365 | sg13g2_buf_8 A to X rise_power at 0.4851 ns and 12.64 fF: 27.332 fJ written, 26.842 fJ direct |
| typ_1p20V_25C | `leakage_excess` | 0.0751 | sg13g2_a21oi_1 A1&!A2&!B1 reached from !A1: 78.969 pW written, 79.267 pW direct |

The energy gate ran 60 arc edges at five off-grid points of each of the 6 arc states and 42 hidden
power edges at three slews of each of the 7 hidden states. The worst point of every arc table lies
at the centre of the slew axis (0.4851 ns) or at the midpoint of its last interval (2.1963 ns),
with ratios from 0.10 to 0.37, the fall_power tables of a21oi_1 and both tables of buf_8 highest.
The written value is above the direct run at every one of those worst points. The hidden power
tables stay below 0.09.

The leakage gate reached each of the 10 states from each state that differs in one input, 26
histories in all. The slowest to settle was sg13g2_a21oi_1 !A1&!A2&!B1 reached from A1, whose
nodes came within 1 mV of the `.op` 171 us after the edge, in the 1 ms hold. The worst state
settled 8.78 us after its edge in the 10 us hold, so its 0.3 pW gap is creep left inside the 1 mV
band. The history of a floating net2 (A1&A2&B1 reached by B1 rising) is run on its own in
`tests/test_unseen_leakage.py`, where a 1 us hold misses and the settled hold agrees.

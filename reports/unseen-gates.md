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

## sg13g2_ebufn_2

Run: `python -m rejoule unseen energy --jobs 2 --cells sg13g2_ebufn_2` and the same with `leakage`,
on commit 641e50d, 2026-12-20, against the library built on its 13 x 18 axes, with the kit's
models (`.lib cornerMOSlv.lib mos_tt`, 25 C) and the kit's CDL netlist of the cell passed as
signoff passes its own (`SIGNOFF_HEADER`, `SIGNOFF_NETLIST`, typ_1p20V_25C) in a fresh folder.
These are the gates' own runs, not signoff's; in the CI run of commit 721c3da signoff ran both
benches over all five cells and both rows passed with the figures of the first four cells (0.3654
and 0.07511).
The same two commands over all five cells on commit c4c0947, with ebufn_2 still on the shared
10 x 10 axes, gave 0.3654 and 0.07511, as before ebufn_2 joined.

| figure | value (at most 1) | worst |
|---|---|---|
| `energy_excess` | 0.1831 | A to Z rise_power at 0.4851 ns and 23.25 fF (18.18 fF external): -0.0399 fJ written, -0.0765 fJ direct |
| `leakage_excess` | 7.089e-05 | A&TE_B reached from !TE_B: 178.833 pW written, 178.834 pW direct |

Each table of Z is probed on its own index, whose rise tables hold Z's rise capacitance and fall
tables its fall capacitance, and its direct run loads Z with the index value less that
capacitance. The TE_B groups take their rise and fall energies from the enable and the disable
edge of each state, and the group without `when` is held to the mean of the two states. Every
other table lies at or below 0.145 of the bound. In the leakage gate Z floats after every history
into TE_B high. The slowest, !A&TE_B reached from A, came within 1 mV of its `.op` 1.13 ms after
the edge, so it settled only in the 10 ms hold.

## sg13g2_dfrbp_1

Run: `make signoff` on commit 04e5b43, 2026-12-20 (`reports/library-signoff.md`), where both gates
ran as signoff `[[bench]]` commands over the six cells of the library. Both figures are those of
the five combinational cells, unchanged (0.3654 and 0.07511), and dfrbp_1 stays well inside them.

| figure | dfrbp_1's worst (at most 1) | where |
|---|---|---|
| `energy_excess` | 0.116 | CLK hidden rise_power at 0.4851 ns under D equal to Q (D&RESET_B&Q&!Q_N): 8.3675 fJ written, 8.3193 fJ direct, and three other CLK hidden groups within 0.001 of it |
| `energy_excess`, clock and reset arcs | 0.059 | RESET_B to Q under !CLK&D, fall_power at 0.4851 ns and 31.2 fF: 17.3614 fJ written, 17.3101 fJ direct |
| `leakage_excess` | 0.000128 | CLK&!D&!RESET_B&!Q&Q_N reached from !CLK: 453.529 pW written, 453.532 pW direct |

The energy gate judged 44 of dfrbp_1's tables at their off-grid points. An output's CLK group is
held to the direct run's share of the event, E(L) - E(L0)/2, with the other output at the first
index value, as the tables are written. The 12 tables written as zeros, because the related pin
never gives that edge (Q rising and Q_N falling from RESET_B, and CLK rising under D differing from
Q, whose energy is in the CLK to Q and Q_N tables), are named in the gate's lines and not probed.

The leakage gate reached each of the 12 states by an edge of each input pin that lands in it from a
state the flop can hold, 30 histories in all, each run from the `.op` of its first state with that
state's `.nodeset`. Where the edge lands there from either stored bit (RESET_B falling), the history
starts from the bit that the edge overwrites. The slowest, !CLK&D&!RESET_B&!Q&Q_N reached from CLK falling, settled 476 us
after the edge, in the 1 ms hold.

# Whole-design gates

Run: `make signoff` (`signoff run signoff/library.toml`) on commit caf73d3, 2026-12-21, whose
`chain` bench ran `python -m rejoule gate chain --jobs 1` with sign-off's typical models and
netlist against the eight-cell library; the mapped cell counts are from `make map` on the same
library.

## Mapping

| design | cells after `dfflibmap` and `abc -liberty` |
|---|---|
| `yosys/counter.v` (4-bit counter, active-low clear) | 11: 4 sg13g2_dfrbp_1, 3 sg13g2_xor2_1, 2 sg13g2_nand2_1, 2 sg13g2_inv_1 |
| `yosys/chain.v` (xor, mux and and-or-invert) | 7: 2 sg13g2_a21oi_1, 4 sg13g2_inv_1, 1 sg13g2_nand2_1 |

ABC folds the chain's xor and mux into and-or-invert gates, because y is low whenever a is high.
Neither design leaves a generic cell, and Yosys gives no warning.

## Chain energy and path delay

The chain's inputs move one at a time, every 2 ns, with a 0.0966 ns transition, and y carries
0.0234 pF. Over the 26.5 ns run the seven instances drew 204.6 fJ from their supplies, of which
0.9456 fJ is leakage and 142.7 fJ charges the nets (the written rise capacitance of the pins on
each net, and y's load, at every rising edge).

| figure | ngspice | OpenSTA | error | bound |
|---|---|---|---|---|
| internal energy over the vectors | 60.98 fJ | 58.9 fJ (report_power from the VCD) | 3.4% | 10% |
| b rising to y (a, c low, s, e high) | 271.8 ps | 274 ps | 0.8% | 10% |
| b falling to y | 300.2 ps | 308.5 ps | 2.8% | 10% |

The instances agree less closely one by one (inv_1 driving a21oi_1 B1 2.974 fJ against 1.494 fJ),
because the Miller charge that a driver delivers lands in the driver's supply in ngspice and in
the written input capacitance in OpenSTA. With the pin capacitance measured where nothing is
sensitised, as before commit caf73d3, the same chain read 73.25 fJ against 58.76 fJ, 19.8% apart, in a run of `python -m rejoule gate chain` under the kit's typical models on the working tree before that commit
(design review D3).

## Flop energy

The divide-by-two of sg13g2_dfrbp_1 is not a gate yet. A trial of its bench
(`python -m rejoule gate divider` under the kit's typical models, on commit caf73d3) reads 386.7 fJ
in ngspice against 310.6 fJ from OpenSTA over 8 clock cycles, 19.7% apart. The cause was not looked
into, and the gate stands in `signoff/pending`.

# Second opinions on the typical sample

The committed library `liberty/rejoule_sg13g2_typ_1p20V_25C.lib` of commit d081023 was read with
liberty-parser and compared with decks from `tests/cases/`, which carry their own netlist, sources
and measurement. The decks were run by hand with ngspice 45 (`PDK=ihp-sg13g2 ngspice -b DECK`) on
2026-12-20. The same comparisons run in `tests/test_settled_edges.py` and
`tests/test_default_group.py` against a fresh characterisation.

| figure | library | direct run | error | bound |
|---|---|---|---|---|
| a21oi_1 B1 hidden power when A1&A2, rise plus fall at 0.0186 ns | 0.7015 fJ | 0.7577 fJ (`second_settled_b1_a21oi_1.sp`) | -0.056 fJ | 0.2 fJ |
| the same, B1 rising | -0.4634 fJ | -0.4629 fJ | -0.0005 fJ | 0.2 fJ |
| the same, B1 falling | 1.1649 fJ | 1.2207 fJ | -0.056 fJ | 0.2 fJ |
| a21oi_1 B1 to Y fall_transition without `when`, interpolated at 1.8371 ns and 9.4 fF | 322.3 ps | 323.6 ps, state A1&!A2 (`second_b1_fall_a21oi_1.sp`) | -0.4% | 5% |

The settled-state deck starts each edge from the `.op` of its initial state and closes its window
at a fixed 5 ns after the edge, while the library's window closes about 1 ns after the nodes
settle. net2 still creeps in between, which accounts for the fall's 0.056 fJ.

In the direct runs at 1.8371 ns and 9.4 fF, the states A1&!A2 and !A1&!A2 fall in 297.2 and
297.1 ps with transitions of 323.6 and 291.4 ps, and !A1&A2 in 292.9 ps with 294.8 ps. The group
without `when` takes the largest transition of the states, so it follows A1&!A2 there.

The committed library holds no `nan` and no `inf`.

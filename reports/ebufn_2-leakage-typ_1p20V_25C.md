# Leakage of sg13g2_ebufn_2 with its output disabled, at typ_1p20V_25C

Run: `python -m rejoule held-leakage --corner typ_1p20V_25C --cell sg13g2_ebufn_2 --report reports/ebufn_2-leakage-typ_1p20V_25C.md` on commit 3a10241, 2026-12-20. The figures are the characterisation's own .op runs, read from its cell record.

The written leakage_power of a state that disables an output is the cell alone, with the
output floating at its .op level. Beside it stand the same state with the output held at
either rail by another driver of its net: the power the cell's supply and its high inputs
deliver, and the current the holding source delivers into the output.

| state | output | floating, written (pW) | held low (pW) | current into the output, low (pA) | held high (pW) | current into the output, high (pA) |
|---|---|---|---|---|---|---|
| !A&TE_B | Z | 129.23 | 185.05 | -66.36 | 105.42 | 28.54 |
| A&TE_B | Z | 178.83 | 233.20 | -76.59 | 141.10 | 42.85 |

# ra_core: amplifier loads at hot, low supply

## What failed
`make crossings` found the residue amplifier's gain at 3.2 (ss, 1.08 V, 105 C), 2.0 (ff, 1.08 V, 105 C) and 26.3 (ff, 1.32 V,
-40 C), against 13 to 24 (doc/notes/crossings.md). With the bias change of commit 96efed9 the same cases gave 3.19, 2.54 and
26.28.

## Cause
At 105 C and 1.08 V the diode-connected PMOS loads (0.25 um x 1 um) and the header leave the outputs near 0.35 V, and the
input pair's common source sits near 0.30 V, so the pair works in triode (doc/notes/crossings.md).

## What we tried
We copied the `ra_gain` decks of `signoff sim signoff/adc.toml ra_gain` at slow and fast (extracted layout of 96efed9), set
`.temp` or `.param vdd` for each crossing, and edited the load and header sizes in the extracted netlist. The wiring is
therefore that of the drawn sizes, and no variant was drawn. The gains below come from `benches/ra_post.py ra_gain`.

| Variant | Header | Diode loads | Cross pair | ss, 1.08 V, 105 C | ff, 1.08 V, 105 C | ff, 1.32 V, -40 C | typ |
|---|---|---|---|---|---|---|---|
| drawn | 1 / 0.5 | 0.25 / 1 | 0.33 / 1 | 3.19 | 2.54 | 26.28 | 17.07 |
| A | 1 / 0.5 | 0.5 / 0.5 | 0.66 / 0.5 | 15.07 | | | 23.80 |
| B | 1 / 0.5 | 0.5 / 1 | 0.66 / 1 | 11.62 | 12.61 | 29.54 | 19.85 |
| C | 1 / 0.5 | 0.5 / 1 | 0.6 / 1 | 10.09 | | 24.94 | |
| D | 1 / 0.5 | 0.5 / 0.5 | 0.6 / 0.5 | 12.50 | | 27.30 | |
| E | 4 / 0.5 | 0.25 / 1 | 0.33 / 1 | 6.68 | | 26.90 | |
| G | 4 / 0.5 | 0.5 / 1 | 0.55 / 1 | 10.04 | | 21.79 | |
| H | 4 / 0.5 | 0.5 / 0.5 | 0.4 / 0.5 | 7.03 | | 12.44 | |
| I | 4 / 0.5 | 0.5 / 0.5 | 0.5 / 0.5 | 9.61 | | 18.86 | |

Sizes are W / L in um. Wider or shorter loads lift the gain at hot, low supply from 3.2 to 10 to 15, and a wider header adds
a little. In every variant with wider loads, however, the gain at ff, 1.32 V, -40 C is 2.2 to 2.5 times the gain at ss,
1.08 V, 105 C, while 13 to 24 allows 1.85. Variant B also left 6.3 mV of swing memory at ff, 1.08 V, 105 C. Lowering the
cross pair's ratio from 1.32 to 1.2 (B to C) lowered the gain at both crossings alike, by 13 and 16 %. Only well below 1 does
the spread close: with the cross pair at 0.8 times the diodes (H) the cold case is 1.77 times the hot one, but both gains sit
near half of what the row needs.

## Status
Not mended. Load and header sizes alone can't hold 13 to 24 at both crossings, so the amplifier is unchanged and the rows stay
in `signoff/pending`. A mend along the lines of H would also need about twice the gain at every corner, which means more gm
for the same output capacitance. More tail current is ruled out by the energy row at typ (1.46 pJ against 1.5 pJ), and a
smaller C_RES changes the integrator's share ratio, so either is a change of the loop and not of the amplifier alone.

# Top-plate leak at low input common mode

At an input common mode of 0.45 V and 0.9 of full scale, the split step drives one top plate to about 1.065 V. At fast
transistors, 105 C and a 1.08 V supply, the open PMOS top-plate switch (8 um x 0.13 um) then leaks about 19 nA from that
plate to V_CMT. The `dac` bench at the crossing corner `fast_hot_low_cm045_fs09` of `benches/crossings.toml` (schematic)
gave `hold_leak_lsb` = 0.32: the drift of the sampled differential over the 62.5 ns before the MSB step, against the
0.1 LSB that this case allows.

Stacking two 12 um PMOS left the drift at 0.33 LSB. A longer, narrower PMOS cut it, and the slow corner's top-plate
settling set how far (same bench, schematic):

| PMOS switch | drift at the crossing, LSB | track error at slow, mV |
|---|---|---|
| 8 um x 0.13 um (first cut) | 0.32 | 0.00002 |
| 8 um x 0.25 um | 0.108 | 0.00005 |
| 5 um x 0.25 um (chosen) | 0.076 | -0.028 |
| 4 um x 0.25 um | 0.066 | -0.150 |
| 3 um x 0.3 um | 0.050 | -1.00 |

We took 5 um x 0.25 um. With it the `dac` bench gives a settling time of 3.47, 4.30 and 2.53 ns at typ, slow and fast, and
a drift of 0.076 LSB at the crossing.

The figures above were taken with the bench's old next-stage load, a 2 um x 0.26 um NMOS gate per side standing in for the
comparator. The bench now loads the top plates with the comparator cell itself in its reset phase and with the residue
amplifier's input gates clamped as in the comparisons. With that load, at the same crossing, the first cut's 8 um x 0.13 um
PMOS drifts 0.101 LSB and the 5 um x 0.25 um PMOS 0.006 LSB, and alpha is 0.90 at typ instead of 0.96, because the
comparator's main pair is now 37.5 um x 1 um.

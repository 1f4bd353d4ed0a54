# ra_core: bias start-up on the extracted core

## What failed
With the drawn core extracted (capacitance only), `bias_start` settled in 366, 507 and 341 ns at typ, slow and fast (`signoff
sim signoff/adc.toml bias_start`), against the specification's 500 ns, and in 574 ns at ss, 1.08 V, 105 C (the slow deck of
the same run with `.temp 105`). `make crossings` had given 573 ns at that corner.

The extracted wiring was not the main cause. The same bench on the schematic without wire loads (`--schematic`, slow) gave
480 ns, so the wiring added only 27 ns at slow.

## Cause
We saved vb, vbp, pg, nb, stv and stc in a copy of the slow deck and followed the start-up node by node.

- The follower charges C_B while the core starts. Its sense device sat on vbp, which stands above V_B by the drop across the
  hold switch (0.5 um NMOS), and its pull-up was a fixed 0.33 uA at slow (from the transient of `ra_bias` alone below)
  against a sense of a quarter of the diode. The follower let go between 130 and 230 ns after `bias_en`, as V_B went from
  16 % to 4.3 % short of its final value.
- From there the V_B diode alone charges C_B. Near the end V_B rose at 30 uV/ns with vbp 0.8 mV above V_B and 1.4 mV below its
  final value, which gives a switch resistance of about 13 kOhm and a diode 1/gm of about 22 kOhm. The time constant
  C_B (1/gm + R) was 73 ns, and the last 4.3 % took the remaining 280 ns.
- At 105 C the fixed pull-up gives only 0.21 uA while the core current rises from 1.08 to 1.72 uA. The follower's gate rose
  slowly, peaked at 0.64 V and let go with V_B 30 to 16 % short. The core start-up also releases at 22 % of the final current
  there, and the core took about 200 ns to settle.

## Fix
- The follower's pull-up `Xvw` is now a copy of the PMOS mirror at a quarter (0.7 um x 5.6 um, gate on pg), and its sense `Xvs`
  is four fingers of the diode's 0.6 um x 4 um unit. It lets go where the sense carries 1.6 times the pull-up, about half of
  nUT below the final vbp, and the ratio holds at every corner because both sides follow the core current.
- The hold switch is 1 um wide on both sides (`Xhn`, `Xhp`, was 0.5 um), which halves its resistance. The matched PMOS keeps the
  hold step at fast at -0.23 mV (ra_gain, extracted, fast).

Keeping the sense on vbp matters. With the sense moved to V_B the follower drove C_B at up to 40 uA at fast before its gate
could slew down, and V_B overshot by 10 to 26 % in trial runs on the edited extracted netlist.

The first layout of this fix settled in 404 ns at slow (extracted), because V_B overshot by 0.101 %. The follower gate stv ran
beside the mirror gate pg with 5.5 fF between them, and the 1 V fall of stv at release pulled pg down by about 4 mV, so the
core current stood a few percent high for 200 ns. Without that one capacitor in the extracted netlist the same deck settled in
361 ns. The layout now keeps pg, stv and the start-up sense stc on spaced tracks, which leaves 1.4 fF from pg to stv and
0.6 fF from pg to stc.

## Results
The runs below are `signoff sim signoff/adc.toml bias_start` on the extracted layout, before at commit 455e3f8 and after at
96efed9. The crossing is the slow deck of each run with `.temp 105` (ss, 1.08 V, 105 C, wcs passives), run by ngspice and
`benches/ra_post.py`.

| Corner | Before, ns | After, ns |
|---|---|---|
| typ | 366 | 322 |
| slow | 507 | 314 |
| fast | 341 | 193 |
| ss, 1.08 V, 105 C | 574 | 471 |

At slow the diode's tail now has a time constant of 49 ns, against 73 ns before, and V_B is 3.0 % short 150 ns after `bias_en`.

The slow and crossing cases are now set by the core start-up. A transient of `ra_bias` alone on the schematic, with the enables
held high for 3 us, puts the kick's threshold at 22 % of the final core current at ss, 1.08 V, 105 C and at 86 % at ff,
1.32 V, -40 C. A stronger kick would not release at the cold fast crossing, so the kick is unchanged.

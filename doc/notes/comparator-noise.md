# Comparator: noise over 300 uV and a noise estimate that meant nothing

## What we saw

The first sizing (main pair 4.5 um by 0.3 um, tail 4 um by 0.13 um, no load capacitors) decided in
0.3 ns at fast and its estimated input noise was 410 uV at typ and 550 uV at fast, against 300 uV.

Our first estimate took `.noise` at the latch's metastable point with clk held high. There the input pairs
sat in deep triode (drain 1 to 40 mV above the tail), so the estimate described a resistor network, not a
comparator that integrates.

## Cause

The noise of a StrongARM is set by how long the input pairs integrate onto the latch outputs, roughly
v^2 = S_in / (2 T), and by their gm/I. With a strong tail, narrow pairs in strong inversion at fast
(gm/I near 3 /V) and about 10 fF on each output, T was 0.06 to 0.15 ns.

## Fix

- The tail is now 0.5 um by 0.5 um, which limits the current at fast, and the pairs are wide
  (15 um and 8 um, l = 0.3 um), so they stay in weak or moderate inversion.
- Each latch output carries a 55 fF cap_cmim, so T is 1.0 to 2.0 ns across the corners.
- The noise estimate now uses the integration-phase operating point: the bench holds both latch outputs
  at vdd through 1 Ohm in the noise run only, senses the differential current, integrates the
  input-referred density from 1 kHz to 1/(2 T), and takes T from the transient as the time from the
  internal clock edge until the first output has fallen 0.3 V.

The estimate is now 141, 184 and 239 uV at slow, typ and fast. Decisions take 5.5 ns at slow, inside the
15 ns budget.

The tail and the output loads changed when each pair got its own sink. The figures of the present design are in
`comparator-common-mode.md`.

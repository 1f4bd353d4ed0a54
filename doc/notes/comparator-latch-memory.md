# Comparator: 1 mV decision lost to the output latch

## What we saw

In the first cut the StrongARM outputs drove the upper NMOS of each NAND in the SR latch. At fast, with
+1 mV at the main input and out starting at 0, the latch output on the inn side fell first and out stayed
at 0. The decision went with the stored state, not with the input.

## Cause

On the upper NMOS of a NAND the channel under the gate exists or not depending on the other input, which
is the stored state. By our estimate the two StrongARM outputs saw gate loads that differed by up to 0.7
fF out of roughly 5 fF, and at fast the whole decision took 0.3 ns, so that imbalance outweighed 1 mV.

## Fix

The StrongARM outputs now drive the lower NMOS of each NAND, whose source is at vss and whose channel is
present whenever its own gate is high, so both sides see the same load whatever is stored. With this
change alone, still at the first sizing, +1 mV and -1 mV after opposite decisions were decided correctly
at typ, slow and fast. The final design (slower integration, see the note on comparator noise) also
decides 1 mV correctly after a 0.9 V input of the other sign at every corner (`wrong_decisions = 0`).

## Smaller output loads

With separate tail sinks the StrongARM outputs carry 26 fF instead of 55 fF, to keep the decision fast
at the lower tail current. The SR latch's load on them again depended on the stored state, and the
`comparator` bench at slow (schematic, no mismatch) read an offset of −0.78 mV, with 3 µm loads even
four wrong decisions. Taking the SR latch off the outputs in a separate deck removed the offset, which
showed that the stored state was the cause.

The outputs now drive one inverter each, whose input charge follows only its own input. The
inverters drive a NOR latch and the freeze of the auxiliary pair. The same bench then read an offset
of 0 mV at slow (within its 24 µV step) and no wrong decisions.

# ra_core: energy per conversion

## What failed
The first complete `ra_gain` run printed 1.56 pJ per conversion at typ, against the 1.5 pJ row.

## Cause
About 0.45 pJ of each conversion went to circuits that run all the time: two clock-loss timers of about 140 nA each, clock
inverters with large gates, and a 2 uA sense branch in the C_B fast charge that ran through the whole 687 ns refresh.

## Fix
The timer current and capacitor were halved together (same timeout), the clock inverters were made minimum size, and the sense
branch was cut to about 0.4 uA. The energy is 1.13 pJ at typ, of which the amplifier itself is about 0.35 pJ and the amortized
refresh about 0.45 pJ.

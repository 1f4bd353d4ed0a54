# ra_core layout: energy of the switched wiring

## What failed
The first extracted `ra_gain` run at typ printed 7.66 pJ per conversion, against 1.09 pJ on the schematic with its estimated wire
loads. After the trunks moved next to their devices it was still 2.07 pJ.

## Cause
The clock-loss buffers switch their outputs (c1, c2) on every clock edge, 32 times per conversion, and the control gates switch the
amplifier's enable and clamp nets once per conversion. With one trunk column at the edge c1 and c2 carried about 100 fF each. With
local trunks they still carried 14 fF and 12 fF, because all the logic stood in one long pair of rows with deep channels, far from
the amplifier, and the trunk of c1 spanned 48 um. The timers' drain nodes, which their 70 nA sources charge on every clock, carried
15 fF each.

## Fix
The logic moved next to the amplifier and was split into two shorter pairs of rows, one for the trip latch and the control gating
and one for the clock-loss detector. The timers' drains now face the detector, and the nets that switch on every clock keep wider
spaces and the tracks next to their rows. c1 and c2 now carry 5.7 fF and 3.9 fF and the timer drains 4 fF to 6 fF. The energy
figures on the extracted layout are listed in doc/ra_core.md.

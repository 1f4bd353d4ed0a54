# ra_core: gain below target from top-plate feedback

## What failed
With a 16 um x 1 um input pair and a dc gain near 40, the full `ra_gain` bench gave 16.0 at typ and 14.0 at slow, although a hand
estimate from gm, C_RES and the output parasitics predicted about 21.

## Cause
The top plates are the RA inputs and are themselves floating on about 1 pF. The gate-drain overlap of the wide input devices fed the
output swing back onto the top plates: during the 62.5 ns the differential input fell from 7.34 mV to 6.08 mV, which is 17 %.
The input pair's drain junction also added about 5 fF to each output node.

## Fix
The input pair is now 8 um x 0.5 um in two fingers, which halves both the overlap and the drain junction. The shorter device has a
lower output resistance, so the cross-coupled PMOS was widened from 0.30 to 0.33 um to bring the dc gain back, and the tail was
raised to 1.15 times the bias diode. The gain is 18.7 at typ, 18.3 at slow and 17.5 at fast. The feedback still depends on the
top-plate capacitance of the real DAC, so the converter runs must use the measured gain and not the nominal one.

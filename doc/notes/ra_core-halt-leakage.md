# ra_core: halted current of the bias at fast

## What failed
The first `ra_halt` run at fast (ff, 1.32 V, 105 C) printed 1438 nA at every stop point, against the 100 nA row.

## Cause
The bias is switched off by pulling the PMOS mirror gate (pg) to vdd. The K = 8 device of the constant-gm core is long
(16 um x 1 um, eight times) and long NMOS devices in this kit have a low threshold, so at 105 C it leaked 1.4 uA from pg through
the rppd resistor with its gate at 0 V.

## Fix
A minimum-length NMOS switch, on only while the bias is enabled, now sits between pg and the drain of the K-times device. With the
switch open the path leaks through a minimum-length device instead. The halted current is 41 nA at fast, most of it spread over
the logic gates and the clock-loss detector.

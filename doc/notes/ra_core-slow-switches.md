# ra_core: switches on 0.6 V nodes at the slow corner

## What failed
At slow (ss, 1.08 V, -40 C) the first `ra_gain` run printed a swing memory of 22 mV and a gain of 12.8. The two zero-residue conversions
after +0.445 V and -0.445 V top-plate swings did not agree, and C_RES was not cleared between conversions (0.612 V against 0.598 V on
resp and resn after a full reset phase).

## Cause
The clamps and the C_RES reset switches were minimum-length NMOS with their gate at vdd and their source near V_CMT. At slow a
minimum-length NMOS has a threshold near 0.55 V with that body bias, so with 0.48 V of gate drive it sits at about 3.5 MOhm per um.
The RA's internal nodes were left where the comparisons had pushed them, and C_RES kept part of the previous result.

## Fix
Every switch that works near 0.6 V now uses L = 0.5 um, whose threshold is about 0.2 V lower in this kit (45 kOhm per um at slow).
The output transmission gates got the same NMOS, with the minimum-length PMOS kept for the fast corner where the output common mode
is high. The off state is unaffected, because these gates sit 0.6 V below their channel when open. The swing memory is now below 0.01 mV
at slow.

The testbench's own top-plate switch had the same weakness; it is now a transmission gate with a 4 um PMOS.

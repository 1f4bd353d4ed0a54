# CPU time of the whole-converter run

The first whole-converter record with every block on transistors took 1396 s of CPU for 18 conversions at typ, 77.5 s per
conversion, against the plan's 15 to 60 s. The sign-off options (gear, reltol 1e-4) suit the block benches, but over about 380
MOSFETs and 18 us they made the run about 89,000 time points long.

The whole-converter decks (`converter` and `adc_static`) now set ngspice's default relative tolerance, 1e-3, after the sign-off
header. On a 3-conversion cut of the same deck this took the CPU time from 216 s to 126 s (from 72 to 41 s per conversion). The
block benches keep 1e-4.

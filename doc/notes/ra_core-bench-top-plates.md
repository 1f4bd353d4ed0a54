# ra_core: testbench top plates

## What failed
The first 30-sample mismatch run of `ra_gain` at slow printed a refresh-against-next gain difference of up to 0.88 %, and the swing
memory at fast was 2.0 mV. Neither came from the amplifier.

## Cause
- The top-plate reset of the testbench was driven like `sample_top`, low through reset. The top plates floated there, and at slow
  the first reset in the refresh conversion did not bring them back to V_CMT, so the refresh conversion fired a residue between
  3.2 and 8.7 mV depending on the sample.
- At fast the testbench's top-plate switch leaked while the plates sat at 0.155 V and 1.045 V. Without the amplifier the same swings
  left 17 uV per sign on the top plates.

## Fix
The testbench now holds the top plates at V_CMT through reset, and its NMOS top switch was cut to 0.5 um (the 4 um PMOS carries the
reset at slow). The refresh-against-next difference is within 0.005 % over the 30 samples. At fast 13.6 uV per sign remains from the
PMOS switch, which is 0.49 mV of the 0.61 mV swing memory printed there.

# The model's block runs and ngspice's shortest steps

## Failure

In the clean-clone `.ci/run` of c0cfbdd, the `model` bench failed at fast (and at ff, 1.32 V, 105 C of `sndr_range`, the
same corner): its short RA run at an input common mode of 0.45 V wrote a table whose time column repeated 3.09375000e-06
three times, and `read_table` refused it ("time is not increasing"). With no block parameters, `sndr`, `sndr_range` and the
three `loop_coefficient` rows had no value at fast, and the run ended in SIGNOFF FAIL.

## Cause

At the clock edge at 3.09375 us ngspice cut its step to about 1 fs (1.05, 2.09, 4.19 fs, doubling from there). The block
runs write their own `.spiceinit` (`benches/spice_run.py`), which did not set `numdgt`, so wrdata printed nine significant
digits, 1e-14 s at that time, and three of the points printed alike. The sign-off's own runs set `numdgt=10`. This run's
operating point converged directly, where before the amplifier's tied nodes were parked (`ra_core-park.md`) the block runs
took ngspice's transient fallback; whether that is why the step fell this short only now was not looked into.

## Fix

The block runs set `numdgt=15`. The same deck, rerun by hand from that run's folder with it, wrote 3592 points in strictly
rising time. `tests/test_model_blocks.py` runs a deck with two breakpoints 1 fs apart and reads its table back.

## The amplifier benches

A copy of `ra_gain` run by hand with the kit's own `.spiceinit` (ff, 1.32 V, -40 C, clock at 15.76 MHz) wrote two equal
times in its table, and `ra_post.py` stopped on it. The sign-off's runs set ten digits, which kept those steps apart so far.
`ra_gain`, `bias_start` and `ra_halt` write raw time points, so each deck now sets `numdgt=15` before wrdata itself.

# ra_core: clock-loss trip released with the clock

## What failed

The clock-loss detector turned the RA and the bias off and opened the hold switch after about 1 us without a clock edge, but it
released as soon as the clock came back. A clock stopped in slot 9 of a refresh conversion and resumed 5 us later left `bias_en`
and `bias_hold` high for less than 100 ns more. The bias restarted from zero in that time, the hold switch closed onto it, and C_B
kept the result for the next 16 conversions while `code_valid` marked every code good. The logic never knew that the clock had
stopped.

The whole-converter decks also hold the clock low at the operating point, so the detector trips at t = 0.

## Cause

The trip lived only in the detector's timers, and every clock edge resets a timer. Nothing kept the trip once the timers had
let go, and nothing reported it to the logic.

## Fix

- `ra_core` latches the trip in a set-dominant latch of two NOR gates, reports it on `clock_lost` and keeps the RA off, the hold
  switch open and the bias off until the logic raises `lost_clear`. A `lost_clear` that comes while the clock is still missing
  leaves the latch set.
- `nssar_ctrl` takes `clock_lost` through two flops on `clk`. When it sees a trip, it resets its own state for one clock, as after
  `rst_n`, and raises `lost_clear` for three clocks. The next conversion is a refresh, the integrator is cleared until the first
  share, and `code_valid` stays low until the third conversion after the restart. `lost_clear` is also high through reset and for
  three clocks after it, which releases the trip from the operating point.
- The RA decks start from a latched trip and pulse `lost_clear` before the first refresh. `ra_restart` checks both restarts.

## Result

In `ra_restart` (schematic), the gain in the regular conversions after each restart is within 0.0035 % (typ), 0.0081 % (slow) and
0.0017 % (fast) of the undisturbed run, the held V_B within 0.003 mV, and no code was marked valid before the third conversion
after either restart. The detector tripped 943 ns (typ), 1282 ns (slow) and 722 to 735 ns (fast) after the clock stopped.

In a copy of the `converter` deck at typ (schematic, in the run folder) with the clock stopped for 5 us in slot 9 of the third
conversion, `clock_lost` rose 0.97 us after the stop, the logic raised `lost_clear` on the third rising clock edge after the
clock returned, the refresh began two edges later, and the first valid code came in the third conversion after it.

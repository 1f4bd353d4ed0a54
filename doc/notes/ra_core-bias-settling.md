# ra_core: bias start-up and settling of C_B

## What failed
Three versions of the bias missed or nearly missed the 500 ns settling row in `bias_start`.

- The first start-up pulled the PMOS mirror gate low until V_B crossed a threshold. Closing the hold switch onto the empty 2 pF
  pulled V_B down again, which restarted the kick and disturbed the core. V_B overshot by 13 % and settled in 516 to 557 ns.
- A source follower was added to charge C_B directly. Its sense pull-up was stronger than the sense device could sink at V_B, so the
  follower stayed on and set V_B itself (0.286 V instead of 0.272 V at typ).
- With the core start-up released too early (0.25 uA threshold) the core crawled to its operating point at slow, and V_B took
  548 ns.

## Fix
The core start-up now senses the mirror current with a copy of the PMOS mirror and injects into the diode node only while that copy
carries less than about 0.6 uA. C_B is charged by a follower that lets go near 90 % of V_B, sized so that its pull-up stays well
below what the sense device sinks at V_B at every corner. The V_B diode was widened to 12 um x 4 um for more gm. Settling is
307 ns at typ, 201 ns at slow and 279 ns at fast.

# Comparator bench: apparent offset from the time step, and the input switches

## What we saw

- With a 0.2 ns time step the threshold search found an offset of -0.88 mV at fast in a circuit without
  mismatch. With 0.05 ns it found -5 uV, and with 0.02 ns -53 uV.
- After we let the inputs float during the decision, the noise run returned 6e8 uV, and one search
  run at fast stopped with 'timestep too small' at the clk node.

## Cause

- The decision on a sub-millivolt input depends on the first few hundred picoseconds of integration, and
  a coarse step integrates the two sides unequally.
- ngspice carries a voltage-controlled switch into `.noise` as open, so the input sources were cut off.
  The open resistance of 1e15 Ohm against 1 Ohm on made the matrix ill-conditioned.

## Fix

- Every search step and the decision sequence run with a 0.05 ns maximum step. The remaining numerical
  scatter is about 50 uV on a threshold and 0.5% on k (0.5486 to 0.5513 at fast for 0.01 to 0.05 ns).
- The switches open at 1e12 Ohm, and 1 Ohm resistors that exist only in the noise run bypass them.

# Integrator bench: kickback read as common-mode error and as leakage

## What we saw

The first bench took the worst common mode over the whole comparison window and read 9.2 mV. It also
read the leakage across the nine comparisons and found 0.25 mV/us at typ.

## Cause

The comparator's auxiliary pair kicks the integrator nodes by about -11.6 mV common mode and -2.3 mV
differential while it decides, and the charge comes back in its reset phase. The first comparison after
the long reset between conversions also leaves a small step (below 0.1 mV), because the tail node
starts from a different voltage then.

## Fix

The common mode is now read 0.5 ns before each clock edge of the last five conversions, when the previous
kick has settled, since that is the state the comparator integrates. The leakage is read from before the
second comparison to the end of slot 11, both in settled reset phases, and the first-comparison step is
printed on its own (`first_step_mv`) so that the model can carry it.

# Comparator: kickback of the auxiliary pair onto the integrator

## What we saw

With a separate sink for each pair, the `comparator` bench read the integrator's common mode moving
much further during a decision than with the first cut (`kick_cm_mv`, the largest change from just
before the clock edge to just before it falls, with the integrator capacitors floating):

| Schematic | Corner | `kick_cm_mv` |
|---|---|---|
| First cut, shared tail | typ / slow / fast | 13.6 / 9.7 / 18.9 |
| Separate sinks, auxiliary pair 10 µm by 1 µm | slow | 27.0 |
| Same, auxiliary pair 20 µm by 1 µm, frozen after the decision | slow | 23.9 |
| Same, auxiliary pair 10 µm by 1 µm, frozen after the decision | slow | 15.4 |

## Cause

The charge comes from the auxiliary pair's channel. During integration the StrongARM's internal nodes
fall to about 0.2 V, close to the pair's source, so the pair works in triode. After the decision the
current sink keeps pulling its drains and source down to vss over some 20 ns, with the gates at
0.6 V, and the channel forms under the whole gate. The charge scales with W L. The first cut's pair
was 8 µm by 0.3 µm, but with its own saturated sink the pair must carry its current with no more than
about 0.39 V between gate and source at slow, which takes a low current density and so a large area.

## Fix

- Once either latch output falls, the pair is cut from the latch by two NMOS switches in its drains,
  and its sink is switched off, so its channel stays as it was at the decision. A NOR of the two
  buffered latch outputs drives both.
- The pair was shrunk to 7 µm by 1 µm and runs at about three times the main pair's current density.
  Its sink then still has 0.1 V of margin at slow with the integrator at V_CMT − 10 mV.

The final `kick_cm_mv` is 9.8, 8.1 and 12.4 mV at typ, slow and fast (see the note on the
comparator's common mode), below the first cut's at every corner. The differential part stays below
0.001 mV without mismatch, as before.

## Effect on the integrator bench

The `integrator` bench (schematic), which clocks the comparator on the held integrator, with the
first cut and with the present comparator:

| Figure | typ | slow | fast |
|---|---|---|---|
| `cm_error_mv`, first cut | 2.35 | 2.72 | 2.82 |
| `cm_error_mv`, present | 2.50 | 2.48 | 2.87 |
| `leak_mv_per_us`, first cut | 0.015 | 0.025 | 0.101 |
| `leak_mv_per_us`, present | 0.007 | 0.070 | 0.050 |
| `first_step_mv`, first cut | −0.004 | 0.066 | −0.009 |
| `first_step_mv`, present | −0.010 | 0.192 | 0.104 |

The step left by the first comparison after the long reset between conversions has grown to 0.19 mV
at slow, with 81 mV held on the integrator. In the long reset the auxiliary pair's floating source
creeps up to 0.45 V and its drains to 0.70 to 0.72 V, against 0.38 V and 0.64 to 0.66 V after the
short reset between comparisons. With unequal gates the two halves of the pair then hold different
channel charge in the two states. Resetting the drains to vdd as well brought the step only to
0.18 mV (slow, a trial schematic), so it was left out. The model has to carry the step, as before.


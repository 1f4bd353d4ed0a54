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

The final figures are in the note on the comparator's common mode. They are below the first cut's at
every corner. The differential part stays below 0.001 mV without mismatch, as before.

# ra_core layout: wiring load on the amplifier outputs

## What failed
The first extracted `ra_gain` runs at typ and slow gave a gain of 11.01 and 9.87, below the specification's 13. The layout was
the first routed version of `layout/ra_core.py`, and the bench was the one later taken from the restart branch, with the
integrator's schematic as the load.

## Cause
Every net ran on its tracks to one column of Metal4 trunks at the right edge of the cell. The amplifier outputs each carried 61 fF
of wiring, 27 fF of it between outp and outn, against about 2 fF in the schematic's estimate. The stage integrates onto C_RES and
these parasitics, so the gain fell with the added load.

## Fix
Each trunk now stands in the free Metal4 column nearest its own devices. The amplifier nets keep wider spaces on their tracks and
6 um to other trunks, and take the tracks next to their rows. The outputs now carry about 13 fF each, and the gain on the extracted
layout is listed in doc/ra_core.md.

# ra_core layout: top-plate tab of the MIM capacitors

## What failed
The first two DRC runs of `layout/ra_core.py` reported four TM1.a hits (1.64 um minimum TopMetal1 width) on the MIM capacitors.

## Cause
The TopMetal1 tab that takes each top plate out to its TopVia1 was placed from the capacitor size with a fixed inset, first 15 nm
short of the plate's edge and then at the inset of the 5.77 um capacitor. A sliver of a few nm was left between the tab and the edge
of the plate.

## Fix
The tab's outer edge is now taken from the PCell's own TopMetal1 box, so it lies flush with the plate.

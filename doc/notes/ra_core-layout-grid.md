# ra_core layout: coordinates off the 5 nm grid

## What failed
The first DRC run of `layout/ra_core.py` reported 586 off-grid hits on Metal3, Via3, Metal4 and its pin, and with them M4.a, M4.c and
V3.a hits at the same places.

## Cause
The Metal4 trunks were spaced at 1.25 times the 0.41 um track pitch (0.5125 um), and each row was shifted by the difference of two
widths, which carried float residue. The width and enclosure hits were the same shapes seen after rounding.

## Fix
Every device position, row shift and row height is rounded to 5 nm, and the trunks are spaced at 0.5 um. All grid, width and
enclosure hits went away in the next run.

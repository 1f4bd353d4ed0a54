# ra_core layout: Metal1 area at the drain and source vias

## What failed
The first DRC run of `layout/ra_core.py` (`signoff run signoff/ra_core.toml --only drc`) reported 94 hits of M1.d, the 0.09 um²
minimum Metal1 area.

## Cause
Each drain and source strip takes its Via1 on a Metal1 patch of 0.21 um x 0.29 um, the least that encloses the via. On the narrow
devices (0.15 um to 0.25 um wide) the PCell's strip is only 0.26 um tall, so strip and patch together stay near 0.06 um².

## Fix
The patch is now 0.44 um tall (0.092 um²) and reaches further down than up, so it stays 0.18 um clear of the gate contact's Metal1
above a short device. The next DRC run had no M1.d hit.

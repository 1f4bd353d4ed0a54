# ra_core: LVS and the estimated wire loads

## What failed
The first LVS run on the drawn core (`signoff run signoff/ra_core.toml --only lvs`) failed before matching, because the schematic
held ideal elements: the `cparasitic` wire loads in `ra_amp`, `ra_bias` and the top.

## Cause
The loads stood in for wiring while the core had no layout. An ideal capacitor can't be drawn, so the schematic can't match any layout
while they are there.

## Fix
The wire loads were removed from `analog/ra_core.sp`, because the extracted netlist now carries the real wiring. LVS then matched
160 devices and 14 ports.

# ra_core layout: short port trunks

## What failed
The first DRC run of `layout/ra_core.py` reported three M4.d hits (0.144 um² minimum Metal4 area) in the column of trunks.

## Cause
Every port gets a Metal4 trunk for its label, and a port that reaches only one channel had a trunk of 0.3 um by 0.2 um.

## Fix
Each trunk now runs 0.8 um past its highest track, and the label sits there.

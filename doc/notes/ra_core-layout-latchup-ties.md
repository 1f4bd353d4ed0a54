# ra_core layout: well ties along long PMOS

## What failed
The first DRC run of `layout/ra_core.py` reported ten LU.a hits: P+ active more than 20 um from an N-well tie. They sat in the middle
of the two 80 um timer devices of the clock-loss detector (Xhw, Xlw) and in the middle of the longer PMOS rows.

## Cause
Each row had ties only at its ends. The timers are 80 um long, the bias PMOS row (mirrors, start-up, the 14 um Xvw) is 56 um and
the logic PMOS row 52 um.

## Fix
A device over 30 um long gets ties below it every 30 um, starting 20 um from its end, and the bias PMOS row and the logic rows got a
tie between groups. The pSD of a PMOS row is now drawn per group between ties, so it never covers a tie.

# ra_core layout: generated buried layer under a wide well

## What failed
After the ties under the timer devices were added, DRC (`signoff run signoff/ra_core.toml --only drc`) reported eight NBL.a hits
(1.0 um minimum nBuLay width) at the corners of the end ties of both timer rows.

## Cause
The well of a row was drawn as one rectangle around all its devices and ties. With ties 2 um below the device it was 3.5 um tall, and
the kit's deck generates nBuLay inside any well more than 3 um across. That strip merged with the tie's own nBuLay into a shape with
corners narrower than 1 um.

## Fix
The row well stays a narrow band around the devices and the end ties, and each tie below a device hangs on its own well tab that
only touches the band. No part of the well is 3 um across, so no nBuLay is generated. DRC was clean afterwards.

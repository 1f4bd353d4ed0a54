# Sampler: boost capacitor bottom plate driven below vss

## What we saw

In the first cut the bottom plate of the boost capacitor was grounded by an NMOS on the buffered inverse of
track, and the start device fired one inverter later. An oxide check over the transient at fast (1.32 V,
105 C) showed the bottom plate diving to -0.55 V at the start of every track window, which put 1.85 V across
the start device's gate oxide and forward-biased the junctions on that node. At slow the dive was -0.59 V.

## Cause

Boot takes its charge (about 45 fF times vdd) from the boost capacitor. With the ground switch already off
and the input switch not yet on, the bottom plate had nothing but the capacitor on it, so it followed the
top plate down until the junctions clamped it.

## What did not work

We first added an NMOS from vin to the bottom plate, gated by the buffered track. It held the plate, but at
slow with vin = 1 V it lifted the bottom plate and with it the top plate, so the weak gate pull-up beat the
start device and boot never rose.

## Fix

The ground switch is now released by an inverter on the cascode source of the boot pull-down. That node
follows boot up to vdd - Vt, so the clamp lets go only once boot is up, and it returns as soon as track
falls. The clamp is 2 um wide so that it carries boot's charging current, and the PMOS that connects the
boost capacitor to boot went from 2 um to 1 um to slow that current. A second dive at the end of track
(-0.35 V at slow) shrank to -0.1 V once the clamp inverter had a normal 0.3 um pull-up instead of a weak
long one.

After the fix the worst bottom-plate excursion is -0.14 V and the worst gate-oxide voltage is 1.40 V at fast
(vdd 1.32 V), 1.18 V at slow (vdd 1.08 V) and 1.27 V at typical. The sampler grew from 13 to 15 MOSFETs.

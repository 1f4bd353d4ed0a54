# DAC bench: first sample taken with uncharged boost capacitors

## What we saw

The first version of the dac bench began with track high at the operating point. Its figures passed, but
the waveforms at slow showed boot at only 0.98 V during the first track window, and the bottom plates
27 mV away from vin after the top plates opened. The second conversion of the same run booted normally to
vin + 0.98 V.

## Cause

With track high at the operating point, the boost capacitors have no defined charge, so the first track
window ran with half-on input switches. A bench that starts this way does not show the sampler as it runs.

## Fix

The bench now opens with 100 ns of hold, with sample_top high so that the top plates are tied to V_CMT
and the operating point has no floating node. The boost capacitors charge to vdd before the first
conversion starts at 100 ns.

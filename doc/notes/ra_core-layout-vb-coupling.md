# ra_core layout: coupling onto V_B and the tail drain

## What failed
With the first local trunks, `ra_gain` on the extracted layout printed a refresh conversion 0.70 % apart from the next at typ,
against 0.004 % on the schematic (unit devices, estimated wire loads). After a first fix the hold step was 0.79 mV at typ and
0.68 mV at slow, against about -0.07 mV on the schematic. After the second fix the refresh conversion still differed from the next
by 1.12 % at slow, against 0.0025 % on the schematic without wire loads
(`signoff sim signoff/ra_core.toml ra_gain --corner slow --schematic`).

## Cause
- The trunks of vb and vbp stood 0.3 um apart over 127 um, and the gate tracks of the tail and V_B diode units shared the channels
  of the unit array. vb coupled 33 fF to vbp, which decays slowly once the bias is off, so V_B drifted after the refresh.
- After the first fix, the trunk of hold_on_b ran 3.6 um from the vb trunk over 114 um and crossed its tracks, 1.9 fF in all,
  which moved V_B by about 1 mV when the hold switch opened.
- The tail drain (tsw) ran beside vbp on neighbouring tracks in every channel of the unit array, 36 fF in all. We deleted single
  couplings from the extracted netlist of the slow run and ran its deck again: without the 5.7 fF from vb to vbp the refresh
  difference was 0.97 %, and without the 36 fF from tsw to vbp as well it was 0.53 %.

## Fix
The diode units tie gate to drain in Metal1, so their gates need no tracks. vb, vbp and the other amplifier nets keep wider spaces
on their tracks and 6 um to every other trunk. In the run of doc/ra_core.md vbp couples 7.2 fF to tsw and 6.4 fF to vb, and vb
1.5 fF to bias_on and at most 0.25 fF to each of the other hold and enable nets. The hold step is -0.07 mV at typ and -0.04 mV at
slow, and the refresh conversion differs from the next by 0.24 % at typ and 0.77 % at slow. The rest of the difference at slow is
not traced yet.

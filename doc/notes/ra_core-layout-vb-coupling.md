# ra_core layout: coupling onto V_B

## What failed
With the first local trunks, `ra_gain` on the extracted layout printed a refresh conversion 0.70 % apart from the next at typ,
against 0.004 % on the schematic (unit devices, estimated wire loads). After a first fix the hold step was 0.79 mV at typ and 0.68
mV at slow, against about -0.07 mV on the schematic.

## Cause
- The trunks of vb and vbp stood 0.3 um apart over 127 um, and the gate tracks of the tail and V_B diode units shared the channels
  of the unit array. vb coupled 33 fF to vbp, which decays slowly once the bias is off, so V_B drifted after the refresh.
- After the first fix, the trunk of hold_on_b ran 3.6 um from the vb trunk over 114 um and crossed its tracks, 1.9 fF in all,
  which moved V_B by about 1 mV when the hold switch opened.

## Fix
The diode units tie gate to drain in Metal1, so their gates need no tracks, and vb and the other amplifier nets keep 6 um to every
other trunk. In the run of doc/ra_core.md, vb couples 5.7 fF to vbp and at most 0.4 fF to each of the hold and enable nets, and the
hold step is -0.04 mV at typ and -0.01 mV at slow. The refresh conversion still differs from the next by 1.1 % at slow (0.3 % at
typ). Its cause is not confirmed yet, and the remaining coupling to vbp is the first suspect.

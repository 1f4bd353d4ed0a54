# Residue amplifier core

`ra_core` (analog/ra_core.sp) holds the duty-cycled open-loop residue amplifier, its constant-gm bias held on a 2 pF capacitor, and a
clock-loss detector. It follows the duty-cycled amplifier and bias of "Noise-Shaping SAR ADCs: From Discrete Time to Continuous
Time", Section 2.1: an integrating stage with a dc gain of a few tens, switched off well before it settles, whose bias runs only in
one conversion out of sixteen.

## Amplifier

An NMOS pair (8 um x 2 um per side, drawn as two 4 um halves of two fingers each) takes the DAC top plates directly. It works in
weak inversion, and its length doubles the output resistance of the first cut's 0.5 um devices at 105 C. Its tail is 31 units of
the bias diode's unit, 1.55 times the diode's current, with the enable switch on the tail's drain so that the mirror gate on C_B
sees no charge kick when the amplifier starts. The loads are a diode-connected PMOS (3 um x 1.5 um) in parallel with a
cross-coupled PMOS 1.2 times as wide. Both work in weak inversion, so the diode holds the outputs only about 0.45 V below the
header at 105 C, and the pair keeps about 0.2 V across it at 1.08 V with the top plates 50 mV above V_CMT. At equal source-gate
voltage the cross pair carries 1.2 times the diode's current, so the loads' net differential conductance is a fixed fraction of
their gm, which follows the pair's gm. It cancels a little more than the pair's output conductance, so the stage regenerates
mildly within its one clock, with a growth time constant of 0.2 to 0.5 us on the schematic. A PMOS header removes the supply
from the loads while `amp_en` is low.

The gain is gm T/C (e^y - 1)/y, where y is the slot over the growth time constant, 0.12 to 0.33 over the range. The first design
aimed at a positive dc gain near 40 stopped at 0.58 of its time constant, which leaves 0.76 of gm T/C; here gm T/C is about 19,
so that would give about 14. The spread over the range and over mismatch is in doc/notes/ra_core-range-redesign.md.

The outputs reach the single floating C_RES (cap_cmim, 5.77 um square, 51 fF) through transmission gates (4 um NMOS, 8 um PMOS,
minimum length) that are closed only while `amp_en` is high. Their width matters: near a 0.6 V common mode at 1.08 V their
resistance against C_RES set most of the gain's supply dependence. While `res_rst` is high, C_RES is shorted and both plates are
clamped to V_CMT, and the two drains and the pair's common source are tied to each other, so the top-plate swings of the
comparisons leave nothing behind and each slot starts with level outputs. The drains are not clamped to V_CMT: they end the slot
0.15 to 0.32 V above it, and returning that charge lifted V_CMT past 5 mV (doc/notes/ra_core-output-reset.md). While the trip
latch holds `clock_lost`, one drain, and through the ties the group, is parked on V_CMT, so a long halt leaves it at a known
level (doc/notes/ra_core-park.md). With `amp_en` and `res_rst` both low, resp and resn are high impedance.

The clamps and the C_RES short use L = 0.5 um, because a minimum-length NMOS barely conducts near 0.6 V at slow (see
doc/notes/ra_core-slow-switches.md).

## Bias

A beta multiplier with K = 8 and a 40.3 kOhm rppd resistor sets about 1.76 uA at typ, with the diode near the current density of the
input pair, so gm follows 1/R and the gain follows T/(R C). A PMOS mirror feeds twice that current into a 12 um x 4 um diode (20
units of 0.6 um) whose gate voltage is V_B. A transmission gate of two 1 um devices, closed while `bias_hold` is high, samples V_B
onto C_B (cap_cmim, 2.0 pF), which drives the tail. `bias_hold` opens half a clock before `bias_en` stops the bias, and the matched
PMOS cancels the NMOS overlap charge, so the hold step stays within 0.25 mV on the extracted layout.

The core start-up injects current into the diode node while a copy of the mirror carries less than about 0.6 uA. A source follower
then lifts vbp and, through the hold switch, C_B. Its gate is pulled up by a quarter-size copy of the mirror (0.7 um x 5.6 um) and
pulled down by a sense device of four diode units on vbp, so it lets go where the sense carries 1.6 times the pull-up. That point
sits about half of nUT below the final V_B at every corner, because both currents follow the core. The diode finishes the last
few percent with a time constant of C_B (1/gm + R), about 50 ns at slow, and an empty C_B settles in 193 to 322 ns on the extracted
layout (doc/notes/ra_core-bias-start-extracted.md). When disabled, the mirror gate is pulled to vdd and a series switch blocks
the leakage of the long K-times device.

## Clock-loss detector

Two timers watch the clock: one charges a 110 fF capacitor from a 70 nA long-channel PMOS while the clock is high and is
reset while it is low, and the other does the opposite. The first takes the clock through one minimum inverter and the second
takes `clk` itself, because a second buffer switching on every edge cost about 0.05 pJ a conversion on the schematic. If either timer crosses its inverter threshold, a keeper holds it high and
`dead` rises. `dead` sets a latch of two NOR gates, which the logic clears with `lost_clear`. The latch is set-dominant, so a
`lost_clear` that arrives while the clock is still missing leaves it set. Its output gates `amp_en` and `bias_hold` directly and
`bias_en` two gates later, so the hold switch opens first, and it leaves the core on `clock_lost`.

The timers release as soon as the clock returns, but the latch keeps the RA off, the hold switch open and the bias off until
`lost_clear`. This matters because V_B on C_B is not trusted after a trip. The logic synchronises `clock_lost`, restarts as after a
reset and pulses `lost_clear`, and its next conversion is a full refresh. Once tripped, every node sits at a rail and the core draws
only leakage.

A clock held low at the operating point trips the detector at t = 0, so every deck and the logic start from a latched trip.
The logic holds `lost_clear` high through reset and for three clocks after it, which releases a trip that the clock has already
cleared from the timers.

## Ports

| Port | Dir | Description |
|---|---|---|
| inp, inn | in | DAC top plates (vtopp, vtopn), common mode 0.6 V |
| resp, resn | out | plates of C_RES, high impedance while `amp_en` and `res_rst` are low |
| vcmt | in | V_CMT from the DAC, used only by the C_RES clamps and the park switch |
| clk | in | 16 MHz clock, watched by the clock-loss detector |
| amp_en | in | amplifier on, slot 12 |
| res_rst | in | C_RES reset and clamps |
| bias_en | in | bias on, slots 0 to 10 of a refresh conversion |
| bias_hold | in | hold switch closed, falling edge in slot 0 to falling edge in slot 10 of a refresh conversion |
| lost_clear | in | clears the clock-loss latch while the clock runs; has no effect while the clock is missing |
| clock_lost | out | clock-loss latch, high from a trip until `lost_clear` |
| vdd, vss | supply | 1.2 V |

## Results

The two tables below were taken on the first amplifier, while it was designed, on the schematic with estimated wire loads and
with a stand-in of kit devices in place of the integrator (0.8 pF per side, share and clear switches). The redrawn amplifier's
figures are in the layout section and in doc/notes/ra_core-range-redesign.md, and the sign-off figures are in the README.

| Figure | typ | slow | fast | Row |
|---|---|---|---|---|
| Gain just before a refresh (`ra_gain.gain`) | 18.71 | 18.31 | 17.46 | 13 to 24 |
| Gain, 30 mismatch samples at slow (least to greatest) | | 16.59 to 19.93 | | 13 to 24 |
| Energy per conversion, pJ (`ra_gain.energy_pj`) | 1.13 | 0.72 | 1.76 | at most 1.5 at typ |
| Swing memory, mV (`ra_gain.swing_diff_mv`) | 0.027 | 0.0005 | 0.61 | at most 3.5 |
| V_B step at hold opening, mV (`ra_gain.vb_step_mv`) | -0.072 | -0.044 | -0.109 | below 0.3 |
| Refresh conversion against the next, % (`ra_gain.refresh_gain_pct`) | 0.001 | -0.004 | -0.065 | within 1 |
| V_B droop over one refresh period, mV | 0.07 | 0.004 | 4.19 | |
| Halted current, worst of six stop points, nA (`ra_halt.idle_na`) | 2.3 | 0.49 | 41.1 | at most 100 at fast |
| Clock-loss trip time, ns | 952 | 1289 | 743 | about 300 to 3000 |
| Bias settling to 0.1 %, ns (`bias_start.settle_ns`) | 307 | 201 | 279 | at most 500 |
| V_B, V | 0.239 | 0.291 | 0.191 | |
| Output common mode at the end of the amplifier slot, V | 0.50 | 0.41 | 0.59 | |
| gm per side, uS (dc operating point) | 57 | 48 | 67 | at least about 40 |
| dc gain (dc operating point) | 34 | 67 | 24 | |

### With the latched detector

We ran every bench again with the latch in place, the real `integrator` cell in the decks and the decks starting from a latched
trip, one `signoff sim` run per bench and corner on the schematic. The gain, energy, swing memory, hold step and bias settling
agree with the table above within 0.6 %.

| Figure | typ | slow | fast | Row |
|---|---|---|---|---|
| Gain just before a refresh (`ra_gain.gain`) | 18.71 | 18.31 | 17.46 | 13 to 24 |
| Gain, top plates at V_CMT - 50 mV (`ra_gain`, `top_offset=-0.05`) | 19.59 | 18.56 | 18.80 | 13 to 24 |
| Gain, top plates at V_CMT + 50 mV (`ra_gain`, `top_offset=0.05`) | 17.73 | 18.08 | 15.90 | 13 to 24 |
| Energy per conversion, pJ (`ra_gain.energy_pj`) | 1.13 | 0.72 | 1.77 | at most 1.5 at typ |
| Swing memory, mV (`ra_gain.swing_diff_mv`) | 0.027 | 0.0005 | 0.61 | at most 3.5 |
| V_B step at hold opening, mV (`ra_gain.vb_step_mv`) | -0.072 | -0.044 | -0.109 | below 0.3 |
| Refresh conversion against the next, % (`ra_gain.refresh_gain_pct`) | 0.002 | -0.0004 | -0.063 | within 1 |
| Halted current, worst of six stop points, nA (`ra_halt.idle_na`) | 2.38 | 0.50 | 46.6 | at most 100 at fast |
| Clock-loss trip time over the six stop points, ns (`ra_halt`) | 952 to 953 | 1290 to 1291 | 743 to 744 | about 300 to 3000 |
| Bias settling to 0.1 %, ns (`bias_start.settle_ns`) | 307 | 201 | 279 | at most 500 |
| Gain after a restart, least and greatest of both cases (`ra_restart`) | 18.73 | 18.31 | 17.36 | 13 to 24 |
| Gain after a restart against the undisturbed run, worst, % (`ra_restart.gain_change_pct`) | 0.0035 | 0.0081 | 0.0017 | at most 1 |
| Held V_B after a restart against the undisturbed run, worst, mV (`ra_restart.vb_change_mv`) | 0.0001 | 0.0026 | 0.00005 | |
| Codes marked valid before the third conversion after a restart (`ra_restart.early_valid_codes`) | 0 | 0 | 0 | 0 |

The halted current at fast is 46.6 nA, against 41.1 nA before the latch. In `ra_restart` the least and greatest gain after a restart agree to the printed digits at every corner,
and the trip came 943, 1282 and 722 to 735 ns after the stop at typ, slow and fast.

`ra_restart` runs two lanes of `ra_core`, the `integrator` and the logic (both controllers in one Icarus process through d_cosim)
in one deck. The top plates are cap_cmim fed through 1 kOhm from a residue source that holds them at V_CMT while the logic tracks
and carries a residue of 7.8 mV, its sign turned at every share. Lane a stops in slot 9 of the refresh conversion after reset for
5 us, and lane b stops in slot 15 of its third conversion for 50 us. The gain and held V_B are taken from the two regular
conversions after each restart's refresh, and lane b's first three conversions are the undisturbed run they are compared with.

At fast most of the swing memory is the testbench's own top-plate switch: without the amplifier the same swings leave 13.6 uV per
sign on the top plates, which is 0.49 mV at the output.

Across the 30 mismatch samples at slow the gain has a mean of 18.12 and a standard deviation of 0.76, the refresh conversion stays
within 0.005 % of the next, and the hold step stays between -0.047 and -0.041 mV.

With the stand-in, one run took about 90 to 130 s of CPU for `ra_gain`, 170 to 190 s for `ra_halt` (six stop points in one deck)
and 10 to 13 s for `bias_start`. With the real integrator and the latch, `ra_gain` takes 145 to 175 s, `ra_halt` 258 to 290 s,
`bias_start` 21 to 23 s and `ra_restart` 232 to 269 s of CPU, each as timed around `signoff sim`.

The output node carries about 19 fF to ground with the amplifier connected and 6.8 fF with it disconnected (ac, typ). Because the
output common mode differs from V_CMT by up to 0.19 V, each share moves the integrator common mode by up to about 1.6 mV, which the
integrator must restore. The input-referred offset from mismatch is about 3.3 mV (1 sigma, slow), so the C_RES output offset reaches
about 150 mV in the worst of 30 samples. The amplifier's gate-drain overlap feeds the output back onto the top plates, so the gain
depends on the top-plate capacitance (about 1 pF per side here) and the converter runs must use their own measured gain.

## Layout

`layout/ra_core.py` draws the core from the kit's PCells and writes `build/gds/ra_core.gds` (`make layout`). The devices stand in
rows, NMOS and PMOS apart, with substrate and well ties at the row ends and wherever a device would lie more than 20 um from one.
Sources and drains leave a row downwards and gates upwards, on Metal2, to Metal3 tracks in the channel next to the row. A net that
reaches more than one channel gets a vertical Metal4 trunk near its devices. The amplifier outputs, the C_RES plates, the tail
source, the inputs, V_B, the mirror gate, the follower gate, the start-up sense and the clock-loss nets that switch on every clock
keep wider spaces to their neighbours, and other trunks stay 6 um from theirs. Every port is labelled on its Metal4 trunk in
the top cell.

The cell is 101.1 um x 273.9 um. From the bottom the rows are the bias PMOS, the bias resistor and switches, the constant-gm pair,
C_B, the tail and V_B diode array, the input pair, the switches with C_RES, the loads, the trip latch and control gating, the
clock-loss detector, and the two 80 um timer devices with their capacitors. The logic sits next to the amplifier because its switch
nets toggle in every conversion.

| Group | Arrangement |
|---|---|
| Input pair | each side is two 4 um halves of two fingers, placed A B B A between two dummies |
| Loads | Xdiop, Xcron, Xcrop, Xdion (two fingers each) in one row between two dummies, mirror-symmetric |
| Tail and V_B diode | 52 units of 0.6 um x 4 um on a checkerboard of 4 x 13 places (31 tail, 20 diode, one dummy) |
| Constant-gm pair | Xmn1 in the middle of the eight Xmn2 units, a dummy at each end |
| PMOS mirrors | Xmp3a, Xmp1, Xcs, Xmp2, Xmp3b between two dummies |
| Resistor | four rppd segments of 19.55 um in series |
| C_B, C_RES | one cap_cmim each, 36.5 um and 5.77 um square |

Every dummy has gate, source and drain on vss (NMOS) or vdd (PMOS). The diode-connected devices tie gate to drain in Metal1.

![Layout of ra_core](ra_core_layout.png)

The picture is drawn from build/gds/ra_core.gds (`make layout`) by
`KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot.py && python3 layout/plot_labels.py`.

The benches load C_RES with the integrator's schematic and with the 4 fF wire loads that `adc_core` puts on resp and resn.
The figures below come from the clean-clone `.ci/run` of 837b064, whose `signoff run signoff/ra_core.toml` simulates the
extracted layout (capacitance only). It ended in SIGNOFF PASS: DRC found no error and LVS matched.

| Figure (`ra_gain`, extracted) | typ | slow | fast | Row |
|---|---|---|---|---|
| Gain just before a refresh (`ra_gain.gain`) | 17.52 | 15.52 | 18.32 | 13 to 24 |
| Energy per conversion, pJ (`ra_gain.energy_pj`) | 1.47 | 0.94 | 2.26 | at most 1.5 at typ |
| Swing memory, mV (`ra_gain.swing_diff_mv`) | 0.015 | 0.0023 | 0.50 | at most 3.5 |
| V_B step at hold opening, mV (`ra_gain.vb_step_mv`) | -0.118 | -0.064 | -0.213 | below 0.3 |
| Refresh conversion against the next, % (`ra_gain.refresh_gain_pct`) | 0.29 | 0.79 | 0.05 | within 1 |
| Least pair, tail drain-source voltage over the slot, mV | 366, 284 | 283, 227 | 447, 337 | |

The first drawn core read 17.09, 16.19 and 16.58 there, with 1.46 pJ at typ. The energy fell when the low-side clock-loss timer
was gated by `clk` itself (1.30 pJ), and rose again with the 31-unit tail.

In the first run of the drawn core the gain at typ was 1.33 lower
than on the schematic with its estimated wire loads (18.49 in the same bench, with the same unit devices), whose estimate put 2 fF
on each amplifier output where the layout has 13 fF (doc/notes/ra_core-layout-output-wiring.md). The energy at typ stays just below
1.5 pJ only because the logic sits beside the amplifier and the nets that switch on every clock are kept short
(doc/notes/ra_core-layout-energy.md). At slow the refresh conversion sits 0.75 % apart from the next, partly from coupling to the
V_B diode node, which decays once the bias is off (doc/notes/ra_core-layout-vb-coupling.md).

The same `.ci/run` ran the other benches of `signoff/adc.toml` that touch the core on the extracted layout.

| Figure (extracted) | typ | slow | fast | Row |
|---|---|---|---|---|
| Bias settling to 0.1 % from zero, ns (`bias_start.settle_ns`) | 336 | 350 | 249 | at most 500 |
| Gain, top plates at V_CMT - 50 mV and + 50 mV (`ra_gain`, `top_offset`) | 17.44, 17.54 | 15.31, 15.67 | 18.35, 18.26 | 13 to 24 |
| Gain, 30 mismatch samples at slow | | 14.18 to 16.58 | | 13 to 24 |
| Halted current, worst of six stop points, nA (`ra_halt.idle_na`) | | | 46.9 | at most 100 at fast |
| Gain after a restart, least and greatest (`ra_restart`) | 17.56, 17.56 | 15.60, 15.60 | 19.33, 19.33 | 13 to 24 |
| Gain after a restart against the undisturbed run, worst, % | 0.010 | 0.063 | 0.002 | at most 1 |
| Codes marked valid before the third conversion after a restart | 0 | 0 | 0 | 0 |

Over the eight combinations of ss and ff, 1.08 and 1.32 V, -40 and 105 C, with the top plates at V_CMT and ± 50 mV, the
gain spans 13.26 (ss, 1.08 V, 105 C, 50 mV high) to 22.57 (ff, 1.32 V, -40 C, 50 mV high), and the 10 mismatch samples at
ff, 1.32 V, -40 C span 20.50 to 23.85. At ss, 1.08 V and 105 C the bias settles in 480 ns. The gain follows the clock period,
and at 16.32 MHz the low end reads 12.99 (`signoff sim` at 0fc1505's circuit), so the clock's tolerance is ± 1.5 %
(doc/notes/ra_core-gain-wire-loads.md).

## Not yet done

- The greatest of the 10 mismatch samples at ff, 1.32 V, -40 C is 0.6 % below 24, and a layout change redraws them
  (doc/notes/ra_core-gain-wire-loads.md).
- The stage's turn-off opens the output switches, the header and the tail switch on one edge, which moved the held gain by
  -11 to +7 % on the first redrawn core; a delayed turn-off of the header and tail switch was not tried.
- On the extracted layout the refresh conversion differs from the next by up to 0.79 % (slow), and only part of that is traced.
- `ra_restart` feeds the top plates from a residue source in place of the DAC. The whole converter has been run through a restart
  only in a shortened copy of the `converter` deck at typ.
- The energy at fast (2.26 pJ on the extracted layout) is above 1.5 pJ. The row binds at typ only.

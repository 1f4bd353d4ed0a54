# Comparator: k followed the common modes of both inputs

## What we saw

The first cut ran the main pair (DAC top plates) and the auxiliary pair (integrator) from one clocked
tail. With both inputs at V_CMT its k = gm_aux/gm_main was 0.55, as intended, but it moved with the
common mode of either input. On the `comparator` bench with the first cut's schematic:

| Corner | k | main −50 mV | main +50 mV | integrator −10 mV | integrator +10 mV | spread |
|---|---|---|---|---|---|---|
| typ | 0.554 | 1.255 | 0.236 | 0.466 | 0.649 | 126 % |
| slow | 0.558 | 1.671 | 0.179 | 0.450 | 0.685 | 200 % |
| fast | 0.551 | 1.055 | 0.280 | 0.485 | 0.625 | 92 % |

The top plates sit up to 48 mV below V_CMT during the comparisons at an input common mode of 0.55 V.
There k doubles, c = k G (1 − a) passes 1 + a, and the whole converter went into a limit cycle at
fs/2 in a 64-conversion record at 0.55 V (typ, schematic).

## Cause

Both pairs worked in weak inversion on one tail, so the tail current divided between them as
exp(ΔV_CM / n U_T). A pair whose gates sit higher takes the larger share, and gm follows current in
weak inversion.

## Fix

Each pair now has its own current sink, and the sinks are saturated at every corner, so neither
common mode can move current from one pair to the other. k is set by the ratio of the sinks (7
fingers to 12) and by the pairs' gm/I.

- The bias is a 0.15 µm by 12 µm PMOS with its gate at vss, feeding a diode-connected NMOS that the
  two sinks mirror. It draws 0.48 µA at typ all the time, which is the comparator's idle current.
  A resistor for the same current would need about 7000 squares of rppd. The cell has no enable, and
  the sinks' gates must already sit at their level on the first clock edge of a conversion, so the
  reference is not switched off between conversions.
- A clock switch sits above each sink. The sinks' drains take the clock edges, and the bias line
  stays quiet.
- The binding case is slow (ss, 1.08 V, −40 C) with the main pair at V_CMT − 50 mV. The pairs use
  l = 1 µm, whose threshold at slow is about 75 mV below that of the first cut's l = 0.3 µm (reverse
  short-channel effect, from an operating point of single devices at slow), and the main pair is
  37.5 µm wide. Its source then stays above 0.2 V and both sinks keep more than 0.1 V above their
  saturation voltage (`tail_margin_mv`, the sinks' drain voltage less the model's vdss, from an
  operating point with the latch outputs held at vdd).
- The auxiliary pair runs at about three times the main pair's current density, which its input
  (within 10 mV of V_CMT) can afford, and stays small for the sake of the kickback. See the note on
  the auxiliary pair's kickback.
- The latch transistors went from 1 µm by 0.13 µm to 2 µm by 0.26 µm. In the first mismatch run one
  sample at slow took 16.9 ns for its 1 mV decision with a −6.1 mV offset. The same draw with the
  larger latch decided in 7.7 ns with −3.7 mV.

The bench also moved. It now bisects the threshold at ±10 mV of integrator input for five pairs of
common modes (both at V_CMT, main at V_CMT ∓ 50 mV, integrator at V_CMT ∓ 10 mV) and prints
`k_spread_pct`, the largest |k_point − k| / k. The offset is the midpoint of the two thresholds at
V_CMT. Eleven bisection steps over ±25 mV give 24 µV, and each step reads the decision 23 ns after
the clock edge.

## Results

`comparator` bench on the schematic, one run per corner (the slow column is the nominal run of the
mismatch job below):

| Figure | typ | slow | fast |
|---|---|---|---|
| `k`, both inputs at V_CMT | 0.529 | 0.519 | 0.535 |
| `k_main_low`, main pair at V_CMT − 50 mV | 0.546 | 0.538 | 0.553 |
| `k_main_high`, main pair at V_CMT + 50 mV | 0.514 | 0.504 | 0.521 |
| `k_int_low`, integrator at V_CMT − 10 mV | 0.524 | 0.514 | 0.529 |
| `k_int_high`, integrator at V_CMT + 10 mV | 0.533 | 0.526 | 0.541 |
| `k_spread_pct` | 3.2 | 3.8 | 3.4 |
| `decide_ns`, 1 mV | 4.73 | 6.90 | 3.85 |
| `wrong_decisions` | 0 | 0 | 0 |
| `noise_uv`, estimate from .noise | 205 | 154 | 262 |
| `idle_na` | 483 | 380 | 638 |
| `power_uw`, 9 decisions per µs plus idle | 5.13 | 3.80 | 7.48 |
| `tail_margin_mv` | 168 | 116 | 223 |
| `kick_cm_mv` | 9.8 | 8.1 | 12.4 |
| CPU per run (s) | 77 | 82 | 78 |

The slow CPU time is the mean over the 11 runs of the mismatch job, which ran two at a time.

Over 10 mismatch samples at slow (`signoff sim signoff/adc.toml comparator --corner slow --samples 10`,
schematic), k at V_CMT lies between 0.502 and 0.535, within −5.1 % and +1.1 % of k at typ. Every
k at the four common-mode points lies between 0.487 and 0.553, and `k_spread_pct` between 3.4 and
4.0 %. The same samples give offsets of −3.7 to +2.3 mV, decisions within 7.7 ns, no wrong
decisions, noise of 149 to 157 µV and tail margins of 106 to 120 mV.

With G from the `ra_gain` row of the README's results and a = 0.889, c = k G (1 − a) over the five
common-mode points is 1.07 to 1.13 at typ, 1.02 to 1.09 at slow and 1.01 to 1.07 at fast, inside 0.6
to 1.6.

## Open points

- Power at typ is 5.13 µW, above the budget of about 4 µW for the comparator and latch. The first cut
  read 2.23 µW on the same bench at typ. In every reset the wide main pair charges its own source
  node to about 0.5 V, and the bias adds 0.58 µW. A main pair of 22.5 µm with a third less current
  brought the power to 4.20 µW at typ, but its noise estimate rose to 240 µV at typ, which leaves too
  little for fast.
- The first comparison after the long reset between conversions leaves a larger step on the
  integrator than before, 0.19 mV at slow (see the note on the auxiliary pair's kickback).
- `tail_margin_mv` reads the sinks' vdss by instance name, so it needs the schematic netlist
  (`--schematic` once a layout exists).
- The main pair is now 37.5 µm by 1 µm per side on each top plate. The `dac` bench still loads
  each top plate with a 2 µm by 0.26 µm stand-in for it, so its alpha reads high.

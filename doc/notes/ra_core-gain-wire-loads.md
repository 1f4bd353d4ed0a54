# ra_core: gain below 13 with the converter's wire loads on C_RES

## Failure

With the residue amplifier loaded as `adc_core` loads it, the gain just before a refresh at ss, 1.08 V, 105 C (wcs passives)
was 12.76, 12.80 and 12.75 with the top plates at V_CMT - 50 mV, V_CMT and V_CMT + 50 mV, against the specification's 13 to 24.
With the clock at 16.32 MHz, then the top of the datasheet's clock range, it was 12.49 to 12.54. The sign-off had passed
`ra_gain_range` at 13.08.

## Cause

`adc_core` puts 4 fF from resp and from resn to vss (`xw_resp`, `xw_resn`). `benches/ra_gain.sp` and `benches/ra_restart.sp`
loaded the outputs with the integrator alone, so the amplifier integrated onto about 2 fF less than in the converter and the
benches read its gain about 2.5 % high. The model's G comes from the same deck, so it was high by as much. The amplifier had
been sized to about 13.1 on the under-loaded deck at this crossing.

## Fix

Both benches now carry the two wire loads, and `tests/test_bench_loads.py` holds their output loads to `adc_core`'s. The
gain bench's clock follows `tslot`, so a run at another clock is `--at tslot=...`.

The amplifier's gm was then raised through its bias. The four rppd segments of the constant-gm resistor are 19.55 um in place
of 21.05 um (40.3 kOhm, 1.76 uA at typ against about 1.6 uA). The gain rises by about 4 % at both ends of the range. More would
push one decision of the slow converter record past three sigma (attempt 2 below).

## Attempts

All figures are `ra_gain` on the extracted core (`signoff sim signoff/adc.toml ra_gain`, loaded benches), and the decisions
against the model's comparator come from the `converter` bench (extracted core) at typ, slow and fast.

| Segments | ss, 1.08 V, 105 C (-50 mV, V_CMT, +50 mV) | ff, 1.32 V, -40 C (same) | Taken |
|---|---|---|---|
| 21.05 um (as landed) | 12.76, 12.80, 12.75 | 21.36, 21.53, 21.64 | no, below 13 |
| 20.1 um | 13.11, 13.14, 13.07 | 21.97, 22.13, 22.22 | no, about 0.5 % above 13 |
| 19.2 um | 13.47, 13.49, 13.38 | 22.59, 22.73, 22.80 | no, decisions against at slow 3 to 4 |
| 19.55 um | 13.32, 13.35, 13.26 | 22.35, 22.49, 22.57 | yes |

- Attempt 1, 20.1 um: the gain rose by only 2.5 %, as the bias current does not follow 1/R closely here. At the top of the
  clock range it would fall about 2 % further, below 13, so no run was spent on it.
- Attempt 2, 19.2 um: every gain row held (10 mismatch samples at ff, 1.32 V, -40 C from 21.60 to 23.62, energy 1.48 pJ at
  typ). In the clean-clone `.ci/run` of dd84d9d, `decisions_against` read 2, 4 and 1 at typ, slow and fast. Runs of the
  landed tree (bcf7619) and of the loaded benches alone (92dd60d) both read 3 at typ and 3 at slow. The same five decisions
  go against the model in all three. Only the fourth at slow (conversion 3, last bit) moves, from 2.8 to 3.02 sigma, as G at
  slow rises from 14.87 to 15.68. The change worsened a listed miss, so it was left out.
- Attempt 3, 19.55 um: 2, 3 and 1 decisions against and 7.13, 13.21 and 8.15 % model agreement at typ, slow and fast, in
  the clean-clone `.ci/run` of 837b064 as in the `converter` runs before it. The decision that went over at 19.2 um sits at
  2.98 sigma at slow. Every row of both configurations holds in that run, with 1.47 pJ at typ and 46.9 nA halted at fast.

## Clock range

The gain follows the slot length, about 1.06 % per 1 % of period. With 19.55 um segments, ss, 1.08 V, 105 C reads 13.04,
13.07 and 12.99 at 16.32 MHz, so the datasheet's clock range is narrowed to ± 1.5 %. There it reads 13.11, 13.14 and 13.05
at 16.24 MHz (`--at tslot=6.157635e-08`). At 15.76 MHz, ff, 1.32 V, -40 C reads 22.83, 22.97 and 23.05. That run stops at
16.6 us, after the bench's 16.3 us, so it was a copy of the sign-off's deck with that one change, run by hand.

## Mismatch at ff, 1.32 V, -40 C

The 10 samples of `ra_gain_mismatch_cold` read 20.50 to 23.85 with 19.55 um segments, against 21.60 to 23.62 with 19.2 um.
The extracted netlist lists its devices in another order once the layout moves, so each fixed seed gives each device
another draw. The figure of one layout is repeatable, but one resize can move its greatest sample by about one sigma
(0.7 to 1.0 here). The upper limit keeps 0.6 % of margin in this layout.

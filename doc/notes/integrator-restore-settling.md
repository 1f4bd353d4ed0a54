# Integrator: common-mode restore too slow at the slow corner

## What we saw

The first restore swapped its capacitors between the hold position (on res_rst) and the released
position (on share), with 0.3 um transmission gates at l = 0.13 um. At typ it held the common mode
within 2 mV. At slow the common mode crept up to 11 mV and still drifted during the comparisons, and
the measured a moved to 0.905.

## Cause

At 1.08 V and -40 C a switch passing 0.6 V has barely 0.5 V of gate drive on either device. We measured
3.5 MOhm for a 1 um NMOS at l = 0.13 um and 68 kOhm for a 1 um PMOS. The released position lasted only
the 31 ns of share, several time constants short.

## Fix

- The NMOS of every switch that passes V_CMT levels is now l = 0.3 um, which conducts 95 kOhm per um at
  slow (reverse short-channel effect), beside a PMOS at l = 0.13 um.
- The released position now lasts as long as res_rst is low (slots 12 to 14.5, 156 ns). The two positions
  take hold and holdb the other way round, so no extra gates were needed. Their NMOS overlap for about one
  inverter delay, which by our estimate moves well under 0.1% of the differential through switches of
  about 100 kOhm.

The common-mode error at the comparison instants is now 2.4, 2.7 and 2.8 mV at typ, slow and fast, and
at most 3.5 mV with the C_RES common mode anywhere from 0.4 V to 0.9 V (run once at slow and fast).

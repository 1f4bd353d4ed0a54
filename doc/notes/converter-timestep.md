# Whole converter stops on ngspice's time step

With the comparator on separate tails (see `comparator-common-mode.md`), the extracted `ra_core` and the restart logic,
the whole-converter decks stopped with 'timestep too small' (the step fell to 1.25e-21 s, mostly with the cause
unrecorded, once with 'trouble with node vref'). Every stop fell a few nanoseconds after a rising edge of the comparator
clock.

| Run (clean-clone sign-off runs) | Charge tolerance | Stop |
|---|---|---|
| `converter` at slow | 0.1 fC | 264 ns, slot 3 of the first conversion |
| five of nine `adc_static` levels | 0.1 fC | typ at -0.9 FS at 9.58 us, others earlier |
| `converter` at typ | default | 15.39 us, slot 5 |
| `adc_static` at typ, 0 FS | default | 13.26 us, slot 3 |
| `converter` at 0.45 V input common mode, typ and slow (`make crossings`) | 0.1 fC | 10.5 us (typ) |

## Cause

We saved the comparator's nodes in copies of the stopped decks. In every stop the last accepted point lies inside the
latch's regeneration, 2.7 to 4.4 ns after the clock edge, just as one of the output inverters (`raise` or `lower`) starts to
switch, and the steps before it had grown to 0.43 to 0.91 ns. ngspice strides across the regeneration and cannot find its
way back from the step after it. The comparator bench alone never showed it, because its clock and inputs come from
sources and its steps stay short.

Two settings of the decks made this likely. With any XSPICE device in the circuit ngspice lowers `trtol` from 7 to 1
("Reducing trtol to 1 for xspice 'A' devices"), which took about half again as many time points (39,769 against 26,816 over
the first 13.3 us of the typ `adc_static` deck at 0 FS). And `d_cosim`, which cannot abandon a
time step, cuts a finished step short whenever the step after a logic input is longer than its output delay (250 ps).

## Tries

Each line is a copy of a stopped deck with one change (whole converter, extracted core). Five copies stopped without it:
the typ converter at 6.64 us and the slow converter at 4.64 us with `xtrtol=7`, the same typ deck with the trapezoidal
method at 1.70 us, the slow deck with `rshunt=1e12` at 264 ns, and the typ `adc_static` deck at 0 FS at 13.26 us.

| Change | Result |
|---|---|
| `set xtrtol=7` | typ `adc_static` at 0 FS ran through; typ and slow converters stopped earlier (6.64 and 4.64 us) |
| `rshunt=1e12` | typ converter ran to 8 us; slow converter stopped at 264 ns |
| trapezoidal method | stopped at 1.70 us |
| `itl4=100` | both short copies stopped where they had |
| pull-ups on the auxiliary drains once frozen | slow stopped at 1.64 us, typ at 2.76 us |
| logic inputs read with a 0.4 to 0.6 vdd band | four copies ran through |
| the band on `cmp_out` and `clock_lost` only | both short copies stopped where they had |
| the logic's clock read at its source, ahead of the 50 Ohm | both short copies stopped where they had |
| `d_cosim` delay 1 ns | slow converter stopped at 703 ns |
| largest step 250 ps | all four copies ran through |

Only the largest step removed the cause rather than moving the stop: the band changed the logic's clock timing and with it
the whole trajectory. The whole-converter decks now set `xtrtol=7` and a 250 ps largest step. `ra_restart`, which has no
comparator, sets `xtrtol=7` only.

With both settings, `.ci/run` on clean clones of commits e19aa43 and 3a39a2e ran every whole-converter record through: the `converter`
bench at typ, slow and fast and the nine `adc_static` levels, all on the extracted core, with the rows met (README).

# Whole converter stops on ngspice's time step

With the comparator on separate tails (see `comparator-common-mode.md`), the extracted `ra_core` and the restart logic,
the whole-converter decks stop with ngspice's 'timestep too small' (the step falls to 1.25e-21 s, cause unrecorded by
ngspice). Every stop we saw falls on a rising edge of the comparator clock:

| Run (clean-clone sign-off runs) | Charge tolerance | Stop |
|---|---|---|
| `converter` at slow | 0.1 fC | 264 ns, slot 3 of the first conversion |
| five of nine `adc_static` levels | 0.1 fC | typ at -0.9 FS at 9.58 us, others earlier |
| `converter` at typ | default | 15.39 us, slot 5 |
| `adc_static` at typ, 0 FS | default | 13.26 us, slot 3 |
| `converter` at 0.45 V input common mode, typ and slow (`make crossings`) | 0.1 fC | 10.5 us (typ) |

The comparator bench alone, which drives the clock from a source through 200 Ohm, never stopped, and the first cut's
comparator ran the whole-converter decks at every corner in the previous sign-off run, with the schematic core and the logic without the restart. In the whole converter the clock comes from the logic's bridge with 80 ps
edges.

On copies of the stopped decks we tried solver settings only. The slow converter deck ran past 264 ns with the default
charge tolerance, with reltol 1e-4 and with gmin 1e-11. On the typ `adc_static` deck at 0 FS, gmin 1e-10 stopped at
1.76 us instead, so a changed setting moves the stop rather than removing it. We have not found the cause in the
circuit. The rows of the whole converter (`convert_typ`, `convert`, `accuracy`, `integrator_common_mode`,
`vcmt_first_code`) stand in `signoff/pending` with this reason.

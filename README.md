# ponsar_noiseshaper

A first-order noise-shaping SAR ADC, hard IP on IHP SG13G2 for a bridge-sensor interface: 9 bits at 1 MS/s from a 16 MHz
clock, OSR 16, 70 dB SNDR in a 31.25 kHz band (specification). A duty-cycled open-loop residue amplifier (RA) takes the place of
the usual closed-loop integrator. The RA and its bias draw current only while clocked, so power scales with the sample rate.
Decimation is left to the host and to the Python model.

```
 vinp ─1k─┐                                   ┌──────── integrator ◄──────────┐
          ▼                                   ▼ (vintp/vintn, weight k)        │
      sampler ──► dac (split, bottom-plate) ──► comparator ──► logic ──► code[8:0]
          ▲        top plates = residue ──────────────┐ ▲         │
 vinn ─1k─┘                                           ▼ │ cmp_clk │ phases, dac_*
                                          ra_core (RA + bias) ────┘ (amp_en, refresh)
```

After the ninth decision the DAC takes a half-LSB step, so the top plates hold the residue. The RA amplifies it onto C_RES for
one clock, C_RES shares its differential charge with C_INT, and the comparator adds k times the integrator voltage through a
second input pair in the next conversion. This gives NTF(z) = (1 − a·z⁻¹)/(1 − (a − c)·z⁻¹) with a ≈ 0.89 and c ≈ 1.

## Results

RESULTS_TABLE

## Blocks

| Cell | File | Contents |
|---|---|---|
| `sampler` | `analog/sampler.sp` | bootstrap circuit per side for the bottom-plate input switches |
| `dac` | `analog/dac.sp` | split binary cap_cmim array (128u to 1u plus 1u) per side, 3-state bottom-plate drivers, top-plate switches, V_CMT divider |
| `comparator` | `analog/comparator.sp` | StrongARM with main and auxiliary pairs, SR latch |
| `integrator` | `analog/integrator.sp` | C_INT per side, differential-only charge sharing, common-mode hold |
| `ra_core` | `analog/ra_core.sp` | duty-cycled RA with C_RES, duty-cycled constant-gm bias held on 2 pF, clock-loss detector |
| `adc_core` | `analog/adc_core.sp` | the top, connecting the blocks; included by the whole-converter decks |
| `nssar_ctrl` | `rtl/nssar_ctrl.sv` | slot counter, SAR register, DAC control, refresh, code register, clock gates |

In the whole-converter decks the logic runs as its RTL in Icarus through ngspice's `d_cosim`, behind bridges with 250 ps
clock-to-output delay and 80 ps edges (`benches/adc_system.inc`).

## Set-up

The machine needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, Python 3 with the packages in
`requirements.txt`, and the `signoff` command. `signoff` is the project's sign-off tool. Its last line is the verdict, and
only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```
make converter    # whole converter at typical, writes doc/converter_typ.png (code against input)
make test         # the tests of the project's own measurements
```

`.ci/run` builds everything, runs the tests and runs `signoff run` on each configuration in `signoff/`.

## Repository

| Folder | Contents |
|---|---|
| `analog/` | one block a file, hand-written SPICE |
| `benches/` | ngspice decks and the scripts that measure them |
| `rtl/`, `tb/` | SystemVerilog logic and its simulation wrapper |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest, with inputs in `tests/cases/` |
| `doc/` | design review, design notes |

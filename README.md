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

All figures below come from one sign-off run, `signoff run signoff/adc.toml` inside `.ci/run` on a clean clone, on the
schematic (hand-written SPICE with estimated wire loads, no layout extracted yet) at the three sign-off corners: typ (tt,
1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 105 C, bcs passives). Nothing here comes from the
model or from an extracted layout, because neither exists yet.

| Row (specification) | Limit | typ | slow | fast | Bench |
|---|---|---|---|---|---|
| Whole ADC on transistors, worst code against the sampled input | ≤ 4 LSB | 0.88 | 1.26 | 0.90 | `converter` |
| Mean of 16 codes against ideal at -0.9, 0, +0.9 FS (worst level) | ≤ 0.4 %FS | 0.020 | 0.020 | 0.005 | `adc_static` |
| RA gain just before a bias refresh | 13 to 24 | 18.71 | 18.31 | 17.46 | `ra_gain` |
| RA gain, 30 mismatch samples at slow (least to greatest) | 13 to 24 | | 16.59 to 19.93 | | `ra_gain` |
| RA and bias energy per conversion | ≤ 1.5 pJ at typ | 1.13 | | | `ra_gain` |
| RA and bias current with clocks halted (worst of six stop points) | ≤ 100 nA at fast | | | 41.1 | `ra_halt` |
| Bias settling to 0.1 % from zero | ≤ 500 ns | 307 | 201 | 279 | `bias_start` |
| Whole-ADC power | ≤ 40 µW at typ | not measured: the logic's routed power is not built | | | |
| SNDR on the model, and model against transistors | ≥ 70 dB, ≤ 15 % | not measured: the model is not built | | | |

![Code against input at typ](doc/converter_typ.png)

The plot is the `converter` record at typ from the same run (schematic), drawn by `benches/plot_codes.py`.

| Own figure | Target | typ | slow | fast | Bench |
|---|---|---|---|---|---|
| Analog and reference power of the whole converter (logic excluded) | | 5.79 µW | 4.86 µW | 7.50 µW | `converter` |
| Integrator common mode against V_CMT, sine record | ≤ 10 mV | 2.7 | 1.1 | 5.0 | `converter` |
| Comparator decision for 1 mV † | ≤ 15 ns | 4.7 | 6.9 | 3.8 | `comparator` |
| Comparator input noise, estimate from .noise † | ≤ 300 µV | 205 | 154 | 262 | `comparator` |
| k = gm_aux/gm_main with both inputs at V_CMT † | about 0.53 | 0.529 | 0.519 | 0.535 | `comparator` |
| Largest change of k, main pair at V_CMT ± 50 mV or integrator at V_CMT ± 10 mV † | ≤ 25 % | 3.2 % | 3.8 % | 3.4 % | `comparator` |
| k over 10 mismatch samples at slow (least to greatest) † | within 25 % of typ | | 0.502 to 0.535 | | `comparator` |
| Comparator power at 1 MS/s, static bias included † | about 4 µW at typ | 5.13 µW | 3.80 µW | 7.48 µW | `comparator` |
| Comparator tail margin above saturation, main pair at V_CMT − 50 mV † | ≥ 100 mV at slow | 168 | 116 | 223 | `comparator` |
| Integrator pole a, restore loss included (share ratio 0.889) | about 0.89 | 0.878 | 0.882 | 0.878 | `integrator` |
| Top-plate attenuation alpha | | 0.962 | 0.963 | 0.960 | `dac` |
| Sampler on-resistance, 0 to 1 V | ≤ 500 Ω | 172 | 300 | 145 | `sampler` |

† These rows come from our design runs of the `comparator` bench on the schematic after the comparator got a separate
tail for each pair (`doc/notes/comparator-common-mode.md`), not from the sign-off run. The converter rows above were made
with the first cut's comparator.

From the block figures, c = alpha k G (1 − a), with a the share ratio (0.889), is 1.06 at typ, 1.02 at slow and 1.00 at fast,
inside the 0.6 to 1.6 that the loop needs. k now moves by less than 4 % over the input common-mode range and the
integrator's ±10 mV.

The whole converter costs 50.6 s of CPU per conversion at typ (66.7 s at slow, 49.7 s at fast) with ngspice's default relative
tolerance, as measured by the `converter` bench in the same run, where up to 16 simulations shared 8 cores. `.ci/run` took 51
minutes of wall time. For its first 30 minutes a second, abandoned run was still simulating on the same machine, so this is
longer than a run on its own, and it is still above the 30 minutes that CI aims at.

## Blocks

| Cell | File | Contents |
|---|---|---|
| `sampler` | `analog/sampler.sp` | bootstrap circuit per side for the bottom-plate input switches |
| `dac` | `analog/dac.sp` | split binary cap_cmim array (128u to 1u plus 1u) per side, 3-state bottom-plate drivers, top-plate switches, V_CMT divider |
| `comparator` | `analog/comparator.sp` | StrongARM with main and auxiliary pairs on separate saturated tails, SR latch |
| `integrator` | `analog/integrator.sp` | C_INT per side, differential-only charge sharing, common-mode hold |
| `ra_core` | `analog/ra_core.sp`, drawn by `layout/ra_core.py` | duty-cycled RA with C_RES, duty-cycled constant-gm bias held on 2 pF, latched clock-loss detector |
| `adc_core` | `analog/adc_core.sp` | the top, connecting the blocks; included by the whole-converter decks |
| `nssar_ctrl` | `rtl/nssar_ctrl.sv` | slot counter, SAR register, DAC control, refresh, code register, clock gates, restart after clock loss |

In the whole-converter decks the logic runs as its RTL in Icarus through ngspice's `d_cosim`, behind bridges with 250 ps
clock-to-output delay and 80 ps edges (`benches/adc_system.inc`).

## Set-up

The machine needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, Python 3 with the packages in
`requirements.txt`, and the `signoff` command. `signoff` is the project's sign-off tool. Its last line is the verdict, and
only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```
make converter    # whole converter at typical, writes doc/converter_typ.png (code against input)
make test         # the tests of the project's own measurements
make layout       # draws ra_core into build/gds/ra_core.gds
make crossings    # outside CI: the blocks at the crossings and the converter at 0.45 and 0.55 V input common mode
```

`.ci/run` builds everything, runs the tests and runs `signoff run` on each configuration in `signoff/`: `adc.toml` (every
row of the converter, kind models, with `ra_core` extracted) and `ra_core.toml` (the drawn core alone, kind analog, with DRC,
LVS and extraction). It also needs KLayout, Magic and Netgen, which signoff uses for the drawn core.

## Repository

| Folder | Contents |
|---|---|
| `analog/` | one block a file, hand-written SPICE |
| `benches/` | ngspice decks and the scripts that measure them |
| `rtl/`, `tb/` | SystemVerilog logic and its simulation wrappers |
| `layout/` | the KLayout script of the drawn core and its picture script |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest, with inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | design review, design notes |

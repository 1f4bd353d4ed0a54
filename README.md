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

The figures below come from `.ci/run` on a clean clone of commit 837b064 with an empty HOME on an otherwise idle 8-core
machine, which runs `signoff run` on `signoff/adc.toml` and `signoff/ra_core.toml`. Transistor figures are simulated with
`ra_core` from its extracted layout (capacitance only) and every other block from its schematic with estimated wire loads
("extracted" below). Model figures come from the Python model with parameters that short block runs measured at the same
corner inside the same bench. The corners are typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff,
1.32 V, 105 C, bcs passives). The datasheet, `doc/datasheet.rst`, gives every figure with its source.

| Row (specification) | Limit | typ | slow | fast | Source, bench |
|---|---|---|---|---|---|
| SNDR at -1 dBFS, median of 20 DAC seeds, worst of the input common modes 0.45, 0.5, 0.55 V | ≥ 70 dB | 75.11 dB | 75.07 dB | 75.13 dB | model, `model` |
| SNDR stretch, SFDR stretch (gate nothing) | ≥ 76 dB, ≥ 80 dB | 75.11 dB, 78.29 dB (both missed) | | | model, `model` |
| Model against transistors, rms of the integrator output on the transistors' decisions | ≤ 15 % | 7.13 % | 13.21 % | 8.15 % | model and extracted, `converter` |
| Worst code against the sampled input | ≤ 4 LSB | 0.96 LSB | 1.49 LSB | 1.12 LSB | extracted, `converter` |
| Mean of 16 codes at -0.9, 0, +0.9 FS (worst level) | ≤ 0.4 %FS | 0.0195 %FS | 0.0195 %FS | 0.0073 %FS | extracted, `adc_static` |
| Whole-ADC power, analog on transistors and logic routed (binds at typ; slow and fast add the typ logic power) | ≤ 40 µW at typ | 39.23 µW | 37.13 µW | 42.85 µW | extracted and routed, `converter` |
| RA gain just before a bias refresh | 13 to 24 | 17.52 | 15.52 | 18.32 | extracted, `ra_gain` |
| RA gain, 30 mismatch samples at slow | 13 to 24 | | 14.18 to 16.58 | | extracted, `ra_gain` |
| RA and bias energy per conversion (binds at typ) | ≤ 1.5 pJ | 1.47 pJ | 0.94 pJ | 2.26 pJ | extracted, `ra_gain` |
| RA and bias current with clocks halted | ≤ 100 nA at fast | | | 46.9 nA | extracted, `ra_halt` |
| Bias settling to 0.1 % from zero | ≤ 500 ns | 336 ns | 350 ns | 249 ns | extracted, `bias_start` |
| Logic bench failures, conversions checked | 0, ≥ 1000 | 0, 1225 | | | RTL, `logic_bench` |
| Outputs unknown after reset | 0 | 0 | | | RTL, `logic_reset` |

| Own figure | Target | typ | slow | fast | Source, bench |
|---|---|---|---|---|---|
| RA gain over ss and ff, 1.08 and 1.32 V, -40 and 105 C, top plates at V_CMT and ± 50 mV (`ra_gain_range`) | 13 to 24 | | 13.26 to 17.14 | 16.11 to 22.57 | extracted, `ra_gain` |
| RA gain, 10 mismatch samples at ff, 1.32 V, -40 C (`ra_gain_mismatch_cold`) | 13 to 24 | | | 20.50 to 23.85 | extracted, `ra_gain` |
| Least drain-source voltage of the RA pair and tail over the amplifying slot | | 366 mV, 284 mV | 283 mV, 227 mV | 447 mV, 337 mV | extracted, `ra_gain` |
| Same at ss, 1.08 V, 105 C with the top plates 50 mV high | | | 156 mV, 299 mV | | extracted, `ra_gain` |
| RA gain at ss, 1.08 V, 105 C with the clock at 16.24 MHz (+1.5 %), top plates at V_CMT and ± 50 mV | 13 to 24 | | 13.05 to 13.14 | | extracted, `ra_gain` with `--at tslot=6.157635e-08`, one `signoff sim` on 0fc1505's circuit |
| Bias settling over supply and temperature (`bias_startup_range`), worst at ss, 1.08 V, 105 C | ≤ 500 ns | | 480 ns | | extracted, `bias_start` |
| SNDR over supply and temperature (`sndr_range`), median of 20 seeds | ≥ 70 dB | | 74.71 to 75.07 dB | 75.08 to 75.44 dB | model, `model` |
| Transistor decisions against the model's comparator by over 3 sigma (`decisions_against`) | ≤ 1 | 2 (missed) | 3 (missed) | 1 | model and extracted, `converter` |
| Model against transistors, free-running (no limit) | | 16.1 % | 8.1 % | 26.9 % | model and extracted, `converter` |
| Input held before the top plates open (the model's `sampling_lag_s`) | | 6.0 ns | 14.1 ns | 3.0 ns | extracted, block run of `converter` |
| c = k G (1 - a) at input common modes 0.45, 0.5, 0.55 V, each with its own G | 0.6 to 1.6 | 1.13, 1.16, 1.19 | 0.97, 0.99, 1.00 | 1.20, 1.24, 1.28 | model, `model` |
| RA gain G at input common modes 0.45, 0.5, 0.55 V | | 17.54, 17.52, 17.45 | 15.66, 15.52, 15.33 | 18.25, 18.32, 18.36 | model, `model` |
| V_CMT at the first valid code against 0.6 vref (`vcmt_first_code`) | ≤ 5 mV | 1.22 mV | 0.01 mV | 2.19 mV | extracted, `converter` |
| Integrator common mode against V_CMT, sine record | ≤ 10 mV | 4.42 mV | 1.62 mV | 8.16 mV | extracted, `converter` |
| Analog and reference power (logic excluded) | | 11.03 µW | 8.93 µW | 14.65 µW | extracted, `converter` |
| Routed logic power at one conversion per microsecond | 12 µW (plan) | 28.2 µW | | | routed, `logic_flow` |

Its verdicts were SIGNOFF OPEN for `adc.toml`, whose one failing row, `decisions_against`, stands in `signoff/pending`, and
SIGNOFF PASS for `ra_core.toml`. The model now runs on the transistors' own codes for `model_agreement`, and its input is
held 3 to 14 ns before the top plates open, as its block runs measure it (`doc/notes/model-agreement.md`); the decisions
that go against its comparator are the comparator's, whose k in clocked use is still open.

That run took 17,892 s of CPU (user plus system of all its children, from `times` at the end of `.ci/run`) and 2,757 s
of wall time. By each run's own CPU, the nine `adc_static` records took 6,513 s (640 to 818 s each), the three `converter` records 770 to 790 s
each with the model's block runs, the 73 `ra_gain` runs 4,089 s (45 to 72 s each) and the eleven `model` runs 1,698 s
(137 to 177 s each). This is over the 12,000 s of CPU that a 2-core machine finishes in CI's 120 minutes, so
`ci_cpu_time` stands in `signoff/pending`; no single run took more than 15 minutes of CPU.

![Code against input at typ](doc/converter_typ.png)

![Layout of ra_core](doc/ra_core_layout.png)

The drawn layout of `ra_core`, with its size and a scale bar, is made from build/gds/ra_core.gds (`make layout`) by
`KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot.py && python3 layout/plot_labels.py`.
`doc/ra_core.md` describes its matching. The code plot is the typ `converter` record
of the same sign-off run, drawn by `benches/plot_codes.py`.

## Blocks

| Cell | File | Contents |
|---|---|---|
| `sampler` | `analog/sampler.sp` | bootstrap circuit per side for the bottom-plate input switches |
| `dac` | `analog/dac.sp` | split binary cap_cmim array (128u to 1u plus 1u) per side, 3-state bottom-plate drivers, top-plate switches, V_CMT divider |
| `comparator` | `analog/comparator.sp` | StrongARM with main and auxiliary pairs on separate saturated tails, SR latch |
| `integrator` | `analog/integrator.sp` | C_INT per side, differential-only charge sharing, common-mode hold |
| `ra_core` | `analog/ra_core.sp`, drawn by `layout/ra_core.py` | duty-cycled RA with C_RES, duty-cycled constant-gm bias held on 2 pF, latched clock-loss detector |
| `adc_core` | `analog/adc_core.sp` | the top, connecting the blocks; included by the whole-converter decks |
| `nssar_ctrl` | `rtl/nssar_ctrl.sv`, described in `doc/nssar_ctrl.md` | slot counter, SAR register with a clock gate for each DAC bit, gated phase flops, DAC control, refresh, code register, restart after clock loss |

In the whole-converter decks the logic runs as its RTL in Icarus through ngspice's `d_cosim`, behind bridges with 250 ps
clock-to-output delay and 80 ps edges (`benches/adc_system.inc`). `flow/run_flow.py` runs the kit's stock ORFS flow on it
(sg13g2_stdcell, slow and fast corners, a 5 % derate) and takes its power from the routed netlist at one conversion per
microsecond.

The model (`model/`) follows the loop's equations: the SAR with the half-LSB step, the DAC from the netlist's capacitor
areas with the kit's cap_cmim mismatch, the comparator's offset, noise and weight k, the RA's gain, droop and compression,
the share into C_INT with its pole and loss, and the noise of sampling, RA and comparator. The `model` and `converter`
benches measure its parameters with short block runs at the corner (`benches/model_blocks.py`). The RA's gain, droop,
compression and offset are measured with the top plates at the common mode that each input common mode gives them during
the comparisons, V_CMT + alpha (vref/2 - v_in,cm), so each input common mode has its own c
(`doc/notes/model-gain-common-mode.md`). The datasheet is `doc/datasheet.rst`.

## Set-up

The machine needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, OpenROAD with ORFS in `$FLOW_HOME`,
Yosys, KLayout, Magic, Netgen, Python 3 with the packages in `requirements.txt` (numpy, scipy, matplotlib, pytest and cocotb),
and the `signoff` command. `signoff` is the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does | CPU time |
|---|---|---|
| `make test` | the tests of the project's own measurements and of the model | 47 s |
| `make converter` | whole converter at typical, writes `doc/converter_typ.png` (code against input); draws the layout and runs the flow first when their outputs are missing or stale | 964 s from a fresh clone of c0cfbdd, of which the `converter` bench run took 773 s by its own count |
| `make layout` | draws ra_core into `build/gds/ra_core.gds` | 7 s |
| `make logic` | the logic bench against the model and the reset test, in `build/logic` | 32 s |
| `make flow` | the logic's ORFS flow, timing and routed power, in `build/flow` | 162 to 206 s |
| `make model-plots` | the model's spectrum, SNDR sweeps and NTF at typ, into `doc/` | 608 s |
| `make crossings` | outside CI: the blocks at the crossings and the converter at 0.45 and 0.55 V input common mode | not measured |
| `make agreement-offset` | outside CI: the typ converter and the model with a deliberate 1 mV comparator offset | 248 s, until the record stopped (below) |
| `make comparator-clocked` | outside CI: k at the first and eighth decision of the comparator clocked every 62.5 ns | 1,745 s (its three runs go side by side) |

Every target that draws, simulates or routes first checks `$PDK_ROOT/ihp-sg13g2` or `$FLOW_HOME/platforms/ihp-sg13g2` and
stops with the missing path's name. The CPU times are user plus system time from `/usr/bin/time`, one target at a time, on
this project's 8-core machine while other simulations shared it. `make converter` ran in a fresh clone of commit c0cfbdd,
`make model-plots`, `make agreement-offset` and `make comparator-clocked` in a fresh clone of commit 430351a, the others in
the work tree between ffbcaf4 and 430351a.
The typ record's own CPU time varies by about a tenth with the machine's load (`doc/notes/converter-cpu-time.md`). The copy
of `make agreement-offset` stopped with 'timestep too small' at 2.70 us, as recorded in that note. `make crossings` starts
up to eight simulations at once and six whole-converter records, so it was not run for this table.

`.ci/run` builds everything, runs `make test` and runs `signoff run` on each configuration in `signoff/`: `adc.toml` (every
row of the converter, kind models, with `ra_core` extracted) and `ra_core.toml` (the drawn core alone, kind analog, with DRC,
LVS and extraction).

## Repository

| Folder | Contents |
|---|---|
| `analog/` | one block a file, hand-written SPICE |
| `benches/` | ngspice decks and the scripts that measure them |
| `model/` | the Python model of the loop |
| `rtl/`, `tb/` | SystemVerilog logic, its simulation wrappers and its benches |
| `flow/` | the ORFS script, its settings and constraints |
| `layout/` | the KLayout script of the drawn core and its picture script |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest, with inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes |

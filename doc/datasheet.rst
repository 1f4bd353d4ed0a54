ponsar_noiseshaper datasheet
============================

A first-order noise-shaping SAR ADC, hard IP on IHP SG13G2 (sg13_lv devices, 1.2 V), for a bridge-sensor interface. A 9-bit
SAR resolves each sample at 1 MS/s from a 16 MHz clock. After the ninth decision the DAC takes a half-LSB step, so the top
plates hold the residue. A duty-cycled open-loop residue amplifier (RA) integrates it onto C_RES for one clock, C_RES shares
its differential charge with a passive integrator C_INT, and the comparator adds k times the integrator voltage through a
second input pair in the next conversion. The RA and its bias draw current only while clocked, so the converter's power
scales with its sample rate. The output is one 9-bit code per conversion. Decimation by 16 to a 31.25 kHz band is left to the
host (the model decimates with an ideal low-pass).

With a = C_INT/(C_INT + C_RES) and c = k G (1 - a), G being the RA's gain from the top plates:

- STF = 1,
- NTF(z) = (1 - a z^-1)/(1 - (a - c) z^-1), stable for c < 1 + a.

The design aims at a ≈ 0.89 and c ≈ 1. The top-plate attenuation alpha cancels from the loop because the comparator and the
RA both see the attenuated top plates.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Contents
   * - ``sampler``
     - ``analog/sampler.sp``
     - bootstrap circuit per side for the bottom-plate input switches
   * - ``dac``
     - ``analog/dac.sp``
     - split binary cap_cmim array per side (128u to 1u plus 1u for the half-LSB step, about 1.09 pF), three-state
       bottom-plate drivers, top-plate switches, V_CMT divider (0.6 vref)
   * - ``comparator``
     - ``analog/comparator.sp``
     - StrongARM with main and auxiliary pairs on separate saturated tails, SR latch
   * - ``integrator``
     - ``analog/integrator.sp``
     - C_INT (0.665 pF per side), differential-only share from C_RES, common-mode hold
   * - ``ra_core`` (drawn)
     - ``analog/ra_core.sp``, ``layout/ra_core.py``
     - duty-cycled RA with C_RES (51 fF), constant-gm bias held on 2 pF and refreshed every 16 conversions, latched
       clock-loss detector; 101.1 um x 273.9 um
   * - ``nssar_ctrl``
     - ``rtl/nssar_ctrl.sv``
     - slot counter, SAR register with a clock gate per DAC bit, phases, refresh, code register, restart after clock loss
       (sg13g2_stdcell, ``doc/nssar_ctrl.md``)

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``vinp``, ``vinn``
     - in
     - differential input, ±1.0 V full scale, common mode 0.5 ± 0.05 V, driven through 1 kOhm per side
   * - ``vref``
     - in
     - 1.0 V reference
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V (1.08 to 1.32 V)
   * - ``clk``
     - in
     - 16 MHz ± 1.5 %, sixteen clocks per conversion
   * - ``rst_n``
     - in
     - low: conversions stop, phases clear asynchronously, integrator cleared
   * - ``code[8:0]``
     - out
     - offset binary, input = (code - 255.5) LSB with LSB = 2 V/512 = 3.906 mV
   * - ``code_valid``
     - out
     - high for slot 14 of each conversion, from the third conversion after a reset or a clock-loss restart

Timing
------

A conversion takes sixteen 62.5 ns slots.

.. list-table::
   :header-rows: 1

   * - Slot
     - Action
   * - 0 to 1
     - track: bottom plates follow the input, top plates at V_CMT
   * - 2
     - the top plates open on the rising edge (the sampling instant), the input switches half a clock later
   * - 3 to 11
     - nine comparisons on rising edges, the DAC updated in the low half; the half-LSB step follows the ninth
   * - 12
     - RA on for one clock
   * - 13
     - C_RES shares with C_INT
   * - 14 to 15
     - C_RES reset, code out with ``code_valid``

A refresh conversion (the first after a reset or restart and every sixteenth) runs the bias from slot 0 and samples it onto
the 2 pF hold capacitor until slot 10. If no clock edge arrives for about 0.3 to 3 us, ``ra_core`` turns the RA and the bias
off and latches ``clock_lost``. When the clock returns, the logic restarts as after a reset, so no halt leaves a wrong bias
held, and the RA's tied outputs are parked on V_CMT while the trip is latched. The converter runs only at 16 MHz and 1 MS/s:
the logic has no request input yet, a slower clock changes the RA's gain, which follows the clock period, and a clock
stopped between conversions trips the detector. The RA's gain at ss, 1.08 V, 105 C sets the clock's tolerance: at 16.32 MHz
it reads 12.99 with the top plates 50 mV high, below 13, so the tolerance is ± 1.5 % (extracted, ``ra_gain`` by
``signoff sim`` at 0fc1505's circuit).

Electrical characteristics
--------------------------

From the ``converter`` records of the clean-clone run named under Results (extracted), and from the benches and the logic
as stated. The record's supplies are ideal sources: vdd directly, vref through 10 Ohm with no decoupling outside the
cell, and the clock through 50 Ohm with 100 ps edges.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Source
   * - vdd current at 1 MS/s, analog blocks (average over 16 conversions)
     - 5.80 µA
     - 4.65 µA
     - 7.84 µA
     - extracted, ``converter`` (charge drawn over 16 µs)
   * - vdd current at 1 MS/s, routed logic (1.2 V)
     - 23.5 µA
     - 
     - 
     - routed, ``logic_flow`` (28.2 µW at 1.2 V)
   * - vref current at 1 MS/s (DAC and the V_CMT divider, about 3 µA of it)
     - 4.08 µA
     - 3.92 µA
     - 4.30 µA
     - extracted, ``converter``
   * - vref source assumed
     - 10 Ohm, no external decoupling
     - 
     - 
     - bench (``benches/adc_stimulus.inc``)
   * - clk: frequency, duty cycle, edges
     - 16 MHz, 50 %, 100 ps
     - 
     - 
     - bench; the logic uses both edges
   * - Edge that loads ``code``, and where to sample it
     - the rising edge that starts slot 14; sample ``code`` on the rising edge that ends slot 14, while ``code_valid`` is high
     - 
     - 
     - RTL (``rtl/nssar_ctrl.sv``)
   * - Hold of ``code`` after that sampling edge
     - 15 clocks (937.5 ns), until the next conversion's slot 14
     - 
     - 
     - RTL
   * - Latency from the sampling instant (rising edge that starts slot 2) to ``code`` loaded, to the host's sampling edge
     - 12 clocks (750 ns), 13 clocks (812.5 ns)
     - 
     - 
     - RTL
   * - From the first rising clock edge after ``rst_n`` rises to the first valid code's sampling edge
     - 47 clocks (2.9375 µs); ``code_valid`` rises in slot 14 of the third conversion
     - 
     - 
     - RTL, ``logic_reset``
   * - Current with the clock running and no conversion
     - not applicable: every clock cycle belongs to a conversion
     - 
     - 
     - RTL

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - typ
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - fast
     - ff
     - 1.32 V
     - 105 C
     - bcs

Nothing is trimmed.

Results
-------

The figures below come from ``.ci/run`` on a clean clone of commit 837b064 with an empty HOME, which runs ``signoff run``
on ``signoff/adc.toml`` and ``signoff/ra_core.toml``; its verdicts were SIGNOFF OPEN for adc (the one failing row,
``decisions_against``, is on the pending list) and SIGNOFF PASS for ra_core. "Extracted" marks figures simulated with
``ra_core`` from its extracted layout (capacitance only) and every other block from its schematic with estimated wire
loads; this holds for every transistor figure here. "Model" marks figures of the Python model (``model/``), whose
parameters come from short block runs at the same corner inside the same bench. ngspice has no periodic noise analysis,
so every noise figure of a clocked block is an estimate from ``.noise``. Each figure is given with its unit; two values
joined by "and" are a pair, two joined by "to" a range.

"Worst of the input common modes" in the SNDR row is the lowest of the three medians; at typ that is 0.45 V (75.11 dB, against
75.14 dB at 0.5 V and 75.16 dB at 0.55 V).

How the model is compared
~~~~~~~~~~~~~~~~~~~~~~~~~

The ``converter`` bench runs one 18-conversion record of a -1 dBFS sine on transistors, then the model twice with the block
parameters measured at the same corner. For the row ``model_agreement`` the model starts from the transistors' integrator
voltage at the first valid sampling instant and takes the transistors' nine decisions of each of the 16 valid conversions,
so that both compute the residue, the RA, the share and the integrator from the same codes; the row compares the rms of
the two integrator records after each share (the transistors' at the next sampling instant, and at the record's end for the
last). The model's input is the source as it was ``sampling_lag_s`` before each sampling instant, which its block runs
measure on a ramp. The free-running comparison, in which the model takes its own decisions, is printed beside it with no
limit: two free records part once one decision differs, and the rms of 16 samples of two parted records differs by about
25 % even within one loop (``doc/notes/model-agreement.md``).

Rows of the specification
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row (specification)
     - Limit
     - typ
     - slow
     - fast
     - Source, bench
   * - SNDR at -1 dBFS, median of 20 DAC seeds, worst of the input common modes 0.45, 0.5 and 0.55 V
     - ≥ 70 dB
     - 75.11 dB
     - 75.07 dB
     - 75.13 dB
     - model, ``model``
   * - SNDR stretch, SFDR stretch (gate nothing)
     - ≥ 76 dB, ≥ 80 dB
     - 75.11 dB, 78.29 dB (both missed)
     - 
     - 
     - model, ``model``
   * - Model against transistors, rms of the integrator output on the transistors' own decisions
     - ≤ 15 %
     - 7.13 %
     - 13.21 %
     - 8.15 %
     - model and extracted, ``converter``
   * - Worst code against the sampled input
     - ≤ 4 LSB
     - 0.96 LSB
     - 1.49 LSB
     - 1.12 LSB
     - extracted, ``converter``
   * - Mean of 16 codes at -0.9, 0, +0.9 FS (worst level)
     - ≤ 0.4 %FS
     - 0.0195 %FS
     - 0.0195 %FS
     - 0.0073 %FS
     - extracted, ``adc_static``
   * - Whole-ADC power, analog on transistors and logic routed; the row binds at typ, and slow and fast add the routed logic power at typ to the corner's analog power
     - ≤ 40 µW at typ
     - 39.23 µW
     - 37.13 µW
     - 42.85 µW
     - extracted and routed, ``converter``
   * - RA gain just before a bias refresh
     - 13 to 24
     - 17.52
     - 15.52
     - 18.32
     - extracted, ``ra_gain``
   * - RA gain, 30 mismatch samples at slow
     - 13 to 24
     - 
     - 14.18 to 16.58
     - 
     - extracted, ``ra_gain``
   * - RA and bias energy per conversion (binds at typ)
     - ≤ 1.5 pJ
     - 1.47 pJ
     - 0.94 pJ
     - 2.26 pJ
     - extracted, ``ra_gain``
   * - RA and bias current with clocks halted
     - ≤ 100 nA at fast
     - 
     - 
     - 46.9 nA
     - extracted, ``ra_halt``
   * - Bias settling to 0.1 % from zero
     - ≤ 500 ns
     - 336 ns
     - 350 ns
     - 249 ns
     - extracted, ``bias_start``
   * - Logic bench failures, conversions checked
     - 0, ≥ 1000
     - 0, 1225
     - 
     - 
     - RTL, ``logic_bench``
   * - Outputs unknown after reset
     - 0
     - 0
     - 
     - 
     - RTL, ``logic_reset``
   * - Routed logic: setup and hold slack at slow, at fast (5 % derate), router violations
     - ≥ 0 ns, 0
     - 1.77 ns, 0.34 ns; 2.92 ns, 0.11 ns; 0
     - 
     - 
     - routed, ``logic_flow``

Own figures
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Own figure
     - Target
     - typ
     - slow
     - fast
     - Source, bench
   * - RA gain over ss and ff, 1.08 and 1.32 V, -40 and 105 C, top plates at V_CMT and ± 50 mV (``ra_gain_range``)
     - 13 to 24
     - 
     - 13.26 to 17.14
     - 16.11 to 22.57
     - extracted, ``ra_gain``
   * - RA gain, 10 mismatch samples at ff, 1.32 V, -40 C (``ra_gain_mismatch_cold``)
     - 13 to 24
     - 
     - 
     - 20.50 to 23.85
     - extracted, ``ra_gain``
   * - RA gain with the top plates at V_CMT - 50 mV and + 50 mV
     - 13 to 24
     - 17.44 and 17.54
     - 15.31 and 15.67
     - 18.35 and 18.26
     - extracted, ``ra_gain``
   * - RA gain at the ends of the clock range: ss, 1.08 V, 105 C at 16.24 MHz and ff, 1.32 V, -40 C at 15.76 MHz, top plates at V_CMT and ± 50 mV
     - 13 to 24
     - 
     - 13.05 to 13.14
     - 22.83 to 23.05
     - extracted, ``ra_gain`` at 0fc1505's circuit: ``--at tslot=6.157635e-08`` by ``signoff sim``, and at 15.76 MHz a copy
       of its deck that runs to 16.6 us (``doc/notes/ra_core-gain-wire-loads.md``)
   * - Least drain-source voltage of the RA pair and tail over the amplifying slot
     - 
     - 366 mV, 284 mV
     - 283 mV, 227 mV
     - 447 mV, 337 mV
     - extracted, ``ra_gain``
   * - Bias settling over supply and temperature (``bias_startup_range``), worst at ss, 1.08 V, 105 C
     - ≤ 500 ns
     - 
     - 480 ns
     - 
     - extracted, ``bias_start``
   * - SNDR over supply and temperature (``sndr_range``), median of 20 seeds
     - ≥ 70 dB
     - 
     - 74.71 to 75.07 dB
     - 75.08 to 75.44 dB
     - model, ``model``
   * - Transistor decisions against the model's comparator by over three sigma of its noise (``decisions_against``)
     - ≤ 1
     - 2 (missed)
     - 3 (missed)
     - 1
     - model and extracted, ``converter``
   * - Model against transistors, free-running
     - 
     - 16.1 %
     - 8.1 %
     - 26.9 %
     - model and extracted, ``converter``
   * - Analog and reference power (logic excluded)
     - 
     - 11.03 µW
     - 8.93 µW
     - 14.65 µW
     - extracted, ``converter``
   * - Routed logic power at one conversion per microsecond
     - 12 µW (plan)
     - 28.2 µW
     - 
     - 
     - routed, ``logic_flow``
   * - V_CMT at the first valid code against 0.6 vref
     - ≤ 5 mV
     - 1.22 mV
     - 0.01 mV
     - 2.19 mV
     - extracted, ``converter``
   * - Integrator common mode against V_CMT, sine record
     - ≤ 10 mV
     - 4.42 mV
     - 1.62 mV
     - 8.16 mV
     - extracted, ``converter``
   * - Comparator decision for 1 mV
     - ≤ 15 ns
     - 4.7 ns
     - 6.9 ns
     - 3.8 ns
     - schematic, ``comparator``
   * - Comparator input noise at its main pair, estimate from .noise
     - ≤ 300 µV
     - 205 µV
     - 154 µV
     - 262 µV
     - schematic, ``comparator``
   * - k with both inputs at V_CMT
     - 0.397 to 0.661
     - 0.529
     - 0.519
     - 0.535
     - schematic, ``comparator``
   * - Largest change of k, main pair ± 50 mV or integrator ± 10 mV
     - ≤ 25 %
     - 3.2 %
     - 3.8 %
     - 3.4 %
     - schematic, ``comparator``
   * - k over 10 mismatch samples at slow
     - 0.397 to 0.661
     - 
     - 0.502 to 0.535
     - 
     - schematic, ``comparator``
   * - Comparator tail margin above saturation
     - ≥ 100 mV at slow
     - 168 mV
     - 116 mV
     - 223 mV
     - schematic, ``comparator``
   * - RA gain after a clock-loss restart, least and greatest
     - 13 to 24
     - 17.56 and 17.56
     - 15.60 and 15.60
     - 19.33 and 19.33
     - extracted, ``ra_restart``
   * - Gain after a restart against the undisturbed run
     - ≤ 1 %
     - 0.010 %
     - 0.063 %
     - 0.002 %
     - extracted, ``ra_restart``
   * - Integrator pole a from its block bench
     - about 0.89
     - 0.879
     - 0.882
     - 0.879
     - schematic, ``integrator``
   * - Sampler on-resistance, 0 to 1 V
     - ≤ 500 Ω
     - 172 Ω
     - 299 Ω
     - 145 Ω
     - schematic, ``sampler``

Loop figures
~~~~~~~~~~~~

These are the model's parameters as its block runs measured them in the same sign-off run (``model`` bench, at an input common
mode of 0.45 V where one value is given; the lowest SNDR is at 0.45 V at typ and slow and at 0.55 V at fast). Both comparator noise figures are the
pairs' input-referred density from ``.noise`` integrated up to 1/(2 T), T being the integration time: the ``comparator``
bench (own figures) reads T at each corner, the model's block run (``benches/model_comparator.sp``) takes the 2.5 ns of typ
at every corner, with the main pair at the top plates' common mode of a 0.45 V input. T is longer at slow and shorter at
fast, so the bench's figure is lower at slow (154 against 183 µV) and higher at fast (262 against 234 µV). Both integrator
poles include the restore of C_RES: the ``integrator`` bench (own figures) reads a from whole conversions fed a constant
residue from an ideal source, the model's block run fits it over a refresh period of the RA's own outputs, and the two
differ by up to 0.003.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - c = k G (1 - a) at input common modes of 0.45, 0.5 and 0.55 V (own rows, 0.6 to 1.6)
     - 1.13, 1.16, 1.19
     - 0.97, 0.99, 1.00
     - 1.20, 1.24, 1.28
   * - k at input common modes of 0.45, 0.5 and 0.55 V
     - 0.515, 0.530, 0.544
     - 0.505, 0.520, 0.535
     - 0.520, 0.535, 0.549
   * - RA gain G from the top plates at 0.45, 0.5 and 0.55 V, just before a refresh
     - 17.54, 17.52, 17.45
     - 15.66, 15.52, 15.33
     - 18.25, 18.32, 18.36
   * - RA gain G after a refresh and just before the next, at 0.45 V
     - 17.61, 17.54
     - 15.71, 15.66
     - 19.27, 18.25
   * - Integrator pole a, restore included, and loss between shares
     - 0.875, 0.76 %
     - 0.878, 0.72 %
     - 0.873, 0.87 %
   * - Top-plate attenuation alpha
     - 0.894
     - 0.901
     - 0.884
   * - Input held before the top plates open (``sampling_lag_s``, dac deck on a ramp)
     - 6.0 ns
     - 14.1 ns
     - 3.0 ns
   * - Comparator noise at the top plates, estimate from ``.noise``
     - 205 µV
     - 183 µV
     - 234 µV
   * - RA noise at the top plates, estimate from ``.noise`` (schematic amplifier and bias)
     - 97 µV
     - 85 µV
     - 102 µV
   * - RA offset at the top plates, at 0.45 V
     - 0.14 mV
     - 0.15 mV
     - 0.10 mV
   * - RA gain compression, relative loss per V² of top-plate residue, at 0.45 V
     - 215
     - 127
     - 405
   * - SNDR of the DAC seed with the lowest figure
     - 65.5 dB
     - 65.5 dB
     - 65.5 dB

The 20 seeds differ only in the DAC's capacitor mismatch, so the spread from the lowest seed above to the median in the
rows comes from that mismatch alone.

Offset before trim
~~~~~~~~~~~~~~~~~~

The offset binds nothing and is not trimmed. The ``comparator`` bench prints the comparator's input offset
(``offset_mv``) for each of its 10 mismatch samples at slow: in the run named above it spans -3.72 to 2.26 mV
(schematic comparator). The loop shapes a comparator offset like quantization noise, so at the output it appears
multiplied by NTF(1) = (1 - a)/(1 - a + c), about 0.1.


Plots
-----

Each plot is a small PNG in ``doc/``, drawn by the command beside it from the sign-off run named above (``make
model-plots`` draws the model's plots from a fresh typ run).

.. list-table::
   :header-rows: 1

   * - Plot
     - Command
   * - ``doc/spectrum_typ.png``: output spectrum at typ, model, DAC mismatch seed 1
     - ``python3 benches/plot_model.py build/signoff/adc/spec/model/typ doc``
   * - ``doc/sndr_level.png``: SNDR against input level, model, median of 5 seeds
     - ``python3 benches/plot_model.py build/signoff/adc/spec/model/typ doc``
   * - ``doc/sndr_tone.png``: SNDR against tone frequency at -1 dBFS, model
     - ``python3 benches/plot_model.py build/signoff/adc/spec/model/typ doc``
   * - ``doc/ntf.png``: NTF with the measured a and c, and at c = 0.6 and 1.6
     - ``python3 benches/plot_model.py build/signoff/adc/spec/model/typ doc``
   * - ``doc/converter_typ.png``: code against input, transistors at typ
     - ``python3 benches/plot_codes.py build/signoff/adc/spec/converter/typ doc/converter_typ.png LABEL`` (``make converter``
       draws it from a fresh typ run)
   * - ``doc/ra_core_layout.png``: the ``ra_core`` layout
     - ``klayout -zz -r layout/plot.py``
   * - ``doc/ra_gain.png``: RA gain just before a refresh at the corners and over the 30 mismatch samples at slow, extracted
     - ``python3 benches/plot_signoff.py build/signoff/adc doc``
   * - ``doc/power.png``: power at typ, analog and reference on transistors and the routed logic
     - ``python3 benches/plot_signoff.py build/signoff/adc doc``

.. image:: spectrum_typ.png
.. image:: sndr_level.png
.. image:: sndr_tone.png
.. image:: ntf.png
.. image:: ra_core_layout.png
.. image:: ra_gain.png
.. image:: power.png

Known limitations
-----------------

- On the transistors' own decisions the model meets 15 % (7.1, 13.2 and 8.2 % at typ, slow and fast), but 2, 3 and 1 of
  the transistors' decisions in a record go against the model's comparator input by more than three sigma of its noise,
  against at most 1 (``decisions_against``, pending). They stay with the transistors' own integrator voltage in the
  margin, so they are the comparator's (``doc/notes/model-agreement.md``).
- The comparator's k follows the inputs of earlier clocks: a clocked run of its bench fixture reads 0.485 to 0.671 at the
  eighth decision, against 0.529 from a reset state (typ, schematic). No CI row holds this yet; a fix tried in a scratch copy is
  in ``doc/notes/comparator-clocked-k.md``.
- The RA's gain falls by about a fifth from 0.5 LSB to 4 LSB of residue at ff, 1.32 V, -40 C (first redrawn core,
  schematic), because the stage regenerates mildly within its one clock and its gain follows the ratio of its cross-coupled
  and diode loads. V_CMT at the first valid code was up to 8.4 mV off at input common modes of 0.45 and 0.55 V before the
  V_CMT divider was cut to a third, and the crossings have not run again since (``doc/notes/crossings.md``).
- If the clock stops within the three clocks after a reset or a restart, while ``lost_clear`` is still asserted, the trip is
  cleared without a restart and the bias has 592 ns to start before the hold opens (``doc/notes/nssar_ctrl-start-phases.md``).
- ``rst_n`` reaches the logic's asynchronous resets directly, so the host must release it away from a rising clock edge.
- The clean-clone run named above took 17,892 s of CPU by ``times`` (2,757 s of wall time on 8 cores), against the 12,000 s
  that a 2-core machine finishes in CI's 120 minutes; a whole-converter record takes 640 to 820 s of its own CPU (README,
  ``doc/notes/converter-cpu-time.md``).
- Conversions run whenever the clock runs: the logic has no request input, and a clock stopped between conversions for
  more than about 0.3 to 3 us trips the clock-loss detector, which restarts the converter and discards two codes. Lower
  sample rates are not supported yet.
- The logic's clock gates are the kit's ``sg13g2_lgcp_1``, which the kit's Liberty marks ``dont_use``; the flow times and
  routes it with the kit's data, and the choice stays open (``doc/notes/logic-flow.md``).

Design review
=============

The plan was reviewed before design work started by reviewers who had no part in it. They worked concrete cases through the
plan by hand and with small behavioural loop models, and simulated no circuits. Every finding below changed the plan, and no
requirement was eased. The last column names the test or run that now covers the finding, or says that it is not built yet
(each such item is listed in ``signoff/pending``).

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 36

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - R1
     - The main and auxiliary pairs share the StrongARM tail, so k follows the integrator's common mode. +9 mV at G = 24 gives
       c > 1.89 and an unstable loop, and -60 mV gives c = 0.1.
     - Only differential charge reaches C_INT, whose common mode is held at V_CMT within 10 mV. k is measured at the corner
       and the model takes the measured value. c must stay within 0.6 to 1.6.
     - ``comparator`` bench: ``k`` at V_CMT, ``k_main_low``, ``k_main_high``, ``k_int_low``, ``k_int_high`` and
       ``k_spread_pct`` with the main pair at V_CMT ± 50 mV and the integrator at V_CMT ± 10 mV. ``integrator`` bench:
       ``cm_error_mv``. ``converter`` bench: ``int_cm_error_mv`` on transistors (own row, at most 10 mV). The ``model``
       bench measures k at the corner and prints c at each input common mode (own rows ``loop_coefficient_cm045`` to
       ``_cm055``, 0.6 to 1.6).
   * - R2
     - C_RES floats during the comparisons, and the ±0.45 V top-plate swings leave 1 to 2 fC on it with the input's sign
       (HD3 near -71 dBc).
     - C_RES stays in reset and the RA's nodes are clamped until ``amp_en`` rises in slot 12.
     - ``ra_gain`` bench: ``swing_diff_mv``, the difference of two zero-residue outputs after swings of each sign.
   * - R3
     - A clock halted in slot 12, or in slots 0 to 10 of a refresh conversion, leaves the RA or the bias on (1.6 to 3.4 µA
       at fast).
     - A clock-loss detector in ``ra_core`` opens the hold switch and turns the RA and the bias off wherever the clock stops.
     - ``ra_halt`` bench: the clock stopped high and low in slot 12, in slot 5 of a refresh conversion and between
       conversions, worst current as ``idle_na``.
   * - R4
     - If the hold switch opens 100 ps after the bias stops, C_B loses 4.6 mV and G falls from 16.2 to 14 at -40 C.
     - ``bias_hold`` opens on the falling edge in slot 10 and ``bias_en`` falls at the end of slot 10. The same
       break-before-make separates ``share`` and ``res_rst``.
     - ``rtl/nssar_ctrl.sv`` sets each edge pair from opposite clock edges. ``logic_bench`` checks both pairs at every
       clock edge (row ``logic_failures``). ``ra_gain`` bench: ``vb_step_mv`` and ``refresh_gain_pct``.
   * - R5
     - Without clock gating the logic costs about 28 µW and the whole ADC about 43 µW.
     - The SAR register and the code and refresh registers run on gated clocks.
     - Clock gates are in ``rtl/nssar_ctrl.sv``, one for each DAC bit. ``logic_flow`` reports the routed logic power at
       one conversion per microsecond, and ``converter`` adds it to the analog power for the ``adc_power`` row: 37.2 µW
       at typ, of which 28.2 µW is logic (clean-clone run of e170bcc, ``doc/notes/logic-flow.md``).
   * - R6
     - The separate benches needed 288 whole-converter conversions, about 45 minutes of CI.
     - One 18-conversion sine record per corner serves ``convert``, ``model_agreement`` and ``adc_power``, and the static
       levels run as separate jobs.
     - ``converter`` prints ``cpu_per_conversion_s``, the README keeps the figure at typical, and ``.ci/run`` prints the
       CPU time of every bench run from the run's own usage and of the whole run from ``times``. The clean-clone run of
       e170bcc summed elapsed times and printed 37,314 s, which was not CPU. The clean-clone ``.ci/run`` of c0cfbdd used
       17,192 s of CPU by ``times`` (2,581 s of wall time on 8 cores), which stays on the pending list against the
       12,000 s that a 2-core machine finishes in CI's 120 minutes (``doc/notes/converter-cpu-time.md``).
   * - R7
     - Without offsets in the model, a 0.25 LSB offset on transistors gives a 21 % median disagreement on the integrator rms.
     - The model takes offsets, charge steps, k, G and its droop, compression, C_RES, C_INT, alpha and leakage from the block
       benches at the corner.
     - ``converter`` runs the model with its own block runs at the corner and prints ``rms_error_pct`` (row
       ``model_agreement``), which is still missed (``doc/notes/model-agreement.md``). ``make agreement-offset`` repeats
       it with a deliberate 1 mV comparator offset.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Finding
     - Fix
     - Covered by
   * - M1
     - The half-LSB step moves exactly one 0.5u half on the p side.
     - ``rtl/nssar_ctrl.sv`` (bit 0 touches ``dac_pa[0]`` or ``dac_pb[0]`` only). ``logic_bench`` checks that the step
       moves that one half and that the final DAC level lies within half an LSB of the model's quantizer input, and the
       planted fault ``tests/faults/half_step_both_sides.patch`` must fail it. The slot-12 residue check on transistors
       is not built.
   * - M2
     - c = alpha k G (1 - a) is budgeted within 0.6 to 1.6, and the shaped quantization line is 84 ± 3 dB.
     - c is computed from the block figures (alpha from ``dac``, k from ``comparator``, G from ``ra_gain``, the share ratio
       from ``integrator``) and kept in the README. A fit from the 16-conversion transistor record was tried and dropped,
       because 16 conversions cannot separate c from the quantization error. The ``model`` bench prints c at each input
       common mode at every corner.
   * - M3
     - The ideal transfer is input = (code - 255.5) × LSB.
     - ``benches/adc_measure.py`` and its tests, used by ``adc_static`` and ``converter``.
   * - M4
     - The model bench uses a coherent tone near 3 kHz with ten harmonics in band.
     - ``model`` bench (``model/records.py``): bin 197 of 2^16 conversions, 3.006 kHz. The datasheet plots SNDR against the
       tone frequency.
   * - M5
     - The clock is fixed at 16 MHz ± 1.5 %, and lower sample rates come from idle clocks between conversions.
     - The datasheet's Timing section (``doc/datasheet.rst``).
   * - M6
     - The input common mode is 0.5 ± 0.05 V.
     - All benches use 0.5 V. The crossings at 0.45 and 0.55 V are not run yet.

Second round
------------

A second reading of the plan against the specification found two faults in the first round's fixes (S1, S2), which the
first cut's figures bear out. A further reading of the changed plan with the first-cut netlists and logic found S3 to S7.
Each changed the plan, and no requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 36

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - S1
     - Serious. The input common mode moves the top plates by up to ±48 mV from V_CMT during the comparisons, while C_INT
       stays at V_CMT. With one shared tail in weak inversion k rose to about 1.2 at 0.55 V (c above 1 + a) and fell to
       about 0.25 at 0.45 V. A 64-conversion record of the first cut at 0.55 V grew into a limit cycle at fs/2.
     - Each comparator pair has its own current-limited tail in saturation, so k follows the width ratio. c must stay
       within 0.6 to 1.6 at input common modes of 0.45, 0.5 and 0.55 V.
     - ``comparator`` bench: k with the main pair at V_CMT ± 50 mV and the integrator at V_CMT ± 10 mV (own row
       ``k_spread``, at most 25 %) and over 10 mismatch samples at slow (own row ``k_mismatch``). ``ra_gain`` with the
       top plates at V_CMT ± 50 mV (own row ``ra_gain_top_offset``). Whole converter at 0.45 and 0.55 V at typ, slow and
       fast in ``make crossings``, with the integrator's growth and the lag-1 correlation of the code error (the
       integrator stays within 6 mV at both common modes and every corner, see ``doc/notes/crossings.md``). The ``model``
       bench prints c with k measured at each input common mode (own rows ``loop_coefficient_cm045`` to ``_cm055``).
   * - S2
     - Serious. A clock stopped for 5 µs in slot 9 of a refresh conversion left ``bias_en`` and ``bias_hold`` high once
       the detector released, so C_B held a bias that had restarted from zero for 16 conversions while every code was
       marked valid.
     - The trip is latched and reported as ``clock_lost``. The hold switch stays open and the RA and bias stay off until
       the logic raises ``lost_clear``, and the logic restarts as after a reset with a full refresh and invalid codes
       until the third conversion.
     - ``ra_restart`` bench: ``ra_core``, the integrator and the logic, clock stopped 5 µs in slot 9 of a refresh
       conversion and 50 µs between conversions (own rows on the gain, its change and the codes marked valid).
       ``logic_bench`` trips the logic in many slots, with the clock stopped or running, and checks ``lost_clear``,
       ``int_clr``, the refresh and the codes marked valid after each restart.
   * - S3
     - Serious. The decks hold the clock low at the operating point, so a latched detector trips at t = 0 and a trip
       latched before reset would outlive it. ``adc_static`` would average 15 codes without failing.
     - The latch is set-dominant, and the logic asserts ``lost_clear`` while ``rst_n`` is low and for the first clocks
       after its release. Decks without the logic drive ``lost_clear`` themselves.
     - ``benches/static_error.py`` fails unless it finds exactly 16 codes. ``bias_start`` and ``ra_gain`` start from a
       latched trip. ``logic_reset`` starts the logic from unknown registers with ``clock_lost`` latched (row
       ``logic_unknowns``).
   * - S4
     - Minor. V_CMT has a usable window of about 0.55 to 0.60 V. At 0.45 V input common mode and 0.9 of full scale a top
       plate rises to about 1.065 V, and at fast, 105 C and 1.08 V the open PMOS top-plate switch leaked 0.32 LSB before
       the MSB step on the first cut.
     - V_CMT stays 0.6 vref. The top-plate PMOS is 5 µm × 0.25 µm instead of 8 µm × 0.13 µm (see
       ``doc/notes/dac-top-plate-leak.md``). The comparator's tails stay saturated with 0.1 V to spare at slow.
     - ``dac`` bench: ``hold_leak_lsb`` at fast, 1.08 V, 0.45 V common mode and 0.9 of full scale (own row
       ``dac_hold_leak``, at most 0.1 LSB).
   * - S5
     - Minor. The logic's power line was half its size: 36 DAC flops on one gated clock take 10 edges each per
       conversion.
     - Each DAC bit's four flops are clocked only in slot 1 and in their own decision slot.
     - ``rtl/nssar_ctrl.sv`` has a clock gate for each DAC bit. ``logic_flow`` reports the routed power, which is still
       above the logic line (``doc/notes/logic-flow.md``); the ``adc_power`` row is met at typ.
   * - S6
     - Minor. α cancels out of c, because the comparator and the RA both see the attenuated top plates.
     - c = k G (1 - a) with G measured from the top plates.
     - The ``model`` bench's c at each input common mode (own rows ``loop_coefficient_cm045`` to ``_cm055``).
   * - S7
     - Minor. A gain read before the next refresh after a restart reads the interrupted conversion, and costs 16
       conversions of CPU.
     - The gain and the held V_B are compared in a regular conversion after the restart's own refresh against an
       undisturbed run.
     - ``ra_restart`` bench.

Third round
-----------

The landed converter was read against the specification as a designer would at a design review, with short block runs at
the crossings of the specification's ranges and runs of the loop model. Five of its findings are listed here: three concern the residue
amplifier and the model's view of it, two the comparator and the model's comparison. The plan carries each fix, and no requirement
was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 36

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - T1
     - Serious. The RA's gain collapses at 105 C with a 1.08 V supply. The first extracted core gave 3.19 at ss and 2.53 at
       ff there, and 0.94 and 0.77 with the top plates at V_CMT + 50 mV, while ff, 1.32 V, -40 C gave 26.3. The loop model
       at typ loses 70 dB below a gain of about 2.6. The small diode loads left the input pair in triode, and the dc gain
       rested on the difference of the diode and cross-coupled conductances. The sign-off corners never combine hot with
       a low supply.
     - The amplifier was resized for headroom at 1.08 V and 105 C: an 8 µm × 2 µm pair per side, weak-inversion diode
       and cross loads of 3 µm and 4 µm × 1.5 µm, and wide output switches (``doc/notes/ra_core-range-redesign.md``).
     - Own rows ``ra_gain_range`` (``ra_gain.gain`` at the eight combinations of ss and ff, 1.08 and 1.32 V, -40 and
       105 C, top plates at V_CMT and ± 50 mV), ``ra_gain_mismatch_cold`` (10 samples at ff, 1.32 V, -40 C),
       ``bias_startup_range`` and ``sndr_range``. ``ra_gain`` prints the least drain-source voltage of the pair
       (``pair_vds_mv``) and of the tail (``tail_vds_mv``) over the amplifying slot, and the tail switch's drop.
       ``make crossings`` runs the converter at ss and ff, 1.08 V, 105 C and 0.45, 0.5 and 0.55 V input common mode.
   * - U2
     - Serious. The model took k per input common mode but G from one ``ra_gain`` run at V_CMT. At ss, 1.08 V, 105 C the
       first core read 3.19 there (70.6 dB in the model) where an input common mode of 0.45 V puts the top plates at
       V_CMT + 45 mV and the gain at 1.05 (67.6 dB), so ``sndr_range`` would have passed the failing case. At typ, c at
       0.55 V read 1.06 where its own G gives 1.12.
     - The model's block runs measure G, its droop, compression and offset with the top plates at V_CMT + α (vref/2 -
       v_in,cm) for each input common mode, and c is printed with its own G (``doc/notes/model-gain-common-mode.md``).
     - ``model`` bench: ``gain_last_cm045`` to ``gain_last_cm055`` and ``c_cm045`` to ``c_cm055``; own row ``sndr_range`` at the eight
       combinations.
   * - T5
     - Moderate. The comparator's k follows earlier inputs: its fixture clocked every 62.5 ns reads 0.485 at the eighth
       decision with a constant input and 0.671 after a step sequence, against 0.529 from reset (typ, schematic); the pairs'
       tails recharge only in part in reset.
     - Open. Tails precharged to vdd in reset with the auxiliary sink at 6 fingers hold k at every corner (0.519 to 0.566
       clocked), but with it the model agreement at slow read 15.94 % against 15 %, so it is not taken
       (``doc/notes/comparator-clocked-k.md``).
     - ``make comparator-clocked`` outside CI; ``comparator_k_clocked`` in ``signoff/pending``.
   * - T6
     - Serious. The model agreement compared two free-running records, which part once one decision differs by a few
       tenths of a millivolt; the rms of 16 samples of two parted records differs by about 25 % even within one loop.
     - The ``converter`` bench runs the model on the transistors' own decisions from their integrator voltage at the first
       valid code. That showed the model taking the input at the sampling edge, where the top plates hold it 3 to 14 ns
       earlier; the model's block runs now measure that delay on a ramp (``doc/notes/model-agreement.md``). The clean-clone
       run of 023bb21 gave 5.38, 13.8 and 9.7 % at typ, slow and fast.
     - Row ``model_agreement`` (``converter.rms_error_pct``); ``rms_error_free_pct`` printed beside it; own row
       ``decisions_against`` (3, 3 and 1 against at most 1, pending).
   * - T7
     - Serious. ``ra_gain`` left out ``adc_core``'s 4 fF wire loads on resp and resn; with them, ss, 1.08 V, 105 C read 12.75.
     - Benches load C_RES as ``adc_core``; bias resistor 40.3 kOhm.
     - ``ra_gain_range``; ``tests/test_bench_loads.py``.

Review of the redrawn amplifier
-------------------------------

One reviewer who had no part in the new amplifier read it with its sizes, its headroom arithmetic and the eight combinations of
the range, and ran short schematic benches of the first redrawn core (cross ratio 4/3, tail of 23 units, output switches of 3
and 6 µm). The core was then changed as listed. Figures are from the schematic unless marked.

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 36

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - A1
     - Serious. At ff, 1.32 V, -40 C, 5 of 10 mismatch samples read above 24 (worst 25.15, nominal 23.65). The design note's
       mismatch figure was taken on an earlier variant.
     - Tail to 31 units and cross ratio to 1.2, which cuts the regeneration the gain needs, and output switches of 4 and
       8 µm. The 10 samples were run again on the drawn core (see ``doc/notes/ra_core-range-redesign.md``).
     - Own row ``ra_gain_mismatch_cold``.
   * - A2
     - Serious. With a residue of 0.5 LSB the gain at ff, 1.32 V, -40 C read 25.8 against 23.65 at the row's residue, and
       21.1 at 4 LSB, so below about 2 LSB the small-signal gain was above 24.
     - Not changed in the bench: the rows keep the locked bench's residue. The model takes the compression from a 31.2 mV
       run. The less regenerative drawn core has less of it.
     - ``model`` bench (``gain_compression``); listed in ``signoff/pending`` as an open case.
   * - A3
     - Serious. The stage regenerates at every corner: the output slope grew 5 to 10 % every 6.25 ns, a net output
       conductance of -1.9 to -3.4 µS per side, where the note claimed a dc gain of +44 at typ. The gain then rests on a
       near-cancellation.
     - Less regeneration (A1). The note now states the net conductance and the growth of the drawn core, and shows the
       spread over the range and over mismatch.
     - ``ra_gain_range`` and ``ra_gain_mismatch_cold``; ``doc/notes/ra_core-range-redesign.md``.
   * - A4
     - Minor. The output switches, the header and the tail switch open on one edge, and that event moves the held gain by
       -11 to +7 %. At a 29 mV residue one C_RES plate reached 1.47 V on a 1.32 V supply.
     - Not changed. A delayed turn-off of the header and tail switch was not tried.
     - Listed in ``signoff/pending`` as an open case.
   * - A5
     - Minor. ``swing_diff_mv`` read 13.5 mV at ff, 1.08 V, 105 C, which is the bench's own top-plate leak times the gain.
     - Not changed; the figure gates no row.
     - Listed in ``signoff/pending`` as an open case.
   * - A6
     - Minor. ``benches/dac.sp`` loaded each top plate with the old pair (8 µm × 0.5 µm).
     - The stand-in is now 8 µm × 2 µm per side.
     - ``dac`` bench.
   * - A7
     - Minor. The note's dc gain (43/1 read as 44, and the sign) and its common mode held on C_RES after the switches open.
     - The note was rewritten for the drawn core.
     - ``doc/notes/ra_core-range-redesign.md``.

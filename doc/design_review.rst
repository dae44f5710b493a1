Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who were given only the
specification and the plan, and a second review of the plan followed. Each row below is a case
that was worked through the plan and shown to fail, the fix that went into the plan or the
design, and the run or test that covers it now. "Not built yet" means that the part the case
concerns does not exist yet; the case then also stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the OTA inputs at 0.6 V, a ``pfet_01v8`` pair at ss, -40 C needs its source near
       1.75 V, above a 1.71 V supply, so the tail leaves saturation.
     - serious
     - Inputs held at VCMI of about 0.3 V, sized at ss_cold and 1.71 V.
     - ``ota_loop`` prints ``tail_headroom_mv``; project row ``tail_headroom`` (min 50 mV) at
       every corner.
   * - 2
     - Regular-threshold transmission gates at mid-rail at ss_cold reach kilohms, too slow for
       1 pF.
     - serious
     - LVT gates sized for Ron of 500 ohm or less from 0.4 to 1.4 V; NMOS alone at VCMI.
     - ``switch_ron`` sweeps 0.3 to 1.5 V; project row ``switch_ron`` at every corner.
   * - 3
     - A decoupled calibration tap behind tens of kilohms droops by a percent when 1 pF is
       sampled every 500 ns; an undecoupled tap with a 13 ns time constant misses a 40 ns track.
     - serious
     - Calibration taps are not decoupled; segments of at least 5,700 um^2 and at most 1 kohm;
       thresholds come from a separate decoupled string.
     - ``caldac_levels`` samples each level onto 1 pF per side after a +-0.5 V preset; project
       row ``caldac_levels`` at every corner.
   * - 4
     - x2 mode measures Wb times Wf, so a Wb-first calibration ends about 10 x 2^-12 off, and
       mirror-image inputs give no dither.
     - serious
     - Interleave x2-mode and normal-mode conversions from the first sample; keep stage noise or
       dither.
     - The sequencer interleaves +Vref/4, -Vref/4, 0 (x2 mode) and Vref/2 (normal mode). The
       ``lms`` bench runs the engine on the model with stage noise from 1.4e-4 Vref a cycle (rows
       ``lms_wb``, ``lms_wf``, ``lms_samples``); 1e-4 leaves Wb biased by up to 1.76 x 2^-12
       (``doc/failures/lms-quantisation-bias.md``).
   * - 5
     - In the hold phase CH alone feeds back (beta about 0.82) into C1 + C2, so a loop with 60
       degrees in the amplify phase has about 54 degrees there.
     - serious
     - Phase margin of 60 degrees or more in every feedback configuration.
     - ``ota_loop`` reports the lower of the amplify and hold margins (row ``phase_margin``).
   * - 6
     - At ss_hot with 1.0 to 1.1 pF of real load the residue reaches 0.05 % at 18.7 to 20.5 ns,
       against about 15.5 ns available.
     - serious
     - OTA sized at ss_hot (gm 1.7 mS or more, slew current 0.18 mA per side).
     - ``mdac_settling`` at every corner with CH, both comparators, CMFB and wire loads (row
       ``residue_settling``).
   * - 7
     - A fast decision at ff_cold could reach the DAC switches while phase 1 is still on and kick
       CH.
     - serious
     - Comparators strobe only in phase 2, after the DAC gates have opened with phase 1. The
       DAC decode is gated by phase 1 rather than the early phase, so that CH is frozen first
       (see ``doc/failures/mdac-hold-transfer.md``).
     - ``dac_timing`` with a +1 to -1 digit change at 150 mV overdrive; project row
       ``dac_timing`` at every corner.
   * - 8
     - Coefficients taken from the whole-circuit run itself would hide a slip in the block bench.
     - serious
     - ``adc_dc`` first simulates the MDAC block at the corner for Wb and Wf, then corrects the
       whole circuit's digits with them.
     - ``tests/test_adc_dc.py``: a 1 % Wb error fails the figure. A 0.5 % error moves the
       figure by only 1.4 to 1.6 LSB at +-0.95 FS and is a listed miss.
   * - 9
     - No logic edge can be 15 ns from every analog edge, and mode lines that change on CLK's
       rising edge race the decode.
     - moderate
     - Logic clock near the middle of phase 2, 5 ns or more from the early phases; mode bits
       latched in the decode; every bridge delay set.
     - ``adc_dc`` prints ``logic_gap_min_ns``; project row ``logic_gap`` (min 5 ns).
   * - 10
     - The logic runs in d_cosim and draws nothing from the simulated supply.
     - moderate
     - The simulated blocks are budgeted at 3.0 mA; the logic's current is estimated and added.
     - ``adc_dc`` prints ``analog_ma``, ``logic_ma`` and their sum ``supply_ma`` (case 5 of the
       second review).
   * - 11
     - With VOCM 45 mV below VCM at ss_cold, the +-Vref/4 thresholds move to 0.31 to 0.34 Vref.
     - moderate
     - VOCM = VCM; threshold taps centred on the residue's common mode.
     - ``comparator`` prints the threshold measured with the signal pair at VOCM.
   * - 12
     - Residues reach +-0.45 V per side at 0.95 FS, where an OTA with 47 dB puts the level 2 LSB
       off.
     - moderate
     - A0 of 52 dB or more at +-0.5 V per side at ss_cold.
     - ``ota_loop`` prints ``a0_swing_db``; ``adc_dc`` converts +-0.95 FS.
   * - 13
     - Power-down wiped the calibration, and VALID resumed before the bias had recovered.
     - moderate
     - PD resets the sequencer and VALID only; VALID stays low for two conversions after PD.
     - The ``logic`` bench checks that the coefficients survive PD and when VALID may come back
       (row ``logic_bench``); ``bias_startup`` prints ``pd_recovery_ns``.
   * - 14
     - A 10 us ramp may start the core by displacement current alone, and a start-up device that
       never turns off still passes.
     - moderate
     - ``bias_startup`` runs a 10 us ramp, a 1 ms ramp and a PD release; its figure is the
       smallest reference current and it prints the start-up branch current.
     - Row ``bias_startup`` and project row ``startup_current``. The planted fault
       ``bias_kick_gate`` keeps the start-up device off and must fail ``bias_startup``.
   * - 15
     - About 150 CPU-minutes of benches leaves no margin on a 2-core machine.
     - moderate
     - ``adc_dc`` kept to 150 clocks and about 8 minutes a corner; no planted fault aims at an
       ``adc_dc`` row.
     - ``adc_dc`` prints its own ``cpu_s``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Updating Wb and Wf by the same error keeps Wb - Wf fixed, so mismatch can never be
       separated from gain error (6.3 x 2^-12 apart at efg 0.11 % and em -0.2 %).
     - serious
     - Update Wb only from x2-mode errors and Wf only from normal-mode errors; run the ``lms``
       bench with efg and em well above 2^-12 and both signs of em.
     - ``rtl/lms.sv``; the ``lms`` bench over efg 0.1 to 3 % and em -3 to 3 % (rows ``lms_wb``,
       ``lms_wf``, ``lms_samples``); the planted fault ``lms_unsigned_update`` fails ``lms_wb``.
   * - 2
     - A crossed select between sequencer and calibration DAC (-Vref/4 delivering +Vref/4) was
       invisible, since only one x2 conversion ran and no row judged it.
     - serious
     - ``adc_dc`` converts +Vref/4, -Vref/4, 0 and Vref/2 through the real selectors in their
       modes and counts the estimate errors in ``max_error_lsb``.
     - ``adc_dc`` (12 conversions, 161 clocks); ``tests/test_adc_dc.py`` crosses the selects and
       must fail.
   * - 3
     - One constant efg in the model hides OTA gain that falls from 66 dB to 52 dB across the
       swing; the model could report 59.5 dB while the transistors give about 52 dB.
     - serious
     - Measure the static residue against output level at each corner and give the model that
       curve.
     - Not built yet (model).
   * - 4
     - CAL_DONE stayed high through a second calibration, and VALID could present calibration
       results as input codes.
     - moderate
     - CAL_DONE clears at every CAL edge and sets only when that calibration completes; VALID
       stays low from the CAL edge until the first complete VIN conversion after it.
     - ``rtl/sequencer.sv``; the ``logic`` bench checks both through four calibrations, PD and
       PD with CAL (row ``logic_bench``).
   * - 5
     - The supply-current row compared the simulated blocks alone with 3.5 mA.
     - moderate
     - Add the logic's current at typical and fail if its estimate is missing.
     - ``adc_dc.supply_ma`` = ``analog_ma`` + ``logic_ma``, the latter from OpenSTA's power
       report on the whole logic synthesised onto the kit's cells; the ``flow`` bench prints the
       routed logic's power beside it.

Review of the first landing
---------------------------

These cases were found by simulating the landed schematics. Each fix was made at its cause
and is covered by a bench or test that would show the case again.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - In the whole circuit the thresholds sat near +0.35 and -0.31 Vref. The strobe dropped the
       signal pair's gates (40 fF behind 1.2 kohm) by 38 mV and the 1 pF threshold taps by 8 mV,
       and in cycles 2 to 11 the strobe shared its edge with ``c1out``, whose plate dragged the
       inputs by up to 0.4 V. The comparator bench hid both with 1 pF on the inputs.
     - serious
     - Each threshold net reaches its gates through a copy of the input selectors, and the
       strobe rises about 6 ns into phase 2 from an RC delay that tracks the logic clock's.
       The whole-circuit bench forces fine steps through that window
       (``doc/failures/adc-dc-strobe-steps.md``).
     - ``comparator_circuit`` behind the MDAC and the real selectors, first and later digit;
       project rows ``comparator_threshold_circuit`` at every corner and
       ``comparator_threshold_mismatch`` over ten samples, both within Vref/16.
   * - 2
     - The second amplify phase had another gain than the first (-0.20 % at tt, -0.49 % at
       ff_cold), not from settling. The hold switch left residue-dependent charge on the
       floating summing nodes at the end of phase 2, and the amp switch at the end of phase 1.
     - serious
     - Hold switches at 0.7 um and amp switches at 2 um; the OTA cascodes were widened in the
       same change (case 5).
     - ``residue_transfer``; project rows ``transfer_gain_difference`` (0.1 % at most) and
       ``transfer_fit_error`` (0.25 LSB at most) at every corner.
   * - 3
     - The block coefficients came from reltol 1e-4 and the whole circuit from reltol 1e-3
       with bypass; the x2 gains differed by 0.34 % at ff_cold.
     - serious
     - Both runs share one set of settings. Converged runs showed that 0.27 % of the gap came
       from the block's ideal control edges, so the block now runs through the real clock
       generator and decode. On the extracted MDAC the block also settles its common mode for
       ten clocks, carries the converter's comparators and wire loads, and steps VIN only
       while C1 and C2 track it, because the extracted VIN wiring couples into the held
       residue.
     - ``adc_dc`` prints ``x2_gain_gap_pct``; project row ``x2_gain_agreement`` (pending);
       ``doc/failures/adc-dc-block-coefficients.md``.
   * - 4
     - The co-simulation stopped with a time reversal in the Icarus shim at tt with other DC
       levels.
     - serious
     - The sequencer's d_cosim delay (2 ns) covers the largest transient step, so ngspice never
       shortens a step that Icarus has passed; the logic clock moved 1 to 2 ns earlier to keep
       the logic edges 5 ns from the early phases.
     - ``adc_dc`` refuses a shorter delay (``tests/test_adc_dc.py``); ``make levels`` converts
       sixteen other levels at tt, outside CI.
   * - 5
     - The OTA's gain at ±0.5 V per side fell to 38.6 to 47 dB whenever it was hot at
       1.71 V, not at ss_hot alone.
     - moderate
     - Cascodes three times wider, their bias moved towards them, output branches at 160 uA.
     - Project row ``ota_swing_gain`` at every corner; the crossings table in the datasheet.
   * - 6
     - ``mdac_settling`` and ``ota_loop`` took an ideal 20 uA and 0.3 V where the bias block
       gives 13.8 uA and 0.264 V at ss_cold.
     - moderate
     - Both benches are driven from the ``bias`` block.
     - ``residue_settling``, ``phase_margin``, ``cm_phase_margin`` at every corner.
   * - 7
     - The sequencer's bridges drove 1.8 V and switched at 0.9 V at every supply.
     - minor
     - The bridges take ``{vdd}`` and ``{vdd/2}``.
     - ``spice/adc.spice``; every ``adc_dc`` corner.
   * - 8
     - The clock generator's kit cells had no junction areas; ``nonoverlap_max`` was 0.92 ns at
       ss_cold and became 1.18 ns once they had.
     - minor
     - The kit cells are simulated from their extracted layout (``parasitics = "c"``), and the
       non-overlap chain is two inverters instead of six.
     - ``nonoverlap_min`` and ``nonoverlap_max`` at every corner.
   * - 9
     - A clean-clone CI run on a loaded machine failed by the 20-minute time-out of ``adc_dc``.
     - moderate
     - The time-out is 60 minutes, and the extracted MDAC's fingers are merged, which halves
       the cost of each time point. ``adc_dc`` still takes about 9 CPU-minutes a corner alone
       and up to 18 on a loaded machine, against 8, and stays pending (``adc-dc-cpu``).
     - ``adc_dc.cpu_s`` at every corner; the CI log.
   * - 10
     - The README gave no run times, listed the stretch rows as pending, and did not mention
       ``make test``; ``.ci/run`` built an unused file and installed into the machine's Python.
     - minor
     - README rewritten; ``.ci/run`` installs into a virtual environment under ``build/`` and
       builds only what sign-off reads.
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - 11
     - With the extracted MDAC, ``adc_dc`` gave 424 to 512 LSB at ss_cold and invalid digit
       pairs at ff_cold: the logic clock stored the digits about 0.1 ns before the comparators
       decided, where the margin had been about 1 ns at every corner.
     - serious
     - The strobe's RC is 15 % shorter and the logic clock's capacitor 12 % larger, so the
       decision leads the logic clock by 2.2 to 3.6 ns.
     - Project rows ``decision_lead`` (``dac_timing``, 2 ns at least) and ``decision_margin``
       (``adc_dc``, every decision of the whole run, 1 ns at least);
       ``doc/failures/comparator-decision-after-logic-clock.md``.
   * - 12
     - The PD pulse that resets the sequencer also stops the bias, which took 320 to 500 ns to
       restart at the cold crossings, while the calibration started two clocks after PD.
     - serious
     - The sequencer holds its reset for 16 logic clocks after PD and takes a CAL held through
       it on the first clock after.
     - ``adc_dc`` at every corner and at the crossings (``make crossings``);
       ``doc/failures/sequencer-bias-restart.md``.
   * - 13
     - The sequencer had no power-on state: CAL_DONE and the synchroniser that clears it had no
       reset, and the calibration count was 32 bits wide.
     - serious
     - A power-up sequence with CAL high during PD clears CAL_DONE and the coefficients; the
       count is sized from CAL_CONVERSIONS (``doc/failures/sequencer-power-on-state.md``).
     - The reset test in the ``logic`` bench, on the RTL and on Yosys gates (row
       ``logic_reset``).
   * - 14
     - Through the real clock generator and decode, a later cycle read 0.124 %FS at ss_hot,
       from undriven NOR gates on the DAC lines.
     - serious
     - NAND3 and driver on each DAC line; OTA currents 1.25 times larger.
     - ``mdac_settling`` (``residue_settling``, ``settling_steps``).
   * - 15
     - Three documents said the bias had restarted within the 16 clocks after PD; at slow
       corners it is still settling in the next conversions.
     - minor
     - Wording corrected; it names the two conversions without VALID.
     - No bench times this restart.

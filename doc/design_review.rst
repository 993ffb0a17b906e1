.. ------------------------------------------------------------------
.. design_review.rst  review findings and their coverage
.. ------------------------------------------------------------------

Design review
=============

1 Findings
----------

The plan was reviewed before design work by reviewers who had no part in
it. Each finding is kept below with its failing case, its severity, the fix
taken and the run that covers it. Findings N1 and N2 come from a second
reading of the plan and the specification. The covering runs are rows of
``signoff/calla_sink.toml`` unless the table says otherwise. The rows run
on the schematic today. A covering run that does not exist yet is named as
such in its row. The extracted cancel_array does not exist yet, so no covering
run is on an extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An RC filter on the shared gate line leaves kT/C in band, which the
       seven units turn into 214 to 371 pA at CANCEL=7, ff_hot.
     - high
     - No filter on the gate line. The reference leg is seven unit cells, so
       its noise equals that of the seven units. No capacitor is placed on
       the gate line. Its own pole is near 0.58 MHz at tt (an AC run of the
       array alone, outside the benches), below the 1 MHz that the plan
       allows for an added capacitor but far above the 20 kHz band.
     - Row ``noise`` at every corner, with the source split of
       ``make noise CANCEL=7 CORNER=ff_hot``.
   * - R2
     - Noise of a mirrored 1 uA reference is common to all units and counts
       49 times in power.
     - high
     - ISINK feeds the seven-cell reference leg directly, with no mirror in
       the sink path.
     - Row ``noise`` and its split (``split_reference_pa``). The model's
       reference-leg term is not built yet.
   * - R3
     - Unit flicker noise was missing from the budget. Small units give
       98 to 219 pA.
     - high
     - Units of 160 um2 (W 20 um, L 8 um) at VR near 0.40 V.
     - Row ``noise`` and its split (``split_units_flicker_pa``).
   * - R4
     - A cascoded feed of VREF drops out at ss_cold and lowers all units
       together.
     - medium
     - ISINK has 0.5 V of compliance below VDD and no cascode sits in the
       reference feed.
     - Row ``main_offset`` at ss_cold. The main, noise and ratio benches
       print ``vref_headroom_v`` (VDD - VREF).
   * - R5
     - The op-amp's PMOS pair has about 60 mV of margin at ss_cold with body
       effect.
     - medium
     - pfet_01v8_lvt pair with its n-well on the common source, one tail
       device.
     - Rows ``phase_margin``, ``main_gain`` and ``thd`` at ss_cold. The VCM
       sweep at the slow-and-cold crossing has been run only as a block
       check of the op-amp, not as a recorded bench.
   * - R6
     - Test mode entered with a code set drives OUT to the rail, so the
       ratio reads near 0.
     - medium
     - SEL is 000 throughout test mode, forced by calla_ctrl.
     - The testmode bench runs with SEL = 000 from its drivers. calla_ctrl
       and its logic bench are not built yet, so entry from code 7 is not
       covered.
   * - R7
     - A single source at OUT misreads the phase margin.
     - medium
     - The loop bench uses Tian's two injections at the op-amp's inverting
       input. Bandwidth comes from a closed-loop transimpedance run.
     - Rows ``phase_margin`` and ``bandwidth``. The comparison of both
       methods at tt has not been run.
   * - R8
     - The literal test ratio is -0.200 V/V and fails a positive window.
     - medium
     - The figure is -dV(TPAD)/dV(VTEST), so a polarity slip still fails.
     - Row ``test_ratio``.
   * - R9
     - A bench whose photocurrent does not follow the code measures a
       clipped amplifier.
     - medium
     - Every deck sets the photocurrent's DC from the code and its residual.
     - Rows ``*_rest`` hold OUT within 100 mV of its intended resting
       point in every bench.
   * - N1
     - DC between two codes needs OUT to swing 0.23 to 1.37 V at ss_cold,
       which no bench exercised.
     - medium
     - The THD bench also runs with 4.5 and 5.5 uA of DC at CANCEL=5.
     - Rows ``thd_between_codes`` and ``thd_between_codes_rest`` at every
       corner.
   * - N2
     - Tester capacitance on TPAD in test mode can spoil the loop, and a
       ``.dc`` bench cannot show it.
     - medium
     - The tester is taken as 100 pF in parallel with 10 MOhm. test_mux
       places a 6.5 kOhm res_high_po in series with the TOUT gate.
     - Row ``phase_margin_test`` (loop bench in test mode) and the tester
       load in the testmode bench.

2 Checked and found sound
-------------------------

Signal polarity, unit drain headroom, OUT swing at high resistance, the Rf
spread over corners, the closed-loop bandwidth at ss_cold, the T-switch with
the tester pin at either rail, code-change glitches, supply current,
test-ratio mismatch and the CI time were worked through and found sound.

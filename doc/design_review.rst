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
reading of the plan and the specification, R10 to R12 from the review
of the first landed schematic, R13 to R17 from the review of the second
landing, S1 to S5 from the review of the search and the drawn
feedback network before their design, and T1 to T5 from the review of
the third landing. The covering runs are rows of
``signoff/calla_sink.toml`` unless the table says otherwise. Those rows
simulate cancel_array and tia_feedback as extracted from their layouts and
every other block as its schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A filter on the shared gate line adds its resistor's noise, which
       the seven units convert in phase at CANCEL=7. With its corner above
       20 kHz the filter passes that noise. With its corner below 1 Hz it
       needs a pseudo-resistor, whose leakage moves the gate and whose time
       constant of a second or more sets how fast the gate line recovers
       after start-up or a disturbance.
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
     - Row ``noise``, and its split on the schematic array
       (``split_reference_pa`` of the noise bench run with
       ``--schematic``, 91.5 pA at ff_hot). The model's reference-leg term,
       fitted from the array run with seven drains sensed, is 91.5 pA at
       ff_hot (model bench).
   * - R3
     - Unit flicker noise was missing from the budget. Small units give
       98 to 219 pA.
     - high
     - Units of 160 um2 (W 20 um, L 8 um) at VR near 0.40 V.
     - Row ``noise``, and its split on the schematic array
       (``split_units_flicker_pa`` with ``--schematic``, 37.4 pA at
       ff_hot).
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
     - Row ``vcm_range`` (benches/vcm.sp) sweeps VCM from 0.40 V to 1.20 V
       at CANCEL=0 and 7 at every corner. The residual transimpedance stays
       within 1 % of its 0.80 V value over at least +/-280 mV (ff_hot, low
       side) against the +/-50 mV that the row holds, and over the whole
       +/-400 mV sweep at ss_cold.
   * - R6
     - Test mode entered with a code set drives OUT to the rail, so the
       ratio reads near 0.
     - medium
     - SEL is 000 throughout test mode, forced by calla_ctrl.
     - The logic bench checks that tser is never high while sel is not
       000 (row logic_bench). The testmode bench enters test mode through
       calla_ctrl in Icarus with the code register at 7 and the light off,
       at every corner with 30 mismatch samples (row test_ratio, 0.1989 V/V
       worst, ss_cold).
   * - R7
     - A single source at OUT misreads the phase margin.
     - medium
     - The loop bench uses Tian's two injections at the op-amp's inverting
       input. Bandwidth comes from a closed-loop transimpedance run.
     - Rows ``phase_margin`` and ``bandwidth``. ``make loopcheck`` ran
       benches/loop_out.sp (one series source at OUT) beside the loop bench
       at tt, with the extracted array. The single source reads 93.3 deg at
       1.55 MHz at CANCEL=0 and 93.3 deg at 1.54 MHz at CANCEL=7. Tian's
       method reads 77.0 deg at 1.90 MHz and 77.1 deg at 1.88 MHz. The
       single source reads 16 deg high, as the finding predicts.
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

   * - R10
     - ISINK reaches IN one to one at CANCEL=7. A plain 7 uA source's shot
       noise adds 212 pA and brings ff_hot to about 255 pA, while the
       board's noiseless ISINK hides it.
     - high
     - ISINK's noise is a host requirement of at most 0.7 pA/rtHz from
       1 Hz to 20 kHz. The noise bench adds exactly that allowance through a
       noiseless source driven by a resistor's thermal noise, and prints the
       IP's figure without it (``in_rms_pa``) and with it
       (``in_host_rms_pa``). The split has an ``isink_host`` term.
     - Rows ``noise`` (143.5 pA worst, ff_hot) and ``noise_host`` (174.1 pA
       worst, ff_hot, against 250 pA) at every corner. The ISINK term is
       98.6 pA at every corner.
   * - R11
     - VDD - VG is 0.571 V at ss_cold against the 0.5 V of compliance given
       to the host's ISINK source, and the board's source works down to
       0.1 V, so no bench would see a host source drop out.
     - medium
     - A row holds VDD - VG at 0.5 V or more. The host's compliance of
       0.5 V is stated with the bench conditions in the README.
     - Row ``vref_headroom`` on the ratio bench, 30 samples at every corner
       on the extracted array. Worst 0.570 V at ss_cold.
   * - R12
     - The plan gave kT/C as the in-band noise of a gate-line filter
       whatever its resistor. With the corner below the band that noise
       falls as 1/R.
     - low
     - R1 is restated above with the right reason.
     - This table.
   * - R13
     - The model's deck assembler pasted the schematic cancel_array after
       the extracted one, and ngspice kept whichever came first with only
       a redefinition warning.
     - medium
     - The assembler drops every subcircuit that the sign-off netlist
       already defines, and a redefinition warning in any log fails the
       run.
     - tests/test_blocks.py, a duplicate cell through ngspice. No model
       bench log of the three corners holds the warning.
   * - R14
     - At CANCEL=7 row model_noise cannot tell the units' n law from the
       reference leg's n squared law.
     - low
     - The model bench also runs the whole circuit at CANCEL=3.
     - Row model_noise_cancel3 (noise_err3_db at most 1.5 dB).
   * - R15
     - The model's dynamic range left out the host's ISINK allowance.
     - low
     - The model carries the allowance as a term and prints dr_db and
       dr_host_db. Section 8 of the datasheet says which is which.
     - The model bench's dr_host_db (stretch row model_range_host).
   * - R16
     - An asynchronous reset in test mode switches S1 and S3 together.
     - low
     - Kept, because Rinj limits the current to about 0.5 uA. The
       datasheet's reset text states it.
     - The testmode bench with reset_case = 1, row testmode_reset_overlap.
   * - R17
     - Supply rejection at full code was 53.6 dB at ss_cold, because the
       unit drains followed VDD through the IN-side switches.
     - medium
     - A low-Vt cascode with its gate on VG between each unit and its two
       small switches holds the unit drain still.
     - benches/psrr.sp, rows supply_sensitivity and psrr_rest.
   * - S1
     - A search on a pulsing light reads the pulse of that instant.
     - high
     - BEAT selects a majority of 64 strobes spaced 2^15 cycles.
     - The logic bench at the real spacing, rows search_beat and
       search_fast_pulse with the spacing compressed to 2 cycles, and the
       model's search on its PPG records.
   * - S2
     - A lost search left SEL on a stale code with nothing to tell the
       host.
     - medium
     - The request is held until served, VALID marks a completed search,
       and SEL takes FOUND only while SEARCH and VALID are high.
     - The S2 sequences of the logic bench against its reference model
       (row logic_bench).
   * - S3
     - The threshold budget left out the TIA offset and overestimated
       what sixteen segments give.
     - low
     - The half unit has 17 segments, chosen from simulation, and the
       residual bound is 0.7 uA.
     - Rows search_residual at every corner, and search_threshold and
       search_threshold_mismatch (finding T1).
   * - S4
     - The blocks table contradicted the drawn feedback network's
       section.
     - low
     - The plan's table gives both blocks' ports before and after the
       feedback network is drawn.
     - Rinj moved from test_mux into tia_feedback. The main and testmode
       benches at tt on the schematic gave the same figures to five
       digits before and after the move (199.73 kOhm, 0.1996 V/V). LVS of
       the drawn network (25 devices, 5 ports) and row test_ratio of
       ``signoff/tia_feedback.toml`` on its extraction, and row test_ratio
       of the whole circuit.
   * - S5
     - A pfet_01v8 pair had no VSG to spare at 0.80 V.
     - low
     - The pair is pfet_01v8_lvt with its n-well on the common source.
     - The search rows at ss_cold, and row cmp_offset at ss_cold.
   * - T1
     - No row saw a search threshold error of up to about 0.25 unit. A half
       unit of 11 segments put every threshold 0.245 unit high, and every
       search row still passed, because each light of the rows lay either
       within 0.2 unit of a threshold or at least 0.3 unit from one.
     - medium
     - A static bench (benches/search_threshold.sp) holds each trial of
       the search in the whole circuit and gives its threshold error in
       units, held to the plan's 0.16 unit at every threshold and corner
       and to 0.1 unit with 30 samples at 6.5 uA. Row search_code gains
       lights 0.2 unit from a threshold on the side that rounds (1.3, 3.7,
       5.7 and 6.3 uA).
     - Rows search_threshold, search_threshold_mismatch and search_code,
       and fault half_unit_short (row search_threshold). With the
       11-segment half unit on a patched copy at tt, the threshold bench
       gave 0.216 to 0.239 unit at trials 1, 4 and 7, and the search bench
       found 3 at 3.7 uA and 5 at 5.7 uA, which row search_code misses.
   * - T2
     - Row supply_sensitivity held only because the bench's ISINK was an
       ideal current. A real source's output resistance to VDD carries the
       supply ripple into IN one to one at full code.
     - medium
     - The datasheet asks at least 1 GOhm of the host's ISINK source and
       100 MOhm of its IBIAS source, and host.spice gives both bench
       currents those resistances.
     - Row supply_sensitivity, with the ideal-source figure printed beside
       it by the same bench.
   * - T3
     - The locked ratio row holds the unit drains at VCM, while in the
       circuit the cascodes set the unit VDS to about 0.14 V, so the
       circuit's own unit error was not held by any row.
     - low
     - The offset bench reads each unit's current through its cascode
       in the whole circuit at CANCEL=7 with 7 uA.
     - Rows unit_error_circuit and unit_error_circuit_mismatch.
   * - T4
     - Records contradicted the design. A failure note named a .nodeset
       where search_cmp uses an .ic on q, the CI time was stated without
       the machine, and CLK was given only as 1 MHz.
     - low
     - The note, the CI time (datasheet section 10) and the CLK range
       (datasheet section 2) were corrected.
     - ``make clk_range``, the search bench at 2 MHz at ss_cold.
   * - T5
     - Beat mode with the spacing compressed picked the neighbouring code
       near a threshold at every crossing (3.35 uA gave 4 and 5.62 uA gave
       5), because 64 votes over about one period of the pulse resolve the
       median only to a few votes.
     - low
     - The datasheet states beat mode's resolution of the median in the
       host's choice between the modes.
     - The search bench in both modes at the crossings (``make
       crossings``).

2 Crossings
-----------

The signed-off corners are tt, ss_cold and ff_hot. Each block's shortest
bench was also run once, outside CI, at the crossings that the
specification's ranges allow. ``make crossings`` runs them through
``review/crossings.toml``, which adds the five corners below
(``review/crossing_corners.toml``) to the sign-off configuration. The runs used cancel_array extracted from its
layout and every other block as its schematic, with 30 mismatch samples for
the ratio and test-mode rows.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_hot_low
     - ss
     - 1.71 V
     - 70 C
     - high
   * - ff_hot_low
     - ff
     - 1.71 V
     - 70 C
     - low
   * - ff_cold_high
     - ff
     - 1.89 V
     - -20 C
     - low
   * - ss_passive_low
     - ss
     - 1.71 V
     - -20 C
     - low
   * - ff_passive_high
     - ff
     - 1.89 V
     - 70 C
     - high

Every block kept working and every limit was met at every crossing. The
worst figure of each crossing is given in the following table. Row
main_gain_typ holds tt alone and is not judged here.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ss_hot_low
     - ff_hot_low
     - ff_cold_high
     - ss_passive_low
     - ff_passive_high
   * - Ratio error, % (3)
     - 0.39
     - 0.33
     - 0.38
     - 0.40
     - 0.38
   * - VDD - VG, V (0.5 min)
     - 0.606
     - 0.761
     - 0.900
     - 0.703
     - 0.797
   * - Test-switch leakage, pA (100)
     - 0.38
     - 0.38
     - 0.29
     - 0.11
     - 0.20
   * - Test ratio through calla_ctrl, V/V (0.196 to 0.204)
     - 0.1989 to 0.2003
     - 0.1990 to 0.2004
     - 0.1991 to 0.2005
     - 0.1989 to 0.2002
     - 0.1991 to 0.2004
   * - Rf/Rinj of the feedback network alone, V/V (0.196 to 0.204)
     - 0.1996 to 0.2005
     - 0.1996 to 0.2005
     - 0.1996 to 0.2005
     - 0.1996 to 0.2005
     - 0.1996 to 0.2005
   * - S1 and S3 conducting together, ns (0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Phase margin, deg (55 min)
     - 79.1
     - 72.2
     - 75.1
     - 74.0
     - 80.3
   * - Bandwidth, kHz (40 min)
     - 63.6
     - 105.7
     - 109.8
     - 113.4
     - 61.6
   * - Start-up with calla_ctrl reset, ms (2)
     - 0.033
     - 0.025
     - 0.024
     - 0.023
     - 0.034
   * - Transimpedance, kOhm (160 to 240)
     - 229.1
     - 177.2
     - 169.4
     - 164.1
     - 236.5
   * - Output offset, mV (+/-100)
     - -4.3
     - -3.0
     - -2.8
     - -3.1
     - -4.3
   * - VCM range, mV (50 min)
     - 350
     - 280
     - 400
     - 340
     - 260

The closest approach is the transimpedance at ff_passive_high, 1.5 %
inside its upper limit, where the res_high_po of Rf is at its high corner
and hot. The VCM range is capped at 400 mV by the sweep. The test-ratio
and start-up rows were run again once calla_ctrl drove the benches
(testmode and startup through d_cosim), and the table holds those runs.
Start-up now includes the reset release at 20 us and the code reaching SEL
at 23.5 us, so it reads longer than the first runs with static pins.

Every row above except Rf/Rinj was run before the feedback network was
drawn, with tia_feedback as its schematic. The Rf/Rinj row is the
feedback bench alone on the extracted network
(``review/crossings_feedback.toml``), 30 samples at each crossing. The
samples draw the same resistor mismatch at every crossing, so the spread
is the same at each.

3 Checked and found sound
-------------------------

Signal polarity, unit drain headroom, OUT swing at high resistance, the Rf
spread over corners, the closed-loop bandwidth at ss_cold, the T-switch with
the tester pin at either rail, code-change glitches, supply current and
test-ratio mismatch were worked through and found sound. The CI time was
found sound before the search was added. It is no longer, as section 10 of
the datasheet states.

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
feedback network before their design, T1 to T5 from the review of
the third landing, V1 to V3 from the review of the fourth landing, and
X1 to X3 and W1 to W2 from two reviews of the host's ISINK source
(architecture, section 13), whose changes were not taken. The covering
runs are rows of ``signoff/calla_sink.toml`` unless the table says
otherwise. Those rows simulate all eight analog blocks as extracted
from their layouts.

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
       000 (row logic_bench). The testmode_sequence bench enters test mode
       through calla_ctrl in Icarus with the code register at 7 and the
       light off at every corner (row testmode_sequence_ratio, 0.1990 V/V
       worst, ss_cold). Row test_ratio holds the ratio with the test pins
       static over 30 mismatch samples at every corner.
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
       load in the testmode benches.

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
     - The testmode_sequence bench with reset_case = 1, row
       testmode_reset_overlap.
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
       units, held to the architecture's 0.16 unit budget (section 8) at
       every threshold and corner and to 0.1 unit with 30 samples at
       6.5 uA. Row search_code gains
       lights 0.2 unit from a threshold on the side that rounds (1.3, 3.7,
       5.7 and 6.3 uA).
     - Rows search_threshold, search_threshold_mismatch and search_code,
       and fault half_unit_short (row search_threshold). With the
       11-segment half unit on a patched copy at tt (``signoff sim``, array
       and feedback network extracted), the threshold bench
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
   * - V1
     - The offset bench at ss_cold (samples 7 and 29), and the same
       samples of the threshold bench without its 1 TOhm shunts, found
       their operating points only by source stepping, because
       search_cmp's SR latch had both inputs high at DC and so two stable
       states and a midpoint. The threshold deck's shunts hid this.
     - medium
     - STROBE is a third input of q_b's gate, so the latch has one state at
       DC and q holds a decision only while STROBE is high, when calla_ctrl
       takes it. The shunts left the threshold deck. Every deck deselects
       ngspice's transient operating point (``optran 1 1 1 0 10u 0``), so a
       failed operating point stops the run with an error.
     - Every deck's own error on a failed operating point, and
       tests/test_decks.py, which refuses a deck that keeps the fallback.
   * - V2
     - Magic's extraction counts a MIM's metal4-over-metal3 overlap as
       wiring: 427 fF from IN to OUT in tia_feedback and 131 fF from first
       to zero in tia_opamp, which silicon does not have.
     - low
     - The datasheet states both as an extraction artefact, with the loop
       figures of a run that takes them out of copies of the extracted
       netlists beside the signed-off ones (section 9).
     - ``make mim_overlap`` (tools/mim_overlap.py).
   * - V3
     - Row supply_sensitivity judged an ideal ISINK with 1 GOhm. A kit
       cascoded PMOS of 7 uA within the pin's compliance gave 0.2 to
       1.9 GOhm and about twice the 0.7 pA/rtHz that row noise_host
       allowed, so the host's requirements were at the edge of what a
       host can build.
     - medium
     - The datasheet gives the host an application circuit (section 2.1),
       a degenerated pfet_01v8 source with a regulated cascode, and every
       bench takes ISINK from it. The requirement is restated as in-band
       noise with flicker, output resistance and compliance.
     - Rows noise_host and supply_sensitivity with that source, which
       print its share beside the IP's own, and the source's own bench
       (benches/host_isink.sp).
   * - X1 to X3
     - A 1:4 reference leg (28 uA of ISINK) was proposed to cut the host's
       share. A host source of four times the current built the same way
       has a quarter of the output resistance, so the ripple at IN is
       unchanged (X1). Its noise grows as the square root of the current,
       so the gain on the host's noise is only 6 dB for 21 uA more (X2).
       The locked ratio row divides by seven (X3).
     - high
     - Not taken. The IP's input stays as built and the host gets an
       application circuit (V3).
     - Rows noise_host and supply_sensitivity with the application
       circuit.
   * - W1 to W2
     - A pin moved below VG through a pfet follower was proposed to give the
       host more compliance. At ss_cold the follower's VSG is 0.63 V, so
       the reference cascode keeps 5 mV and the bias finger's conductance
       gives 1.9 to 3.3 pA/mV at IN (W1). Inside the loop bandwidth any
       current into the pin reaches IN, so the pin's capacitance to a
       rippling supply adds 1.9 pA/mV for 0.3 pF (W2).
     - high
     - Not taken, for the same reason as X1 to X3.
     - Rows vref_headroom and supply_sensitivity.

2 Crossings
-----------

The signed-off corners are tt, ss_cold and ff_hot. Each block's shortest
bench was also run once, outside CI, at the crossings that the
specification's ranges allow. ``make crossings`` runs them through
``review/crossings.toml``, which adds the five corners below
(``review/crossing_corners.toml``) to the sign-off configuration, with 30
mismatch samples for the ratio and test-ratio rows. It also runs supply
rejection, noise, THD, the threshold bench and the search in both modes,
and the own benches of the drawn feedback network, op-amp, bias mirror,
half unit, steering and comparator through review configurations that
add the same corners to theirs.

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
worst figure of each crossing is given in the following table, from one
``make crossings`` run of the present circuit with all eight analog
blocks extracted and ISINK from the application circuit (datasheet
section 2.1). Row main_gain_typ holds tt alone and is not judged here.
The comparator and the search ran without mismatch.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ss_hot_low
     - ff_hot_low
     - ff_cold_high
     - ss_passive_low
     - ff_passive_high
   * - Ratio error, % (3)
     - 0.390
     - 0.330
     - 0.379
     - 0.396
     - 0.380
   * - VDD - VG, V (0.5 min)
     - 0.6055
     - 0.7609
     - 0.8996
     - 0.7028
     - 0.7974
   * - Test-switch leakage, pA (100)
     - 0.02
     - 0.02
     - 0.58
     - 0.22
     - 0.38
   * - Test ratio, test pins held, 30 samples, V/V (0.196 to 0.204)
     - 0.1991
     - 0.1992
     - 0.1993
     - 0.1990
     - 0.1993
   * - Test ratio through calla_ctrl, V/V (0.196 to 0.204)
     - 0.1988
     - 0.1996
     - 0.1998
     - 0.1995
     - 0.1988
   * - Rf/Rinj of the feedback network alone, V/V (0.196 to 0.204)
     - 0.2005
     - 0.2005
     - 0.2005
     - 0.2005
     - 0.2005
   * - S1 and S3 conducting together, ns (0)
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - Phase margin, deg (55 min)
     - 79.1
     - 72.3
     - 75.3
     - 74.1
     - 80.6
   * - Bandwidth, kHz (40 min)
     - 61.2
     - 100.6
     - 104.6
     - 108.0
     - 59.3
   * - Start-up with calla_ctrl reset, ms (2)
     - 0.034
     - 0.025
     - 0.024
     - 0.024
     - 0.035
   * - Transimpedance, kOhm (160 to 240)
     - 229.1
     - 177.2
     - 169.4
     - 164.1
     - 236.5
   * - Output offset, mV (+/-100)
     - -7.2
     - -6.5
     - -6.4
     - -7.0
     - -6.8
   * - VCM range, mV (50 min)
     - 350
     - 270
     - 400
     - 400
     - 260
   * - Op-amp loop phase margin on its own bench, deg (65 min)
     - 80.1
     - 73.3
     - 76.3
     - 75.3
     - 81.4
   * - pbias copy of IBIAS, A/A (0.95 to 1.05)
     - 0.998
     - 0.998
     - 0.999
     - 0.996
     - 1.001
   * - Half unit against a unit, A/A (0.47 to 0.53)
     - 0.500
     - 0.508
     - 0.503
     - 0.504
     - 0.499
   * - Steering leakage into IN, pA (100)
     - 0.355
     - 0.355
     - 0.006
     - 0.006
     - 0.355
   * - search_cmp offset without mismatch, mV (+/-3)
     - -0.85
     - -1.15
     - -1.45
     - -0.65
     - -1.55
   * - search_cmp decision time, ns (200)
     - 101.8
     - 78.7
     - 51.9
     - 104.8
     - 58.8
   * - search_cmp idle current, nA (1)
     - 0.040
     - 0.045
     - 0.036
     - 0.031
     - 0.048
   * - search_cmp kickback at OUT, mV (no row)
     - 8.36
     - 12.13
     - 13.74
     - 5.24
     - 17.04
   * - search_cmp kickback at VCM, mV (no row)
     - 5.84
     - 9.96
     - 13.61
     - 4.92
     - 13.29
   * - Supply sensitivity, worst of CANCEL 0 and 7, pA/mV (2)
     - 1.637
     - 0.330
     - 0.420
     - 0.761
     - 0.684
   * - Supply sensitivity of the IP alone, worst of CANCEL 0 and 7, pA/mV (no row)
     - 0.350
     - 0.246
     - 0.316
     - 0.742
     - 0.291
   * - Supply sensitivity of the ISINK source alone, CANCEL=7, pA/mV (no row)
     - 1.305
     - 0.196
     - 0.138
     - 0.154
     - 0.592
   * - Input noise at CANCEL=7, pA (250)
     - 123.8
     - 142.9
     - 128.9
     - 130.9
     - 121.9
   * - Input noise with the ISINK source's noise, pA (250)
     - 161.6
     - 186.6
     - 169.6
     - 171.2
     - 160.2
   * - THD at CANCEL=5, worst of residual 0, +/-0.5 and +/-0.7 uA, dBc (-60)
     - -82.2
     - -101.8
     - -111.2
     - -113.0
     - -77.5
   * - Search threshold error, worst of trials 1 to 7, unit (+/-0.16)
     - -0.029
     - -0.027
     - -0.033
     - -0.036
     - -0.028
   * - Fast-mode search, worst code error at 0, 1.3, 2.0, 3.7, 4.2, 5.7, 6.0, 6.3 and 7.5 uA (0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Fast-mode search, worst residual from 0 to 7.5 uA, uA (+/-0.7)
     - 0.50
     - 0.50
     - 0.50
     - 0.50
     - 0.50
   * - Fast-mode search, worst rest from 0 to 7.5 uA, mV (+/-100)
     - -28.6
     - -13.7
     - -16.7
     - -19.3
     - -32.7
   * - Fast-mode search, code at 9.0 uA (7)
     - 7
     - 7
     - 7
     - 7
     - 7
   * - Pulsed light, code in beat mode at 3.35, 4.9 and 5.62 uA
     - 4, 5, 5
     - 4, 5, 5
     - 4, 5, 5
     - 4, 5, 5
     - 4, 5, 5
   * - Pulsed light, code in fast mode at 3.35, 4.9 and 5.62 uA
     - 4, 4, 4
     - 4, 4, 4
     - 4, 4, 4
     - 4, 4, 4
     - 4, 4, 4

The closest approaches are the transimpedance at ff_passive_high, 1.5 %
inside its upper limit, where the res_high_po of Rf is at its high corner
and hot, and the supply sensitivity at ss_hot_low, 1.64 pA/mV against
2 pA/mV, of which the ISINK source alone gives 1.31 pA/mV. The worst THD
at a crossing, -77.5 dBc, comes with the search's largest residual
(+0.7 uA, 5.7 uA of DC at CANCEL=5) at ff_passive_high. The VCM range is
capped at 400 mV by the sweep.

On the pulsed light (2 uA peak at 8.4 kHz, spacing compressed to 2
cycles), beat mode found 4 at 3.35 uA and 5 at 5.62 uA at every crossing,
the neighbouring code of the median light (finding T5), and 5 at 4.9 uA.
Fast mode found 4 at all three lights, as row search_fast_pulse shows at
the signed-off corners.

The Rf/Rinj row is the feedback bench alone on the extracted network
(``review/crossings_feedback.toml``), 30 samples at each crossing, which
draw the same resistor mismatch at every crossing. The op-amp, pbias,
half-unit, steering and comparator rows come from the review
configurations of those blocks (``review/crossings_opamp.toml``,
``crossings_bias.toml``, ``crossings_half.toml``,
``crossings_steer.toml`` and ``crossings_cmp.toml``). No crossing run
found its operating point by a transient, since every deck deselects
it.

3 Checked and found sound
-------------------------

Signal polarity, unit drain headroom, OUT swing at high resistance, the Rf
spread over corners, the closed-loop bandwidth at ss_cold, the T-switch with
the tester pin at either rail, code-change glitches, supply current and
test-ratio mismatch were worked through and found sound. The CI time grew
with the search. With the test ratio and the search thresholds read on
static benches, the spec phase takes 37 % less simulation time than
before, and a clean-clone CI run took 838 s on 8 cores (datasheet
section 10). With all eight blocks drawn, a clean-clone CI run took
992 s, and the calla_sink spec phase summed 3,937 s against 3,922 s for
the commit before on the same machine, after the comparator's runs moved
to its own configuration.

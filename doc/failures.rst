.. ------------------------------------------------------------------
.. failures.rst  design failures met, with cause and fix
.. ------------------------------------------------------------------

Design failures
===============

Each failure met while building the design is listed with its cause and
fix. Those of sections 1 and 2 were seen in simulation, and those of
section 3 in the checks of a drawn block.

1 Circuits
----------

T-switch too resistive at ss_cold
   The first test_mux had series gates of 4 um and 2 um, which gave 3.2 kOhm
   at VCM at ss_cold against 2 kOhm. Standard-Vt devices are barely on at
   VCM with body effect. The gates are low-Vt transmission gates of 8 um
   (tester side) and 5 um (input side), 1.16 kOhm at ss_cold.

Op-amp load too noisy or out of saturation
   A 12/8 NMOS mirror load gave 51.8 pA of op-amp noise. A 6/16 load lifted
   the mirror node to 1.02 V and put the input pair in triode at ff_hot,
   raising the noise to 78 pA. The load is 9/12 (gm/ID 5.6), 34.8 pA at tt.

Bias mirror dead state
   With its start-up device removed, the cascode bias stays at 2 uA of
   supply current when started from a forced zero. The follower xn_start
   lifts ncas whenever the cascodes block IBIAS, and is off in operation.

Steering switches set the supply rejection
   With each unit's drain taken straight to its IN-side switch, the
   switch's on-resistance (about 30 kOhm at ss_cold, gate on VDD) moved the
   unit drain by 0.22 V per volt of supply, and the unit's 0.15 GOhm output
   resistance turned that into current. benches/psrr.sp gave 9.5 pA per mV
   of VDD referred to IN (53.6 dB) at ss_cold and CANCEL=7. Each unit now
   has a low-Vt cascode (W 20 um, L 1 um) with its gate on the gate line,
   which holds the unit drain at VG - VGS in both steering states. The
   worst figure from 10 Hz to 1 kHz at CANCEL=7 is now 0.30 pA/mV (ff_hot),
   and the worst of both codes is the TIA's own 0.56 pA/mV at CANCEL=0
   (ss_cold).

Comparator latch held at its midpoint
   With search_cmp in the top cell, the supply bench read 4.2 uA more than
   the comparator could draw. Its SR latch held its state while STROBE was
   low, and before any strobe the operating point found the latch's
   metastable midpoint (q at 0.72 V at tt), which a noiseless transient
   never leaves, so both NAND gates conducted. An .ic on q first held q low
   in each transient. The latch also had two stable states at DC, so the
   whole circuit's operating point needed gmin or source stepping, and at
   ss_cold the offset bench (samples 7 and 29) found it only by source
   stepping. STROBE is now a third input of q_b's NAND gate, so while
   STROBE is low q is low, the latch has one state at DC and the .ic is
   gone. q holds a decision only while STROBE is high, which is when
   calla_ctrl takes it.

ISINK source out of saturation
   The first application circuit for the host's ISINK had a 40/4 source
   device with its drain held 0.36 V below VDD. In moderate inversion it
   had only 0.16 V across it at tt and ran near triode, so the regulated
   cascode gave 0.35 GOhm (benches/host_isink.sp at tt), a third of the
   1 GOhm asked of the host. A 200/2 device runs in weak inversion and
   saturates with about 0.1 V, and with its drain held 0.34 V below VDD
   the source gives 1.63 to 1.80 GOhm.

ISINK source error in the search thresholds
   With that source, row search_threshold_mismatch failed in 13 of its
   90 runs, worst -0.142 unit at ss_cold (trial 7, sample 4), against
   -0.044 unit with an ideal ISINK. The source ran 0.65 % under 7 uA,
   because its diode-connected replica had its whole VSG across it, and
   the mismatch between the two 28.6 kOhm resistors (w 0.69 um) added
   0.38 % of sigma. Every unit carries that error, so at 6.5 units it moved
   the threshold by up to 0.1 unit. The replica now copies the output's
   regulated cascode, so its source device sits at the output's drain
   level, and both resistors are 2.85 um wide, which gives 7.000 uA at
   every corner and 0.18 % of sigma (30 samples at tt).

ISINK replica servo rang in every transient
   A first fix held the replica's drain level with a behavioural servo of
   gain 1000 through one RC pole. With the drain's own high-impedance pole
   the loop had two poles and rang, and the THD runs took over 6 minutes
   each against 7 s before. Sharing the output's cascode gate instead
   gave the right current at the operating point, but the DC sweep of the
   source's own bench jumped between solutions under ngspice's hsa mode,
   which signoff selects (2.9 uA at one point). The replica's own copy of
   the regulated cascode has neither fault.

ISINK bias node held only by gate leakage
   The application circuit's filtered bias first reached the source's
   gate through a noiseless 1 TOhm. That left the gate held only by the
   device's gate leakage, Newton failed at 135 of the 162 points of the
   VCM bench's sweeps at CANCEL=7, and gmin stepping had to find each
   one, so the bench took 270 s a run against 123 s with an ideal ISINK.
   The filter is now 1 MOhm into 10 uF, buffered onto the gate, and
   dynamic gmin stepping succeeds at every point, as it did with an ideal
   ISINK.

Feedback resistor body on a global node
   tia_feedback had no vss pin, so its res_high_po bodies were tied to node 0
   inside the block. A vss port was added to tia_feedback and wired in the
   top cell.

2 Benches and measurement code
------------------------------

Noise sweep short of 20 kHz
   ``.noise ... dec N 1 20k`` stops at the last decade point below 20 kHz, so
   the band could not be integrated to its end. The sweep runs from 0.5 Hz
   to 40 kHz and calla.noise integrates 1 Hz to 20 kHz inside it.

Device noise vectors missed
   ngspice names a resistor's vectors onoise_NAME and NAME_thermal but a MOS
   device's onoise.NAME and NAME.id. calla.noise read only the first form, so
   the devices added to 106 pA against a total of 126.5 pA and the run
   failed its own sum check. Both forms are read now, with a test of each.

Sweep parameter not seen by the sign-off tool
   The THD deck's ``residual`` parameter reached the circuit only through a
   ``.param`` written with spaces after its equals sign, which the tool's
   scan of the deck did not read as a use, so it refused the run. The
   expression is written without spaces.

Host ISINK allowance 4 % high
   The first ISINK allowance in the noise bench was the thermal noise of a
   resistor given ``temp=27``. ngspice takes an instance temperature on a
   resistor as an offset above the circuit's, so the term read 102.9 pA at
   tt instead of 98.6 pA. The allowance is now a noiseless B source that
   scales the resistor's noise by the run's ``temper``, 0.7 pA/rtHz at
   every corner, and the known-answer case checks it.

Co-simulated controller never left time zero
   The first testmode bench with calla_ctrl in d_cosim and Icarus showed
   every controller output stuck at its initial value. The Icarus shim
   steps Verilog time in the top module's unit, which is one second when no
   ``timescale`` is given, so no whole tick ever passed. The wrapper
   benches/calla_ctrl_cosim.sv now sets a 1 ns unit.

Floating comparator pin voided an operating point
   While the top cell gained its search pins, CMP had no driver inside the
   block. ngspice found the matrix singular at that node, fell back to a
   transient operating point without an error, and OUT moved by 15 mV at
   ss_cold. The figures of that netlist were discarded and every pin has a
   driver or a load in the benches (a kit buffer reads CMP).

Co-simulation time reversal
   With a 1 ps precision, ngspice's rejected time steps went back a few
   picoseconds behind Icarus, and the shim printed an error that voided the
   run. A 1 ns precision keeps such a step inside one tick. The controller
   has no delays of its own, so nothing is lost.

Co-simulation warning at the first time step
   Every run with calla_ctrl in d_cosim prints "output scheduled with
   impossible delay" once, near 2 ns. ngspice 45's d_cosim does not run
   Icarus at time zero, so the controller's reset outputs are first
   computed at the first time step and stamped with time zero plus the
   50 ps model delay, which is already past. Until then every output is
   low, TSHUNT included, and from that step on the outputs hold calla_ctrl's
   reset values. Every bench holds RST_N low for its first 2.2 us or more
   and measures nothing in that time, and the 1 ns timescale of the wrapper
   plays no part in it, so the warning does no harm and is left in the
   logs.

Controller outgrew its die
   With the search, calla_ctrl grew from 30 to 264 cells (58 flops, 2885
   um2), 84 % of the old 60 um by 60 um core, and detailed placement failed
   during clock-tree synthesis. The die is now 110 um by 110 um with a
   placement density of 0.50. The routed design then had one unloaded half
   adder sum in the vote counter, whose net has no SPEF entry, and the
   parasitics check of flow/run.sh stopped on it. That check now passes a
   driver whose net has no load pin and no port, and still fails any loaded
   net without parasitics.

Model bench without the CMP buffer
   Once the bench board read CMP through sky130_fd_sc_hd__buf_1, the
   model's TIA deck failed with an unknown subcircuit at every corner,
   because its assembler took cells only from the project. It now takes
   every standard cell that a deck uses from the kit that the corner's
   header loads.

Logic bench too slow for CI
   The beat-mode searches at the real 2^15 spacing made the logic bench run
   12.4 M cycles in 9 minutes, and CI runs it twice. Its outputs are now
   compared as one vector per cycle, the model is stepped only when its
   state can change, and the vote-count case runs on a second instance with
   SPACING = 64. It takes about 95 s, and the sine-majority case stays at
   the real spacing.

Planted Rf fault lost once the network was drawn
   The fault that drew one Rf unit 10 % short patched
   spice/tia_feedback.spice. Once calla_sink.toml simulated tia_feedback
   from its layout, the patched schematic no longer reached any deck, and
   the main bench at tt still read 199.73 kOhm on a patched copy. The fault
   (feedback_row_short) now patches the feedback row's device script, so
   every segment is drawn 10 % short, and row main_gain_typ reads
   179.97 kOhm at tt on a patched copy.

Noise split without Rf on the extracted network
   With Rinj moved into tia_feedback, the noise split was first narrowed to
   charge only Rf's instances (xfb.xr1 to xr4) to rf. The extracted network
   has no instance names, so the model's TIA run found no rf term and the
   model bench failed at tt. Every resistor of tia_feedback is charged to
   rf again. Rinj adds nothing at IN in normal mode, because S1 is open
   and S3 holds the T-switch's middle node at VCM.

Feedback bench refused for want of a supply
   The first benches/feedback.sp drove the block from fixed levels alone.
   The block has no supply pin, but the locked row test_ratio runs at
   corners that set vdd, and the sign-off tool refuses a deck that never
   uses it. The tester's levels at VTEST are now held inside the supply
   (min(VCM + 0.5 V, VDD)), as the pad's clamps would hold them.

Curves not redrawn
   ``make plots`` stopped at its search run, because ``signoff sim`` judges
   every search row on the one light drawn there and exits 1, as in
   ``make search``. That run now goes on past its exit code, and the
   plotting steps after it read the run's own files.

Threshold read from a transient operating point
   The first signoff run of benches/search_threshold.sp gave +0.062 unit at
   ss_cold in one of 30 mismatch samples, where the others lay near
   -0.04. Newton, gmin stepping and source stepping had all failed at the
   sweep's first light (6.4 uA), and ngspice's fallback transient
   operating point left OUT 70 mV short of DC, so the transimpedance read
   -131 kOhm. The deck then set rshunt to 1 TOhm from every node to ground,
   which hid the cause: search_cmp's latch had two stable states at DC
   (section 1, Comparator latch held at its midpoint). With the latch given
   one state, the shunts are gone, and every deck deselects the transient
   operating point (``optran 1 1 1 0 10u 0``), so a failed operating point
   stops the run with an error rather than giving a figure. The deck also
   refuses a sweep whose three points do not lie on one line of 100 kOhm
   to 400 kOhm, and the static testmode deck refuses a bowed VTEST sweep in
   the same way.

ISINK source off after a supply ramp
   The application circuit's power-up switch first took its charge from
   the replica leg, whose 7 uA charges the 1 nF bias filter at only 7 mV
   per us. When the switch opened after 50 us the filter still held the
   source's gate near VDD, so the start-up bench at ss_cold ended with OUT
   at 0.016 V (rest -784 mV). The switch is now a buffer that drives the
   filter from the supply to the replica's voltage without loading it, and
   OUT settles 0.033 ms after the ramp.

Raised Newton limits slowed every gmin step
   While the ISINK source still failed some operating points, the front
   end's configuration raised ngspice's Newton limits (itl1 500, itl2
   200). The failures were then traced to the source's ideal reference
   current and its leakage-held gate, and both were fixed, but the raised
   limits stayed and slowed dynamic gmin stepping, which every VCM sweep
   point uses: the VCM bench took 118 s a run at tt against 52 s without
   them. The limits are gone, and the runs at ss_cold, tt and ff_hot with
   30 mismatch samples that had failed converge with the defaults.

Test-mode plot run refused its reset row
   ``make plots`` first ran the testmode_sequence bench with reset_case
   held at 0, so row testmode_reset_overlap, which asks for reset_case =
   1, found no figure and the run failed. The plot run now leaves
   reset_case to the rows and draws the curve from the run without the
   reset.

3 Layout
--------

Via stack too near the MIM's bottom plate
   The first drawing of tia_feedback placed IN's metal2 to metal4 stack
   0.6 um from Cf's metal3 bottom plate, with a 0.44 um metal3 pad. KLayout
   reported capm.2b_a (1.2 um from the bottom plate to other metal3) and
   m3.6 (least metal3 area, 0.24 um2), and Magic reported capm.11 (1.34 um).
   The stack now sits 1.5 um from the plate with 0.52 um pads.

Vias off the manufacturing grid
   The via1s of the metal2 jumps over Rf's units were centred on the
   segment heads, whose centres fall on 2.5 nm, and KLayout reported
   off-grid vertices and via1 of 0.151 um. Every rectangle of the drawing
   script is snapped to the 5 nm grid.


Comparator offset from its first routing
   The first drawing of search_cmp routed its nets without regard to the
   pair's axis, and the extracted comparator gave -11.55 mV of offset at
   tt and failed its coarse ramp at ff_hot. The offset moved by about
   -6 mV per fF from a latch or drain node to strobe_b, +3.6 mV per fF
   between latch_out and drain_ref, and -2.3 mV per fF from a drain node
   to vss. The routing is now mirrored about the axis, with crossing nets
   on neighbouring tracks between supply tracks and strobe_b kept behind a
   vss track, and the layout adds 0 mV to -0.1 mV to the schematic's
   offset.

Metal2 notches at the comparator's vias
   Tracks of 0.3 um with via1 pads of 0.32 um and via2 pads of 0.4 um left
   notches that failed metal2 spacing. The tracks are drawn 0.4 um wide.

Alternating gate contacts in the test mux
   For two fingers with a gate shorter than 0.26 um, the kit's MOS
   generator puts the gate contacts alternately at the top and bottom,
   whatever botc asks. S2's NMOS therefore needs a poly strap to join its
   second finger to the first, and that finger's own contact, then joined
   to nothing, failed metal1's least area of 0.083 um2 until it was
   enlarged.

Steering stubs crossing in one channel
   The first drawing of cancel_steer ran stubs from the rows above and
   below a channel onto one track for each net, and two of them crossed,
   which LVS reported as a short. Each net now has one track for stubs
   from above and another for stubs from below.

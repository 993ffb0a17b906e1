.. ------------------------------------------------------------------
.. datasheet.rst  calla-sink front end datasheet
.. ------------------------------------------------------------------

calla-sink photocurrent front end
=================================

1 Description
-------------

calla-sink is the photocurrent front end of a wrist-worn pulse-oximetry
chip in SKY130. A photodiode drives the summing node IN of a
resistive-feedback transimpedance amplifier (TIA) with Rf of 200 kOhm. A
binary-weighted, source-degenerated current sink removes up to 7 uA of
ambient and LED DC in 1 uA steps, so only the pulsatile residual of up to
2 uA peak reaches Rf. OUT rests at VCM (0.80 V) and moves by -200 kOhm
times the residual. The input noise from 1 Hz to 20 kHz at full code is
at most 142.8 pA rms over the corners (row noise, ff_hot, with the
eight drawn blocks extracted). The IP runs from 1.71 V to 1.89 V over
-20 C to 70 C.

Each of the seven 1 uA units is an nfet_01v8 of 160 um2 above a 400 kOhm
res_high_po source resistor (Rss). Degeneration divides the unit's MOS
flicker noise by (1 + gm*Rss)^2 while the thermal noise of Rss passes, so
at full code the sink and not Rf sets the noise floor. The units share one
gate line driven by a reference leg of seven identical cells, which the
host's ISINK current feeds directly. The synthesised controller calla_ctrl
registers the host's code, steers the units and sequences test mode. It
can also find the code itself from OUT, by a successive approximation
that switches in half a unit and reads OUT against VCM with a strobed
comparator (section 4).

The IP contains the following blocks.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Function
   * - cancel_array
     - seven degenerated unit cells and the seven-cell reference leg, drawn
       common-centroid with three dummies
   * - cancel_steer
     - steers each unit's drain to IN or to DUMP (VDD), grouped 1/2/4 by
       SEL[2:0] and the half unit by HALF, through a low-Vt cascode on the
       gate line, make-before-break between the two switches of a unit,
       drawn with the IN-side switches sharing their IN strips in pairs
   * - tia_opamp
     - two-stage Miller op-amp with a low-Vt PMOS input pair, drawn with
       the pair interdigitated common-centroid in its own n-well
   * - tia_feedback
     - Rf of four 50 kOhm res_high_po units, Cf of 10 pF in cap_mim_m3_1,
       and the 1 MOhm test injection resistor Rinj of twenty units of the
       same kind, drawn in one row with Rf
   * - bias_mirror
     - cascode mirror from IBIAS for the op-amp, with a start-up path,
       drawn with the reference between the two fingers of its copy
   * - test_mux
     - T-switch (S1, S2, shunt S3) that passes the current of Rinj from
       VTEST into IN, and the TOUT gate to TPAD, drawn with IN on S2's
       shared strip and S3 beside the middle node
   * - half_unit
     - half a unit, the unit's nfet above 17 Rss segments on the shared
       gate line, switched in during a search, drawn with a dummy segment
       at each end
   * - search_cmp
     - strobed latch comparator of OUT against VCM, low-Vt PMOS input pair,
       no static current, q low while STROBE is low, drawn with the pair
       common-centroid in its own n-well and the latch mirrored
   * - calla_ctrl
     - code register, cancellation search and test-mode sequencer,
       sky130_fd_sc_hd standard cells

The block diagram is shown below.

::

   photodiode               tia_feedback (Rf 200 kOhm || Cf 10 pF, Rinj 1 MOhm)
   30 pF || 1 GOhm     +-------------[ Rf || Cf ]--------------+
   Iph --------------->| IN                                    |
                       +--------------(-) tia_opamp -----------+---> OUT
                       |        VCM --(+)      ^ pbias         |
   VTEST --[Rinj]--[T]-+  T: test_mux          |     test_mux -+---> TPAD
                       |                  bias_mirror <-- IBIAS
                       +<-- cancel_steer <-- d0..d6 -- cancel_array
                       |     ^ SEL[2:0]    ^ d7          ^ VG
                       |     | HALF        +-- half_unit-+
                       |     |                           |
   CLK, RST_N, CODE[2:0],    |                   ISINK (7 uA), reference leg
   TEST_REQ, SEARCH,         |
   BEAT ------> calla_ctrl --+--> TSER, TSHUNT, TOUT
                  ^    |    +--> TEST_ON, BUSY, VALID, FOUND[2:0]
                  |    +-- STROBE --> search_cmp <-- OUT, VCM
                  +------- CMP ------------+

2 Pins and host requirements
----------------------------

The host provides the supply, the two bias currents, VCM and the logic
inputs. The following table gives each pin with what the host must
provide, as the benches apply it.

.. list-table::
   :header-rows: 1
   :widths: 14 8 78

   * - Pin
     - Dir.
     - Function and host requirement
   * - VDD, VSS
     - supply
     - 1.71 V to 1.89 V. The analog blocks and calla_ctrl share it.
   * - VCM
     - in
     - 0.80 V reference from a source of 50 Ohm, as simulated. It returns
       the photocurrent (7 uA at full code). The residual transimpedance
       stays within 1 % of its 0.80 V value over at least +/-270 mV of VCM
       (row vcm_range, ff_hot, the eight drawn blocks extracted).
   * - ISINK
     - in
     - 7 uA sourced from VDD into the reference leg. The pin sits at least
       0.570 V below VDD at every corner with mismatch (row vref_headroom,
       ss_cold, extracted array), so the host's source must hold its
       current within 1 % with 0.57 V across it. ISINK reaches IN one to
       one at full code, so the source's noise must stay at or below
       200 pA rms from 1 Hz to 20 kHz, flicker included, which row
       noise_host (250 pA with the IP's own 142.8 pA) leaves it, and its
       output resistance to VDD must be at least 1 GOhm from 10 Hz to
       1 kHz, because supply ripple across it flows into IN (section 5,
       row supply_sensitivity). Section 2.1 gives a source that meets all
       three, which every bench uses.
   * - IBIAS
     - in
     - 2 uA sourced from VDD into the bias mirror. The pin sits at least
       1.00 V below VDD (``ibias_headroom_v`` of the offset bench run at
       each corner with ``signoff sim``, ss_cold, extracted array), so the
       host's source must keep its current with 1.0 V across it. Its
       output resistance to VDD must be at least 100 MOhm. The bench's
       100 MOhm adds about 11 nA to IBIAS, which the bias mirror scales
       into 0.43 uA more supply current at tt (90.61 uA against 90.18 uA
       with an ideal source, ``signoff sim`` of the idd bench at tt, array
       and feedback network extracted). No other value of IBIAS was
       simulated.
   * - IN
     - in
     - summing node, into which the photocurrent flows. The benches place
       30 pF in parallel with 1 GOhm to VCM, with up to 7 uA of DC and
       2 uA peak of residual.
   * - OUT
     - out
     - VCM - 200 kOhm x residual, into a 2 pF sampling stage.
   * - VTEST
     - in
     - tester source, VCM +/- 0.5 V through 50 Ohm, used in test mode only.
   * - TPAD
     - out
     - test pad, OUT through the TOUT gate and 6.5 kOhm. The tester is taken
       as 100 pF in parallel with 10 MOhm.
   * - CLK
     - in
     - host clock, 1 MHz, and at most 2 MHz (section 4.4). The search
       and beat-mode times scale with its period. The benches drive it
       with 5 ns edges through 1 kOhm and 0.2 pF of route.
   * - RST_N
     - in
     - asynchronous reset, active low. It must be held low while VDD ramps
       and may be released at any time after.
   * - CODE[2:0]
     - in
     - cancellation code, synchronous to CLK and settled within 250 ns of
       its rising edge.
   * - TEST_REQ
     - in
     - test-mode request, synchronous to CLK and settled within 250 ns of
       its rising edge.
   * - TEST_ON
     - out
     - high while the test path is closed.
   * - SEARCH
     - in
     - search request, synchronous to CLK and settled within 250 ns of its
       rising edge. A rise starts a search, and while it stays high SEL
       takes the found code.
   * - BEAT
     - in
     - search mode, read when a search starts: low for a steady light, high
       for a pulsing one.
   * - BUSY
     - out
     - high while a search runs.
   * - VALID
     - out
     - high once a search has completed, low again at the next search, an
       abandon or a reset.
   * - FOUND[2:0]
     - out
     - code found by the last completed search.

The noise figures in this datasheet leave out excess (1/f) noise of
res_high_po, because the kit models none, although Rss and Rf carry DC.
The noise of the ISINK source of section 2.1 is counted only where a row
says so (row noise_host). Every other noise figure subtracts its
devices' share.

2.1 ISINK application circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A current source that meets the ISINK requirements within 0.57 V is a
degenerated PMOS with a regulated cascode. The benches take ISINK from
the circuit below (benches/host_isink.spice), built from the kit's
devices with their noise and flicker. Its gain-boosting amplifier and the
host's filtered bias are behavioural and noiseless, because the
amplifier's noise reaches the output divided by the cascode's own gain,
and a bias filtered below 1 Hz carries no in-band noise.

.. code-block:: text

   VDD --[Rdeg]--+-- xsource (gate g1) --x-- xcascode (gate g2) --> ISINK pin
                 |                       |            ^
   replica leg, a diode copy,        boost amplifier: g2 = VDD - 0.95 V
   1 MOhm/10 uF filter to g1         - 30 (x - (VDD - 0.34 V)), pole 1 MHz

The following table gives its devices.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Device
     - Kind and size
     - Role
   * - Rdeg
     - res_high_po, w 2.85 um, l 248 um (about 28.6 kOhm)
     - 0.20 V of degeneration at 7 uA. The width keeps its mismatch
       against the replica's Rdeg near 0.2 % of the current.
   * - xsource
     - pfet_01v8, W 200 um, L 2 um
     - source device in weak inversion, with 0.11 V to 0.17 V across it
       over the corners. The degeneration divides its own noise power by
       (1 + gm Rdeg)^2.
   * - xcascode
     - pfet_01v8_lvt, W 20 um, L 1 um
     - cascode. Low-Vt, because its gate sits about 1.1 V below VDD at
       ss_cold.
   * - boost amplifier
     - behavioural, gain 30 referred to VDD, one pole at 1 MHz, output
       clipped at the rails
     - holds x at VDD - 0.34 V, which multiplies the cascode's output
       resistance by about 30.
   * - replica leg and filter
     - Rdeg, xsource and the regulated cascode again, diode-connected
       around both devices and fed by 7 uA to VSS, through a noiseless
       1 MOhm into 10 uF to VDD and a buffer onto g1
     - sets g1 so that the output is 7 uA at every corner. Its own boost
       amplifier holds the replica's source device at VDD - 0.34 V, so
       it sees the same VSD as xsource. A power-up buffer charges the
       filter in the first 50 us of a transient.

The source's own bench (benches/host_isink.sp, ``signoff sim
signoff/calla_sink.toml host_isink --corner tt,ss_cold,ff_hot``, the
circuit as a schematic, since it has no layout) holds the pin 0.57 V
below VDD at every corner and gives the figures below.
Compliance is the least voltage across the source at which its current
stays within 1 % of its value with 0.57 V across it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Current (uA)
     - Output resistance, worst 10 Hz to 1 kHz (GOhm)
     - Noise, 1 Hz to 20 kHz (pA rms)
     - Noise at 1 Hz and 20 kHz (pA/rtHz)
     - Ripple into the pin (pA/mV)
     - Compliance (V)
   * - tt
     - 7.000
     - 1.78
     - 107.2
     - 17.3, 0.67
     - 0.57
     - 0.285
   * - ss_cold
     - 7.000
     - 1.64
     - 94.9
     - 14.5, 0.60
     - 0.63
     - 0.295
   * - ff_hot
     - 7.000
     - 1.81
     - 120.1
     - 20.3, 0.73
     - 0.55
     - 0.270

The current's mismatch against the replica is 0.18 % of 7 uA (one sigma
of 30 samples at tt, ``--samples 30``), which the benches with mismatch
carry into every unit. The source's noise goes into row noise_host only.

3 Controller
------------

calla_ctrl is written in SystemVerilog (rtl/calla_ctrl.sv) and clocked by
CLK. Its ports are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Port
     - Dir.
     - Meaning
   * - clk
     - in
     - host clock, 1 MHz
   * - rst_n
     - in
     - asynchronous reset, active low, released through a two-flop
       synchroniser
   * - code[2:0]
     - in
     - cancellation code, registered
   * - test_req
     - in
     - request for test mode, ahead of any search
   * - search, beat
     - in
     - search request and mode
   * - cmp
     - in
     - search_cmp's decision, high while OUT is below VCM
   * - sel[2:0]
     - out
     - unit-group selects to cancel_steer (bit 0 one unit, bit 1 two, bit 2
       four)
   * - tser, tshunt, tout
     - out
     - test_mux gates: series switches S1 and S2, shunt S3 to VCM, and the
       pad switch
   * - test_on
     - out
     - test path closed
   * - half
     - out
     - half unit to IN, high during a search
   * - strobe
     - out
     - comparator strobe, one cycle high for each decision
   * - busy, valid, found[2:0]
     - out
     - search running, result valid, found code

Reset asserts at once and sets sel = 000 (every unit to DUMP), tser =
tout = test_on = half = strobe = busy = valid = 0, found = 000 and
tshunt = 1. It releases on the second clock edge after RST_N rises. The code register loads on the next edge and sel
follows it one edge later, so a new code reaches SEL two edges after it is
presented. Every output is a flop, so no output glitches.

A test_req seen high on an edge starts entry, and the sequence in the
table below follows, one step for each edge. The rows hold the outputs
after each edge.

.. list-table::
   :header-rows: 1
   :widths: 22 14 12 12 40

   * - State
     - sel
     - tshunt
     - tser, tout, test_on
     - Next edge
   * - normal
     - code register
     - 1
     - 0
     - entry if test_req is high
   * - entry
     - 000
     - 0
     - 0
     - test, whatever test_req is
   * - test
     - 000
     - 0
     - 1
     - exit (series) if test_req is low
   * - exit (series)
     - 000
     - 0
     - 0
     - exit (shunt)
   * - exit (shunt)
     - 000
     - 1
     - 0
     - normal

The shunt therefore opens one cycle before the series gates close, and
the series gates open one cycle before the shunt closes, so S1 and S3
never conduct together and VTEST is never tied to VCM. tser is never high
while sel is not 000, so IN carries no cancellation current in test mode
(design review R6). A reset is the one exception to this order. Taken in
test mode, it lowers tser and raises tshunt in the same instant, so S1 and
S3 conduct together for a gate delay (0.18 ns to 0.23 ns over the
corners, row testmode_reset_overlap). Rinj then limits the current from VTEST into VCM
to about 0.5 uA, which harms neither the tester nor the IP. A request
dropped during entry completes the entry and then leaves. A request raised during the exit waits until normal mode,
where sel holds the code for at least one cycle. The timing diagram is
shown below, with the rising edges of CLK numbered.

::

   CLK        _|-|_|-|_|-|_|-|_|-|_|-|_|-|_|-|_|-|_|-|_|-|
   TEST_REQ   _______/---------------\____________________
   SEL        === 7 ===X======= 000 ===========X== 7 =====
   TSHUNT     ---------\___________________/--------------
   TSER, TOUT _____________/-----------\__________________
   TEST_ON    _____________/-----------\__________________
   edge        0   1   2   3   4   5   6   7   8   9   10

calla_ctrl went through the kit's stock OpenROAD flow on sky130hd
(``make flow``, flow/run.sh) with the 1 MHz clock, input and output delays
of a quarter period and a 5 % derate on both edges. Synthesis gives 264
cells (58 flops, 2885 um2 of cells), placed on a 110 um by 110 um die.
The routed design has no route violation, a worst setup slack of 744.3 ns
at ss_100C_1v60 and a worst hold slack of 0.210 ns at ff_n40C_1v95, each
corner timed alone with the flow's extracted parasitics.

The logic bench (tb/calla_ctrl_tb.sv, ``make logic``) checks every output
on every cycle against a reference model of the sequence and the search.
It has directed cases for each transition, every decision threshold from
both sides, the dark and a light above full scale, the sequences of
design review S2, and 44,000 cycles of seeded random code, test_req,
search, beat and light. The sine-majority beat search runs at the real
spacing of 2^15 cycles, and the vote-count case on a second instance with
SPACING = 64. The bench reports no failure. Its reset test asserts RST_N
40 times, once at time zero with every input unknown, and finds no output
bit unknown one clock later.

4 Cancellation search
---------------------

The search finds the code from OUT, so the host need not know the DC of
the light. It is a successive approximation from bit 2 down. For a trial
code c, calla_ctrl sets SEL to c - 1 and switches the half unit to IN,
so the trial cancels c - 1/2 units. search_cmp then compares OUT with VCM
on a one-cycle STROBE. CMP high means that OUT is below VCM, so the light
is above the trial's threshold and the bit is kept. The found code is
therefore the code nearest the light, up to 7, with each threshold at
k + 1/2 units.

4.1 Sequence
~~~~~~~~~~~~

A rise of SEARCH seen on a clock edge in normal mode starts a search.
SEARCH already high on the edge that returns from reset or from test mode
counts as a rise, and a rise during a search waits until that search
ends. BEAT is read when the search starts. Each trial gives the loop 32
cycles (STEP) to settle before its first strobe, and CMP is taken on the
edge that ends each strobe. The decision and the next trial's code are
loaded on that edge, so a trial lasts 33 cycles in fast mode.

The modes are given in the following table, with a 1 MHz CLK. Every
time in it scales with the clock period.

.. list-table::
   :header-rows: 1
   :widths: 14 40 22 24

   * - BEAT
     - Decision of a trial
     - Strobes
     - Search time
   * - low
     - the single strobe
     - one a trial
     - 99 cycles (99 us)
   * - high
     - a strict majority of 64 strobes, so a tie of 32 drops the bit
     - 64 a trial, 2^15 cycles apart
     - 3 x (32 + 63 x 2^15 + 1) cycles (6.19 s)

BUSY and HALF are high while the search runs. At its end FOUND takes the
code and VALID rises. While SEARCH is high and VALID is high, SEL takes
FOUND, and otherwise SEL takes the code register. A host that leaves
SEARCH high therefore runs on the found code, and one that drops SEARCH
returns to CODE[2:0]. A TEST_REQ abandons a search in progress, and a
reset clears VALID and FOUND. Either way VALID stays low until a search
completes, so a lost search is never read as a result (design review
S2).

The timing of a fast search with 4.2 uA of light is shown below, with the
rising edges of CLK counted from the one that first sees SEARCH high.

::

   CLK     _|-|_|-|_ ... _|-|_|-|_ ... _|-|_|-|_ ... _|-|_|-|_
   SEARCH  _/--------------------------------------------------
   BUSY    ___/----------------------------------------\_______
   HALF    ___/----------------------------------------\_______
   SEL     =c=X=== 011 ========X=== 101 =====X=== 100 =X= 100 =
   STROBE  ________________/-\_____________/-\________/-\______
   VALID   ===\________________________________________/-------
   FOUND   ==== previous ==============================X== 100 =
   edge      0            32 33           65 66       98 99

4.2 Choice of mode
~~~~~~~~~~~~~~~~~~

Fast mode is for a steady light, with the LEDs off or held at a constant
drive, and finishes in 99 us. On a pulsing light its single strobe reads
the light of that instant, so the code can be off by one or more steps
(design review S1). Beat mode spreads 64 strobes of each trial over about
2 s at 1 MHz, so the majority reads the median light of several beats. It
takes 6.2 s, which the host should spend once at start-up and after a
large change of ambient light. The spacing is 2^15 cycles, so at 2 MHz
the strobes span about 1 s and fewer beats.

Beat mode resolves the median only as finely as its 64 votes sample the
pulse. Near the mean of a pulse the light changes fastest, so a vote or
two moves the median by a large step. The search bench, with the spacing
compressed so that 64 strobes span about one period of a 2 uA peak pulse,
found 4 at 3.35 uA and 5 at 5.62 uA at every crossing (``make
crossings``, array and feedback network extracted), a residual of -0.65 uA and +0.62 uA, where fast mode on the
same steady light found the nearest code. A light within about 0.2 unit
of a threshold can therefore take the neighbouring code in beat mode, and
the residual then reaches about 0.65 unit. On the model's three PPG records
(0.9, 3.4 and 6.9 uA of ambient and LED DC with 2 % perfusion, a pulse
of about 0.1 uA peak), the real spacing spreads the votes over several
beats, the median of the light over the search lies within 0.01 uA of
its mean, and the search finds the nearest code at every corner (the
model, with parameters fitted at each corner in the model bench of
``signoff run``). A host that can hold the LEDs steady during
the search gets the nearest code from fast mode, within the threshold
error of section 4.4.

4.3 Implementation
~~~~~~~~~~~~~~~~~~

half_unit is the unit's nfet (w 20 um, l 8 um) above 17 of the unit's Rss
segments, on the shared gate line. It gives 0.5005 of a unit at tt,
0.4950 at ss_cold and 0.5075 at ff_hot (figure half_units of the model
bench, whose array run senses it beside the extracted units). Sixteen
segments gave 0.53 at tt. HALF drives an eighth branch of cancel_steer, whose
switches and cascode are those of a unit.

search_cmp is a strobed latch. Its input pair is pfet_01v8_lvt (w 24 um,
l 2 um in four fingers) with the n-well on the common source, so it keeps
its VSG at ss_cold with VCM at 0.80 V (design review S5). A PMOS tail
switch (w 0.42 um, l 4 um) powers the pair only while STROBE is high, and
its slow rise keeps the kickback on OUT from depending on the previous
decision. The latch's decision sets a NAND SR latch, which holds CMP
while STROBE stays high, and calla_ctrl takes CMP on the clock edge that
ends the strobe. STROBE is also a third input of the SR latch's second
gate, so CMP is low while STROBE is low and the latch has one state at DC
(design review V1). CMP reaches calla_ctrl through a kit buffer. The
comparator's own configuration (``signoff run signoff/search_cmp.toml``,
benches/search_cmp.sp on the extracted block alone) gives the figures in
the following table. A low decision leaves CMP low, so its time is read
where the latch's ref-side buffer output falls.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset (mV)
     - Offset sigma, 30 samples (mV)
     - Decision at 1 mV (ns)
     - Idle current (nA)
   * - tt
     - -1.05
     - 1.88
     - 72.7
     - 0.037
   * - ss_cold
     - -0.65
     - 1.81
     - 104.8
     - 0.031
   * - ff_hot
     - -1.55
     - 2.02
     - 58.8
     - 0.048

4.4 Figures
~~~~~~~~~~~

The search figures of ``signoff run`` come from benches/search.sp, the
whole circuit with the eight drawn blocks extracted and calla_ctrl in
Icarus. A fast search takes 99 cycles at every corner. It
finds the code nearest the light at every corner wherever the light lies
at least 0.25 unit from a threshold, at 1.3, 3.7, 5.7 and 6.3 uA, 0.2
unit from a threshold on the side that rounds, and 7 with 9 uA of light
(rows search_code and search_full_scale). The lights of 0.65, 3.35, 5.62
and 6.4 uA lie within 0.15 unit of a threshold, where either neighbour is
a fair result. Up to 7.5 uA the residual stays within 0.5 uA at every
corner (row search_residual). After the search OUT rests within
22.6 mV of VCM less the residual times 200 kOhm (row search_rest).
That holds the spread of the transimpedance over the corners, about
10 mV at ss_cold with 0.5 uA of residual, and the TIA's offset.

Each trial's threshold has its own bench, benches/search_threshold.sp. It
holds the whole circuit in the trial for code c (SEL at c - 1, half unit
on, logic pins static) with c - 0.5 uA of light, and gives the light at
which OUT meets VCM, less c - 0.5 uA, from OUT and the transimpedance
read in the same deck. The following table gives the worst error of each
corner over the seven trials, and with 30 mismatch samples at the top
threshold (6.5 uA), from ``signoff run`` with the eight drawn blocks
extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trials 1 to 7, threshold error (unit)
     - 6.5 uA, 30 samples (unit)
   * - tt
     - -0.006 to -0.030
     - -0.006 to -0.056
   * - ss_cold
     - -0.010 to -0.035
     - -0.012 to -0.059
   * - ff_hot
     - -0.003 to -0.027
     - -0.001 to -0.054

The limits are 0.16 unit at every trial (row search_threshold, the
threshold budget of the architecture, section 8) and 0.1 unit with mismatch (row search_threshold_mismatch).

Every threshold lies a little low, and more so at higher codes, because
the units run about 0.4 % below the reference leg in the circuit
(section 5, row unit_error_circuit) and the TIA's offset adds about
1 mV at OUT. With mismatch the ISINK source's own error (0.18 % sigma,
section 2.1) reaches every unit, about 0.012 unit at 6.5 uA. The
comparator's own offset comes on top. Its sigma is at most 2.02 mV (row
cmp_offset of signoff/search_cmp.toml), 0.010 unit at 200 kOhm. A threshold
within 0.1 unit of 6.5 uA keeps 6.4 uA on code 6, so row
search_threshold_mismatch holds what 30 full searches at 6.4 uA would,
at every corner. A half unit of 11 segments in place of 17, which raises
every threshold by about 0.24 unit, fails row search_threshold (planted
fault half_unit_short) and row search_code at 3.7 and 5.7 uA (design
review T1). The model, with a comparator offset of +/-9 mV at OUT, gives
a worst residual of 0.55 uA over a steady light from 0 to 7 uA at every
corner.

Each trial settles within 2 mV in about 14.3 us at ss_cold (design
review, third landing), so STEP = 32 cycles holds up to a CLK of about
2 MHz. The search bench at 2 MHz at ss_cold found the nearest code at all
14 lights of ``make search`` (0 to 9 uA) in 49.5 us (``make
clk_range``, a ``signoff sim`` run with the array and the feedback
network extracted).

With 4.9 uA and a 2 uA peak pulse at 8.4 kHz, beat mode (spacing
compressed to 2 cycles, so 64 strobes span one period of the pulse) finds
5 at every corner (row search_beat). Fast mode on the same light finds 4
at every corner, with a residual of 0.9 uA (stretch row
search_fast_pulse, which gates nothing and is expected to miss). THD with
the DC 0.7 unit off the code at CANCEL=5 is at most -97.4 dBc (row
thd_search, ss_cold with 5.7 uA of DC). At the crossings between the
signed-off corners it reaches -77.7 dBc, at ff with high passives, 1.89 V
and 70 C, with the same 5.7 uA of DC (``make crossings``, design review
section 2).

The fast search at tt with 4.2 uA of light is shown below, from a
``signoff sim`` run of the same bench that ``make plots`` makes.

.. image:: plots/search_tt.png

5 Electrical characteristics
----------------------------

The table below is generated by tools/spec_table.py (``make
characteristics``) from the values of ``signoff run
signoff/calla_sink.toml``, which ended SIGNOFF PASS. Each row is a row of
that configuration, whose ``about`` field gives its conditions. Minimum and
maximum are taken over the corners tt, ss_cold and ff_hot, over the
conditions that the row names, and over 30 fixed-seed mismatch samples
where the row has them. The typical value is the tt value nearest the
limit, or the median of the tt samples for a row run only with mismatch.
Every SPICE row simulates the eight drawn analog blocks as extracted from
their layouts (capacitance only). The wires between the blocks keep the
top cell's estimated loads. The ratio bench holds cancel_array alone, and
the leakage bench holds test_mux with tia_feedback, both extracted. In the
testmode_sequence, startup and search rows, calla_ctrl runs as RTL in
Icarus inside ngspice, behind kit buffers. The comparator rows (cmp_*)
belong to search_cmp's own configuration (section 4.3). ISINK comes from
the application circuit of section 2.1, and IBIAS has 100 MOhm to VDD,
the least output resistance that section 2 allows the host.

.. include:: characteristics.rst

The drawn array also has its own sign-off, ``signoff run
signoff/cancel_array.toml``, which ended SIGNOFF PASS with no DRC error,
an LVS match of 153 devices and 9 ports, and a worst ratio error of
0.434 % at ss_cold on the extracted netlist.

Row ratio_error holds the unit drains at VCM on the array's own bench, as
the specification defines it. In the circuit each unit's cascode holds
the unit's VDS near 0.14 V at ss_cold (design review T3), far below the
VDS of the diode-connected reference leg, so the units run further below
the reference leg. Row unit_error_circuit reads each unit's current
through its cascode in the whole circuit (``signoff run``, the eight
drawn blocks extracted) at CANCEL=7 with 7 uA and compares it with the
host's ISINK current over seven. The offset bench wires calla_core itself
with a 0 V meter in each unit's drain line, because the drawn steering's
devices carry extracted names, and tests/test_offset_core.py holds that
copy to the top cell. It gives -0.396 % to -0.411 % over the corners,
against about -0.20 % on the ratio bench without mismatch (the model's
unit_error_pct at ss_cold), and at most 0.689 % with 30 mismatch samples
at each corner (row unit_error_circuit_mismatch). That 0.4 % of 7 uA is about 5.6 mV of
the output offset at CANCEL=7.

Row supply_sensitivity gives the current into IN that moves OUT as 1 mV
of VDD ripple does, worst from 10 Hz to 1 kHz, with the ISINK source of
section 2.1 on the same supply and IBIAS's least output resistance
(100 MOhm). The psrr bench splits the figure by rippling the ISINK
source's supply branch alone (the host's share) and the rest alone with
IBIAS's resistance taken out (the IP's own). The following table gives
all three, from ``signoff run`` with the eight drawn blocks extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - CANCEL=0 (pA/mV)
     - CANCEL=0, IP alone (pA/mV)
     - CANCEL=7 (pA/mV)
     - CANCEL=7, IP alone (pA/mV)
     - CANCEL=7, ISINK source alone (pA/mV)
   * - tt
     - 0.162
     - 0.146
     - 0.446
     - 0.246
     - 0.262
   * - ss_cold
     - 0.573
     - 0.559
     - 0.594
     - 0.023
     - 0.626
   * - ff_hot
     - 0.219
     - 0.177
     - 0.407
     - 0.322
     - 0.169

At CANCEL=0 ISINK's share is below 1e-8 pA/mV, because no unit reaches
IN. At full code ISINK reaches IN one to one, and the ripple across the
source's output resistance (1.6 to 1.8 GOhm) sets the host's share. The
three figures are the largest from 10 Hz to 1 kHz of complex sums, so the
two shares need not add up to the whole. The source of 1 GOhm that
section 2 used to ask for gave about 1 pA/mV at CANCEL=7 (design review
T2).

The drawn feedback network has its own sign-off too, ``signoff run
signoff/tia_feedback.toml``, which ended SIGNOFF PASS with no DRC error,
an LVS match of 25 devices and 5 ports, and Rf/Rinj from 0.1996 V/V to
0.2005 V/V on the extracted netlist (section 9).

The drawn op-amp's own sign-off, ``signoff run signoff/tia_opamp.toml``,
holds its loop on benches/opamp.sp. The bench closes the op-amp around
the feedback network's schematic with the photodiode's 30 pF and 1 GOhm,
2 pF on OUT and the bias mirror's schematic fed with IBIAS, and breaks the
loop at the inverting input by Tian's method, as the whole-circuit loop
bench does. The sink, the test mux and the wiring between blocks are left
out. Row opamp_phase_margin asks for at least 65 deg at every corner,
which leaves 7 deg under the schematic's worst (72.3 deg at ff_hot) for
the op-amp's wiring, and 10 deg above the specification's 55 deg for what
the bench leaves out. The following table gives the bench's loop figures
with the op-amp as its schematic (``signoff sim signoff/tia_opamp.toml
opamp --schematic``) and as extracted (``signoff run``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin, schematic (deg)
     - Phase margin, extracted (deg)
     - Crossover, schematic (kHz)
     - Crossover, extracted (kHz)
     - Bandwidth, schematic (kHz)
     - Bandwidth, extracted (kHz)
   * - tt
     - 77.2
     - 78.2
     - 1,918
     - 1,842
     - 82.0
     - 82.1
   * - ss_cold
     - 83.3
     - 84.2
     - 2,203
     - 2,117
     - 66.3
     - 66.3
   * - ff_hot
     - 72.3
     - 73.3
     - 1,743
     - 1,669
     - 105.6
     - 105.9

The crossover is about 4 % lower on the extraction, as the extracted
Miller capacitance, about 4 % larger (section 9), would make it, and the
phase margin is about 1 deg higher. The closed-loop bandwidth, which Rf
and Cf set, moves by at most 0.3 %. Row opamp_rest holds the bench's
operating point, OUT within 100 mV of VCM (-1.2 mV at tt), so the loop
is not read about a wrong point.

The drawn bias mirror's sign-off, ``signoff run
signoff/bias_mirror.toml``, holds row pbias_copy on benches/pbias.sp: the
current of one 8/2 PMOS finger, as xp_tail and xp_source are built, with
its gate on pbias and its drain at 0.8 V, against the host's IBIAS. It
asks for 0.95 to 1.05, around the schematic's 0.996 to 1.001
(``signoff sim signoff/bias_mirror.toml pbias --schematic``). The
extracted mirror gives 0.998 at tt, 0.996 at ss_cold and 1.001 at
ff_hot. At ss_cold and ff_hot it differs from the schematic by up to
0.6 %. The layout's fingers extract as single-finger devices where the
schematic has two-finger ones, and the schematic's ss_cold run, rerun
with those devices split into single fingers, gives the extracted figure
within 0.001 %. The ff_hot run was not repeated that way. Row pbias_rest
holds the IBIAS pin's current between 1.9 uA and 2.1 uA (2.010 uA to
2.013 uA), which a mirror stuck off would not give. With the finger's
drain at the tail device's VSD of 0.231 V in place of 0.8 V the copy is
0.976 at every corner (figure copy_ratio_tail, which no row judges).

The noise figures come from ``.noise``. In normal mode the controller's
outputs are static and only CLK toggles. ngspice has no periodic noise
analysis, so any noise that CLK couples into IN is not in these figures.

6 Typical curves
----------------

Every curve in this datasheet is drawn by ``make plots`` from a
``signoff sim`` run at tt, except the noise split (on the schematic, as
below) and the model's record at ss_cold. The curves were last drawn with
the four blocks then drawn extracted (cancel_array, tia_feedback,
tia_opamp and bias_mirror), the other four as schematics and ISINK as an
ideal source with 1 GOhm, and were not redrawn after the remaining blocks
were drawn. The layout plots of section 9 are of the present drawings.

The input noise density and its split by source at CANCEL=0 and 7 are
shown below. The split needs device names, which extraction loses, so this
run is on the schematic netlist of every block (the tt figure is 126.0 pA
on both netlists). Rf's term holds every resistor of tia_feedback, Rinj's
included, which adds nothing at IN in normal mode. At full code the units and the reference leg carry equal
shares, as findings R1 and R2 of the design review expect.

.. image:: plots/noise_tt.png

The TIA loop gain and phase at CANCEL=0 and 7 are shown below, by Tian's
two injections at the op-amp's inverting input.

.. image:: plots/loop_tt.png

The main transient with 7 uA of DC cancelled at CANCEL=7 and a 1 kHz
residual of 2 uA peak is shown below.

.. image:: plots/main_tt.png

7 Test mode
-----------

In test mode the tester drives VTEST to VCM + 0.5 V and VCM - 0.5 V. The
current through the 1 MOhm injection resistor flows into IN, and the TIA
output reaches TPAD. The tester reads -dV(TPAD)/dV(VTEST), which is
Rf/Rinj = 0.2 V/V. Rinj is made of twenty units of the res_high_po cell
that Rf uses, drawn in the same row with the same centroid (section 9),
so the ratio tracks process, temperature and linear gradients. The drawn
network alone gives Rf/Rinj from 0.1996 V/V to 0.2005 V/V over every
corner and 30 mismatch samples on its extraction (``signoff run
signoff/tia_feedback.toml``, row test_ratio).

The tester reads the ratio with the test pins static, so the testmode
bench (benches/testmode.sp) holds TSER and TOUT high and TSHUNT low, as
calla_ctrl does in test mode, and steps VTEST from VCM - 0.5 V to
VCM + 0.5 V in a DC sweep with the light off. In ``signoff run``, with
the eight drawn blocks extracted, the ratio lies from 0.1990 V/V to
0.2001 V/V over every corner and 30 mismatch samples (row
test_ratio).

The testmode_sequence bench runs the production sequence through
calla_ctrl. It starts in normal mode at CANCEL=7 with 7 uA of light, then
switches the light off and asserts TEST_REQ, steps VTEST, leaves test
mode and turns the light back on. The code register holds 7 throughout,
so SEL = 000 in test mode comes from calla_ctrl alone. The sequence at tt
is shown below.

.. image:: plots/testmode_tt.png

The tester reads TPAD from 14 us to 19 us after each step of VTEST. In
``signoff run``, with the same blocks extracted, the ratio read that way
lies from 0.1990 V/V to 0.1997 V/V over the corners (row
testmode_sequence_ratio). At ss_cold it reads 0.1990 V/V against the
static deck's 0.1995 V/V without mismatch. S1 and S3 never conduct together in
entry and exit (row testmode_overlap). A reset taken in a second test
mode makes them conduct together for 0.18 ns to 0.23 ns (row
testmode_reset_overlap). OUT returns to within 7.4 mV of its intended
value 20 us after exit (row testmode_exit_rest).

8 Model
-------

The Python model (calla/model.py) holds the residual transimpedance with
its gain error and single pole, the seven unit currents against the
reference, and the input noise density as a sum of terms. Unit noise
scales with the number of enabled units n, the reference leg's gate-line
noise with n^2, and Rf, op-amp, board and leakage terms not at all. Each
term is a white floor with a fitted flicker corner and slope. The op-amp's
input noise is seen through 1/Rf and a fitted input capacitance.

The Python model (calla/model.py) holds the equations. The block runs
with their fits (calla/blocks.py), the PPG records (calla/records.py) and
the search (calla/search.py) have their own modules.

The model bench (``make model CORNER=...``) takes the parameters at each
corner from block runs made there: the array with its drains held at VCM,
one or seven drains sensed and the half unit beside them, the TIA with
the array off, and the leakage bench. It then compares the model with
whole-circuit ``.noise`` runs at CANCEL=7 and CANCEL=3. At full code the
units' noise, which grows with n, and the gate line's, which grows with
n^2, add to the same power whatever their split, so only the second code
tells the two laws apart (design review R14). The bench's deck assembler
drops every subcircuit that the sign-off netlist already defines, and a
redefinition warning in any log fails the run, so the model always runs on
the drawn blocks' extractions (design review R13). The figures of ``signoff run``
are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transimpedance (kOhm)
     - Pole (kHz)
     - Model / transistor noise, CANCEL=7 (pA)
     - Error (dB)
     - Model / transistor noise, CANCEL=3 (pA)
     - Error (dB)
   * - tt
     - 199.70
     - 78.7
     - 126.5 / 126.0
     - 0.032
     - 83.09 / 82.74
     - 0.037
   * - ss_cold
     - 219.07
     - 63.9
     - 111.5 / 111.1
     - 0.029
     - 73.10 / 72.81
     - 0.034
   * - ff_hot
     - 177.12
     - 100.8
     - 143.5 / 142.8
     - 0.038
     - 94.50 / 94.05
     - 0.042

The input noise over the pulse band, 0.5 Hz to 10 Hz, is the figure that a
PPG user compares. It is far below the 1 Hz to 20 kHz figure, because only
flicker noise and a narrow slice of the white floor fall in it. The noise
sweeps start at 0.5 Hz, and over this band the model agrees with the
transistors within 0.13 dB at every corner (row model_noise_pulse). The
noise at CANCEL=7 in both bands is given below, from the model.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.5 Hz to 10 Hz (pA rms)
     - 1 Hz to 20 kHz (pA rms)
     - 1 Hz to 20 kHz with the host's ISINK allowance (pA rms)
   * - tt
     - 21.1
     - 126.5
     - 160.6
   * - ss_cold
     - 18.9
     - 111.5
     - 149.1
   * - ff_hot
     - 24.1
     - 143.5
     - 174.3

The dynamic range is the rms of a 2 uA peak sine over the input noise
from 1 Hz to 20 kHz, measured on long PPG records. Each record is 64 s at
65,536 Hz with cardiac pulses and their harmonics, respiratory
modulation, and ambient and LED DC. Its noise is synthesised from the
model's densities with a fixed seed. Each record starts with a beat-mode
search, whose thresholds come from the half unit's current and the TIA's
offset at the corner and from a comparator offset of +/-9 mV at OUT, and
the record runs at the code that the search finds. dr_db counts the IP's
own noise alone and is the figure that row model_range holds. dr_host_db
adds the host's 0.7 pA/rtHz on ISINK, which reaches IN in proportion to
the code (design review R15). A host that meets its ISINK requirement
should expect dr_host_db. The lowest of the three records at each corner
is given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - dr_db (dB)
     - dr_host_db (dB)
   * - tt
     - 80.98
     - 78.90
   * - ss_cold
     - 82.08
     - 79.55
   * - ff_hot
     - 79.89
     - 78.19

The search of each record is given below. Its residual is the record's
mean DC less the found code, and the median error is the median of the
light less its mean. The figures are the same at every corner to within
0.01 uA.

.. list-table::
   :header-rows: 1

   * - Record
     - Found code
     - Residual (uA)
     - Median error (uA)
   * - full
     - 7
     - -0.089
     - -0.0084
   * - middle
     - 3
     - 0.405
     - -0.0037
   * - foot
     - 1
     - -0.098
     - -0.0013

The worst record is the one at code 7, shown below at ss_cold.

.. image:: plots/model_ppg.png

A planted fault draws every segment of the feedback row 10 % short
(tests/faults/feedback_row_short.patch), which lowers Rf by 10 % and
leaves Rf/Rinj as it is. In the model bench run at tt on a patched copy
(``signoff sim``, array and feedback network extracted), the model's
transimpedance falls from 199.70 kOhm to 179.94 kOhm and its gain error
moves from -0.152 % to -10.03 %, while its noise moves from 126.51 pA to
128.21 pA. In ``signoff run``, row main_gain_typ catches the fault.

The model also gives the full-linearity record, which is too long for the
transistors. ``make linearity`` runs the ratio bench with 30 mismatch
samples at each corner (90 runs, array extracted) and sums each code's
unit errors. The worst error of each code, all at ss_cold, is given in the
following table.

.. list-table::
   :header-rows: 1

   * - Code
     - Worst error (nA)
     - Of the code's current (%)
   * - 1
     - -4.2
     - -0.42
   * - 2
     - -7.8
     - -0.39
   * - 3
     - -10.4
     - -0.35
   * - 4
     - -12.6
     - -0.32
   * - 5
     - -14.7
     - -0.29
   * - 6
     - -18.6
     - -0.31
   * - 7
     - -21.2
     - -0.30

9 Layout
--------

cancel_array is drawn by layout/cancel_array.py (gdstk) from the kit's own
nfet_01v8 and res_high_po_0p69 cells. It is one row of 17 cells at an
11 um pitch, 186.4 um by 145.5 um, with the units of each bit mirrored
about the centre column and dummies at both ends.

.. image:: plots/cancel_array.png

tia_feedback is drawn by layout/tia_feedback.py (gdstk) from the kit's
res_high_po_0p69 and cap_mim_m3_1 cells, written by Magic's device
generators. Its 24 units (w 0.69 um, l 104.9 um) lie in one row of 26
parallel segments at a 1.17 um pitch inside one substrate guard ring, with
a dummy tied to vss at each end, so every unit has the same neighbours. Cf
(70.6 um by 70.6 um) sits beside the row with its top plate (metal4) on IN
and its bottom plate (metal3) on OUT. IN runs 8.0 um in metal2 from the
nearest Rf unit and 3.2 um in metal4 onto the plate, and a vss track runs
between it and OUT's track. The block is 108.1 um by 116.1 um (12,548
um2). The placement is given by the following table, left to right.

.. list-table::
   :header-rows: 1

   * - Columns
     - Cells
   * - 0 and 25
     - dummies
   * - 4, 10, 15, 21
     - Rf units rf4, rf3, rf2, rf1
   * - 1 to 3, 5 to 9, 11 to 14, 16 to 20, 22 to 24
     - Rinj units rinj1 to rinj20, left to right

Rf and Rinj both centre on column 12.5. Adjacent Rinj units are joined in
metal1 at the heads, and across an Rf unit in metal2. Rf's joins run in
metal2 tracks above and below the row. ``make feedback_centroid`` applies
an assumed linear sheet-resistance gradient of 0.01 % per um in both axes
to the placement table, a calculation with no simulation. The drawn row
leaves no ratio error, and a plain order of the same cells (Rf units
first) leaves -0.140 %.

.. image:: plots/tia_feedback.png

``signoff run signoff/tia_feedback.toml`` ends SIGNOFF PASS with no DRC
error in KLayout's deck or Magic's rules, an LVS match of 25 devices and 5
ports in Magic and netgen, 549.4 fF of extracted wiring, and Rf/Rinj from
0.1996 V/V to 0.2005 V/V on the extraction (90 samples, worst 0.2005 V/V
at ss_cold). Its planted fault, a metal3 strap that shorts one Rf unit
(tests/faults/rf_unit_strap.patch), is caught by LVS. Magic's extraction
gives the MIM device its schematic size and adds 427 fF between IN and OUT
beside it, so the loop rows see Cf about 4 % above the schematic's
10.0 pF. That 427 fF is the MIM's metal4-over-metal3 overlap, which
Magic's sky130A extraction counts as wiring although the top plate lies
between the two, so silicon does not have it (design review V2). The
same artefact adds 130.8 fF between first and zero in tia_opamp.

tia_opamp is drawn by layout/tia_opamp.py (gdstk) from the kit's
pfet_01v8_lvt, pfet_01v8, nfet_01v8, cap_mim_m3_1 and res_high_po_0p69
cells and guard rings, written by Magic's device generators. The input
pair lies in one row of 20 fingers of 13/2 at a 2.29 um pitch, in one
n-well tied to tail through its own tap ring. Neighbouring fingers share
a contact strip, so two fingers of one device meet at a shared drain and
fingers of the two devices meet at a tail source. A dummy finger stands at
each end in its own diffusion with every terminal on tail. The order is
mirrored about the centre, so both devices centre on column 10.5. The
mirror load (9/12 each) lies below the pair between two dummies, every
finger facing the same way, on the pair's centre line. The ten fingers of
xp_tail and the 24 of xp_source (8/2 each) share one row in the n-well on
vdd above the pair, with xn_gain beside it. The block is 106.9 um by
53.7 um (5,745 um2). The pair's order is given by the following table,
left to right, with A for xp_inp and B for xp_inn.

.. list-table::
   :header-rows: 1

   * - Row
     - Columns
     - Fingers
   * - 0 (input pair)
     - 0 to 21
     - dummy, B AA BB AA BB A, A BB AA BB AA B, dummy
   * - 1 (mirror load)
     - 9 to 12
     - dummy, xn_mirror, xn_load, dummy

tests/test_opamp_placement.py reads the table from the script and
requires the two centroids to coincide within 0.1 finger pitch. The
Miller capacitor (38.6 um by 38.6 um) lies to the right of the pair with
its top plate on first and its metal3 bottom plate on zero. The bottom
plate's capacitance to substrate therefore loads zero, which the null
resistor drives from OUT, and not the high-impedance node first. The
null resistor (w 0.69 um, l 20 um) stands beside the capacitor in its own
substrate ring. first runs from the drains of both rows up one metal3
line to the top plate and on in metal4 to xn_gain's gate. On the
extraction of ``signoff run signoff/tia_opamp.toml``, zero has 28.8 fF to
vss, and first has about 45 fF of wiring besides the MIM device, of
which 4.5 fF couples to OUT.

.. image:: plots/tia_opamp.png

``signoff run signoff/tia_opamp.toml`` ends SIGNOFF PASS with no DRC
error in KLayout's deck or Magic's rules, an LVS match of 9 devices and 6
ports, and 552.5 fF of extracted wiring. Magic adds 130.8 fF between
first and zero beside the MIM device, as it does beside Cf, so the
extracted Miller capacitance is about 4 % above the schematic's 2.98 pF,
an extraction artefact like the 427 fF beside Cf. Its row holds the
op-amp's loop on its own bench (section 5).

The signed-off loop rows keep both artefacts. ``make mim_overlap`` runs
the loop bench of ``signoff/calla_sink.toml`` at each corner and code,
takes the two capacitors out of copies of the extracted netlists
(tools/mim_overlap.py) and reruns those copies. The following table
gives both.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin, signed off (deg)
     - Phase margin, without the overlap (deg)
     - Bandwidth, signed off (kHz)
     - Bandwidth, without the overlap (kHz)
   * - tt
     - 77.2
     - 76.6
     - 78.6
     - 82.1
   * - ss_cold
     - 83.2
     - 82.6
     - 63.8
     - 66.3
   * - ff_hot
     - 72.3
     - 71.8
     - 100.6
     - 105.7

Without the overlap the phase margin is 0.5 deg to 0.6 deg lower and the
bandwidth 4 % to 5 % higher, at CANCEL=0 and 7 alike. Row phase_margin's
worst figure therefore moves from 72.3 deg to 71.8 deg and row
bandwidth's from 63.8 kHz to 66.3 kHz, both still far from their limits
of 55 deg and 40 kHz. Its planted
fault (tests/faults/pair_drain_swap.patch) puts the drain strip of one
xp_inn finger on first and the drain strip that two xp_inp fingers share
on mirror, and LVS catches it.

bias_mirror is drawn by layout/bias_mirror.py (gdstk) from single fingers
that Magic's generator writes each in its own guard ring, with the rings
of neighbours abutting. It has four rows, from the bottom: the NMOS
mirror (4/4 fingers at a 5.43 um pitch), its cascodes (4/1) in the same
columns, the PMOS diode and the cascode-gate device (8/2) in one n-well
on vdd, and the weak diode (1/8) with the start-up device (1/1). Metal2
tracks run in the channels between the rows, and metal3 spines at the
right join them and carry the ports. The block is 33.3 um by 41.9 um
(1,393 um2). Each reference finger sits between the two fingers of its
copy, as the following table gives, left to right.

.. list-table::
   :header-rows: 1

   * - Row
     - Fingers
   * - 0 (mirror)
     - dummy, xn_out, xn_ref, xn_out, dummy
   * - 1 (cascodes)
     - dummy, xn_outcas, xn_refcas, xn_outcas, dummy
   * - 2 (PMOS)
     - dummy, xp_diode, xp_cas, xp_diode, dummy
   * - 3
     - xn_start, xn_cas

tests/test_bias_placement.py requires the centroids of each pair to
coincide within 0.1 finger pitch.

.. image:: plots/bias_mirror.png

``signoff run signoff/bias_mirror.toml`` ends SIGNOFF PASS with no DRC
error, an LVS match of 8 devices and 5 ports, and 92.8 fF of extracted
wiring. pbias carries 23.6 fF and ncas 21.7 fF, against the 50 fF and
20 fF that the schematic estimated before the block was drawn. Its row
is given in section 5. No layout fault is planted in this configuration.

cancel_steer is drawn by layout/cancel_steer.py (gdstk) from the kit's
device cells. The eight low-Vt cascodes (20/1) stand in one row on the
edge that meets the array's drains, all facing one way, with their gates
on one VG bar and d0 to d7 leaving that edge on metal2. Below them the
eight IN-side switches (1/1) are four two-finger devices, so that each IN
drain strip serves two switches. The DUMP-side switches and the NAND
drivers lie in a tap ring of their own south of the IN row, the PMOS in
an n-well ring of their own, and only the IN-side gate lines cross the
channel between the rings. Each cascode drain runs straight down on
metal3 through its two switches. The block is 32.4 um by 44.9 um
(1,455 um2). The following table gives what IN carries in this block on
the extraction of ``signoff run signoff/cancel_steer.toml``.

.. list-table::
   :header-rows: 1

   * - Quantity on IN
     - Drawn
     - Schematic before the drawing
   * - Junction area
     - 1.16 um2 (four strips of 0.29 um by 1 um)
     - 2.32 um2
   * - Junction perimeter
     - 10.32 um
     - 20.64 um
   * - Wiring capacitance
     - 3.15 fF (1.32 fF to vss, 0.95 fF to the switch nodes, 0.80 fF to the
       IN-side gate lines)
     - 25 fF estimated

VG carries 22.8 fF of wiring in the block, and the whole block 160.1 fF.
tests/test_steer_placement.py reads the placement table from the script
and refuses a table that moves a device out of its row or its unit's
column, or steers a unit from the wrong select pin.

.. image:: plots/cancel_steer.png

``signoff run signoff/cancel_steer.toml`` ends SIGNOFF PASS with no DRC
error, an LVS match of 64 devices and 17 ports, and its row steer_leakage
(benches/steer_leak.sp, every unit on DUMP, IN held at VCM, at most
100 pA) between 0.006 pA and 0.36 pA over the corners. The figure is the
drawn junctions' leakage. The bench sets ngspice's gmin to 1e-15 S,
because the default 1e-12 S across each junction adds about 0.8 pA per
switch at VCM. Its planted fault (tests/faults/steer_in_on_dump.patch),
a metal3 strap from a shared IN strip to the DUMP track, is caught by
LVS.

half_unit is drawn by layout/half_unit.py as the array's unit
transistor (20/8) above one res_high_po_0p69 row of nineteen segments
(w 0.69 um, l 104.9 um) in the array's orientation, the seventeen of its
degeneration joined in series from the source and a dummy tied to vss at
each end. The block is 23.3 um by 133.3 um (3,106 um2).

.. image:: plots/half_unit.png

``signoff run signoff/half_unit.toml`` ends SIGNOFF PASS with no DRC
error, an LVS match of 18 devices and 3 ports, 27.5 fF of extracted
wiring, and its row half_ratio (benches/half.sp, 0.47 to 0.53) at 0.496
to 0.508 over the corners: the half unit's current against the mean of
the seven units on one gate line fed with 7 uA, each through its cascode
to IN at 0.80 V with the array and the steering as schematics. The
planted fault tests/faults/half_unit_short.patch, eleven segments in
series in the drawing, gives 0.748 at tt and fails that row, and in the
front end it fails row search_threshold.

test_mux is drawn by layout/test_mux.py in two rows, the NMOS devices and
the isolation resistor below and the PMOS devices above, each device in
its own guard ring and each column's pair joined by short metal2 links.
From the left lie the three drivers, the pad switch, its 6.5 kOhm
resistor, then S1, S2 and S3. S2 has two fingers of 2.5 um per polarity
with IN on the strip they share, so IN carries 0.825 um2 of junction on
the NMOS and 0.725 um2 on the PMOS against 1.45 um2 each before. S3
stands beside S2, so the middle node is one short metal3 track. The
schematic now gives S2 as two instances per polarity with the drawn
junctions, because the kit's models choose their parameters by instance
width, so two 2.5 um fingers do not simulate as one 5 um device. The
test ratio, which S1's and S2's resistance would move, stays within its
row with the split S2 (section 7). The block is 30.2 um by 35.8 um
(1,083 um2), with 2.55 fF of wiring on IN and 11.7 fF on the middle node.

.. image:: plots/test_mux.png

``signoff run signoff/test_mux.toml`` ends SIGNOFF PASS with no DRC
error, an LVS match of 17 devices and 10 ports, 89.1 fF of extracted
wiring, and its row test_mux_leakage (benches/leak.sp, at most 100 pA,
every corner) between 0.22 pA and 0.40 pA. Its planted faults, IN joined
to the middle node by a via2 (tests/faults/mux_in_to_middle.patch) and
one S2 finger's gate left open (tests/faults/mux_s2_strap_missing.patch),
are caught by LVS.

search_cmp is drawn by layout/search_cmp.py in five rows of single
fingers, each in its own guard ring. From the bottom lie the SR latch
and the strobe inverter, their NMOS, the comparator's NMOS (regenerating
pair, reset devices and latch buffers), its PMOS with the tail switch on
the pair's axis, and the input pair in its own n-well on tail. Each pair
device has four 6/2 fingers in the order given below, so both centre on
column 4.5, and a dummy stands at each end with every terminal on tail.
Every device of the latch on the ref side mirrors its partner on the out
side about the pair's axis, so both latch nodes carry the same load. The
block is 40.2 um by 54.2 um (2,180 um2).

.. list-table::
   :header-rows: 1

   * - Column
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
   * - Finger
     - dummy
     - xin_out
     - xin_ref
     - xin_ref
     - xin_out
     - xin_ref
     - xin_out
     - xin_out
     - xin_ref
     - dummy

tests/test_cmp_placement.py requires the two centroids to coincide
within 0.1 finger pitch.

.. image:: plots/search_cmp.png

``signoff run signoff/search_cmp.toml`` ends SIGNOFF PASS with no DRC
error, an LVS match of 27 devices and 6 ports and 183.8 fF of extracted
wiring. It holds the comparator rows, which moved there from the front
end's configuration so that the bench's 90 mismatch runs are made once,
on the drawn pair: an offset sigma of 1.81 mV to 2.02 mV over 30 samples
at each corner (row cmp_offset, at most 3 mV), offsets of -1.55 mV to
-0.65 mV without mismatch, decisions in 59 ns to 105 ns at 1 mV, no wrong
decision at the extremes, and 0.048 nA idle. Its planted fault
(tests/faults/cmp_pair_gate_cross.patch), one finger's gate on the other
input, is caught by LVS.

calla_ctrl's routed layout is the flow's own.

10 Verification
---------------

``make test`` runs the Python tests and then ``signoff run`` on each
configuration in signoff/. CI (``.ci/run``) installs the tools and runs it
on a clean clone. signoff/calla_sink.toml holds five planted faults, each
a patch to a copy of the project that a named row must catch. Four of
them patch a drawing script, because every bench simulates the drawn
blocks' extraction: a bit-2 unit's switches drawn on bit 1's gate lines
(row thd_rest), every segment of the drawn feedback row 10 % short (row
main_gain_typ), a drawn half unit of 11 segments (row search_threshold)
and the comparator's inputs swapped in its drawing (row
search_full_scale). The fifth is a controller that closes the series
gate on the edge that opens the shunt (row logic_bench). The
configurations of cancel_array, tia_feedback, tia_opamp, cancel_steer
and search_cmp each hold a layout fault that LVS must catch, that of
test_mux two, and that of half_unit the 11-segment drawing, which its
row half_ratio catches. That of bias_mirror holds none.

Most of the simulation time goes to transients with calla_ctrl in
Icarus, where every clock edge costs the solver about 30 time steps. The
test ratio is read with the test pins static and each search threshold on
a static bench, so their mismatch samples are operating points, and the
sequence through calla_ctrl runs once at each corner. The following table
gives the simulation time of the spec phase by bench, summed over the run
folders from run.sp to run.log (``tools/run_times.py``), before and after
that change. Both columns come from clean-clone CI runs of the two
commits, made one after the other on the same 8-core machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs before
     - Seconds before
     - Runs after
     - Seconds after
   * - testmode
     - 96
     - 3,205
     - 93
     - 168
   * - search
     - 66
     - 2,875
     - 48
     - 2,315
   * - search_cmp
     - 93
     - 1,104
     - 93
     - 1,119
   * - vcm
     - 6
     - 369
     - 6
     - 477
   * - startup
     - 3
     - 173
     - 3
     - 172
   * - thd
     - 15
     - 108
     - 15
     - 104
   * - offset
     - 90
     - 99
     - 93
     - 114
   * - ratio (cancel_array)
     - 90
     - 42
     - 90
     - 42
   * - ratio
     - 90
     - 37
     - 90
     - 33
   * - feedback (tia_feedback)
     - 90
     - 28
     - 90
     - 27
   * - loop
     - 9
     - 21
     - 9
     - 27
   * - model
     - 15
     - 18
     - 15
     - 24
   * - main
     - 3
     - 15
     - 3
     - 18
   * - psrr
     - 6
     - 10
     - 6
     - 16
   * - noise
     - 3
     - 6
     - 3
     - 5
   * - idd
     - 1
     - 1
     - 1
     - 2
   * - leak
     - 1
     - 0
     - 1
     - 0
   * - search_threshold
     -
     -
     - 111
     - 232
   * - testmode_sequence
     -
     -
     - 6
     - 213
   * - total
     - 677
     - 8,111
     - 776
     - 5,108

The spec phase fell from 8,111 s to 5,108 s, 37 % less, and the CI run
from 1,178 s to 838 s (14.0 minutes) of wall-clock time. The time of a
run depends on the machine's load. An earlier CI run of the commit
before the change, on the same machine, summed 6,561 s and took 954 s,
so only runs made together are compared. search_cmp, whose bench did not change, took
1,104 s and 1,119 s in the two runs compared.

With tia_opamp and bias_mirror drawn as well, a clean-clone CI run took
791 s (13.2 minutes) on the same machine, and the spec phase of the
calla_sink configuration summed 4,562 s over 596 run folders. A later CI
run of the commit before the remaining four blocks were drawn summed
4,352 s.

With all eight blocks drawn, the comparison was made again on one
machine: a clean-clone CI run of the commit before the steering, the
half unit, the test mux and the comparator were drawn, and then, alone,
one of the present commit. The following table gives the spec phase of
the calla_sink configuration by bench for both (``tools/run_times.py``).
The earlier commit summed 3,922 s on that machine, where the 4,352 s
above came from another run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs before
     - Seconds before
     - Runs after
     - Seconds after
   * - search
     - 48
     - 1,917
     - 48
     - 2,261
   * - search_cmp
     - 93
     - 778
     - 
     - 
   * - vcm
     - 6
     - 287
     - 6
     - 458
   * - testmode_sequence
     - 6
     - 199
     - 6
     - 229
   * - search_threshold
     - 111
     - 191
     - 111
     - 269
   * - startup
     - 3
     - 145
     - 3
     - 168
   * - testmode
     - 93
     - 122
     - 93
     - 201
   * - thd
     - 15
     - 110
     - 15
     - 134
   * - offset
     - 93
     - 86
     - 93
     - 106
   * - ratio
     - 90
     - 22
     - 90
     - 22
   * - loop
     - 9
     - 17
     - 9
     - 24
   * - model
     - 15
     - 16
     - 15
     - 21
   * - main
     - 3
     - 14
     - 3
     - 18
   * - psrr
     - 6
     - 11
     - 6
     - 17
   * - noise
     - 3
     - 5
     - 3
     - 6
   * - idd
     - 1
     - 2
     - 1
     - 2
   * - leak
     - 1
     - 0
     - 1
     - 0
   * - total
     - 596
     - 3,922
     - 503
     - 3,937

The calla_sink spec phase grew by 0.4 %, from 3,922 s to 3,937 s. The
comparator's bench left it for search_cmp's own configuration, where its
93 runs took 1,116 s on the drawn comparator, against 778 s on its
schematic in the calla_sink configuration before. The whole-circuit
benches run up to 65 % longer (testmode), with four more extracted blocks
and the ISINK application circuit in every deck. The own configurations
of the eight drawn blocks summed 1,171 s, most of it the comparator's,
against 46 s for the four drawn before. All configurations together
summed 5,108 s against 3,968 s, 29 % more. The
CI run took 992 s (16.5 minutes) against 665 s (11.1 minutes), within
the 30 minutes allowed.

11 Open items
-------------

Every binding row and the five planted faults of signoff/calla_sink.toml
are met in ``signoff run``, and signoff/pending lists nothing open.
Stretch row search_fast_pulse misses, as it is meant to, because it shows
fast mode on a pulsing light (section 4.4). The points below were not
checked or bear on the verification.

* The macro is not drawn, so the wires between the eight drawn blocks
  keep the top cell's estimated loads.
* The drawn blocks' own rows are simulated without mismatch, except the
  comparator's, and no gradient study has been made of the op-amp's, the
  bias mirror's, the steering's, the half unit's or the comparator's
  placement.
* The model's host term is still a white 0.7 pA/rtHz on ISINK (row
  model_range_host), not the application circuit's noise with flicker.
* The leakage benches read ngspice's gmin across every junction. The
  steering's bench sets gmin to 1e-15 S. benches/leak.sp keeps the
  default 1e-12 S, so row test_leakage (0.38 pA at ff_hot) may differ
  from the junctions' own leakage by a few tenths of a pA.
* IBIAS was simulated at 2 uA only, and its noise was not varied.
* Every deck deselects ngspice's transient operating point, so no figure
  comes from one. The THD run at ss_cold with 5.7 uA of DC at CANCEL=5,
  which an earlier version of this datasheet listed as starting from a
  transient operating point, finds its operating point by gmin stepping
  since the comparator's latch has one state at DC (design review V1).
  Some operating points at ss_cold with mismatch still need gmin or
  source stepping.
* ngspice's ``.noise`` holds no shot noise of switch leakage. The model's
  leakage term (0.035 pA at tt) is the only account of it.
* The search bench compresses the beat-mode spacing to 2 cycles, so the
  real spacing of 2^15 cycles is run only in the logic bench and the
  model.
* search_cmp kicks OUT by about 10 mV (0.1 pC into the comparator bench's
  10 pF) at each strobe. It happens only during a search, and no row
  judges it apart from the search rows.
* A Magic DRC of the earlier 30-cell calla_ctrl GDS, run once outside the
  flow, reported 24 licon.8a errors, as standard cells checked alone do.
  It was not repeated on the present 264-cell layout. The flow's own
  KLayout DRC reports none, and no row judges them.

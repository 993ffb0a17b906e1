.. ------------------------------------------------------------------
.. failures.rst  design failures met, with cause and fix
.. ------------------------------------------------------------------

Design failures
===============

Each failure met while building the design is listed with its cause and
fix. All were seen in schematic simulation.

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

Co-simulation time reversal
   With a 1 ps precision, ngspice's rejected time steps went back a few
   picoseconds behind Icarus, and the shim printed an error that voided the
   run. A 1 ns precision keeps such a step inside one tick. The controller
   has no delays of its own, so nothing is lost.

calla-sink loop broken at OUT
* ------------------------------------------------------------------
* loop_out.sp  TIA loop gain from one series source at OUT
* ------------------------------------------------------------------
* Comparison run for Tian's method in loop.sp. The core is wired here
* with the op-amp's output on its own node, amp_out, because calla_core
* joins it to OUT. Instances and wire estimates follow calla_core.
.param vdd=1.8 cancel=7 residual=0 testmode=0
.include board.spice
.csparam out_rest = {out_rest}

vsupply  vdd  0  {vdd}
iph      vcm  in  dc {iph_dc} ac 0

* ---------------------------------------------------------------- core
xarray   isink d0 d1 d2 d3 d4 d5 d6 vss             cancel_array
xhalf    isink d7 vss                               half_unit
xsteer   d0 d1 d2 d3 d4 d5 d6 d7 in vdd sel0 sel1 sel2 half
+        isink vdd vss                              cancel_steer
xbias    ibias pbias ncas vdd vss                   bias_mirror
xamp     vcm in amp_out pbias vdd vss               tia_opamp
xfb      in out vtest inject vss                    tia_feedback
xmux     inject in out tpad vcm tser tshunt tout
+        vdd vss                                    test_mux
xcmp     out vcm strobe cmp vdd vss                 search_cmp
cw_in     in     vss  80f
cw_out    out    vss  60f
cw_isink  isink  vss  40f
cw_pbias  pbias  vss  30f
cw_ncas   ncas   vss  10f
cw_d0     d0     vss  10f
cw_d1     d1     vss  10f
cw_d2     d2     vss  10f
cw_d3     d3     vss  10f
cw_d4     d4     vss  10f
cw_d5     d5     vss  10f
cw_d6     d6     vss  10f
cw_d7     d7     vss  10f
cw_vcm    vcm    vss  40f
cw_tpad   tpad   vss  20f
cw_inject inject vss  20f

* ---------------------------------------------------------------- loop break
* The 2 pF load and the feedback network sit on the OUT side
vbreak   out  amp_out  dc 0 ac 1

.control
* A failed operating point stops the run. ngspice would otherwise fall
* back to a transient and take its end state, which need not be DC.
optran 1 1 1 0 10u 0
op
let rest_mv = (v(out) - out_rest)*1000
echo "rest_mv = $&rest_mv"

ac dec 40 10 100meg
let tloop = -v(amp_out)/v(out)
let tloop_db = db(tloop)
let tloop_deg = 180/pi*cph(tloop)
meas ac f_cross when tloop_db=0 fall=1
meas ac phase_cross find tloop_deg at=f_cross
let pm_deg = 180 + phase_cross
let crossover_khz = f_cross/1000
echo "pm_deg = $&pm_deg"
echo "crossover_khz = $&crossover_khz"
.endc
.end

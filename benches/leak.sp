calla-sink leak bench
* ------------------------------------------------------------------
* leak.sp  test-switch leakage into IN, normal mode
* ------------------------------------------------------------------

.param vdd=1.8
.include ../spice/tia_feedback.spice
.include ../spice/test_mux.spice

* ---------------------------------------------------------------- supplies
vdd     vdd  0  {vdd}
vss     vss  0  0
vcm     vcm  0  0.8

* ---------------------------------------------------------------- controls, normal mode
vtser       tser_drive    0       0
vtshunt     tshunt_drive  0       {vdd}
vtout       tout_drive    0       0
rtser       tser_drive    tser    1k
rtshunt     tshunt_drive  tshunt  1k
rtout       tout_drive    tout    1k

* ---------------------------------------------------------------- tester pin at 0 V
vtest_lo    vtest_lo  0  0
vin_lo      in_lo     0  0.8
vout_lo     out_lo    0  0.8
xfb_lo      in_lo out_lo vtest_lo inject_lo vss                      tia_feedback
xmux_lo     inject_lo in_lo out_lo tpad_lo vcm tser tshunt tout vdd vss  test_mux
ctester_lo  tpad_lo   0  100p
rtester_lo  tpad_lo   0  10meg

* ---------------------------------------------------------------- tester pin at vdd
vtest_hi    vtest_hi  0  {vdd}
vin_hi      in_hi     0  0.8
vout_hi     out_hi    0  0.8
xfb_hi      in_hi out_hi vtest_hi inject_hi vss                      tia_feedback
xmux_hi     inject_hi in_hi out_hi tpad_hi vcm tser tshunt tout vdd vss  test_mux
ctester_hi  tpad_hi   0  100p
rtester_hi  tpad_hi   0  10meg

* ---------------------------------------------------------------- measurement
* The current of each IN source is the leakage, positive into IN.
.control
* A failed operating point stops the run. ngspice would otherwise fall
* back to a transient and take its end state, which need not be DC.
optran 1 1 1 0 10u 0
set num_threads=1
op
let in_lo_pa = i(vin_lo)*1e12
let in_hi_pa = i(vin_hi)*1e12
let in_pa = (abs(in_lo_pa) + abs(in_hi_pa) + abs(abs(in_lo_pa) - abs(in_hi_pa)))/2
print in_lo_pa in_hi_pa in_pa
.endc

.end

calla-sink feedback network bench
* ------------------------------------------------------------------
* feedback.sp  Rf/Rinj of the feedback network at DC
* ------------------------------------------------------------------
.param vdd=1.8
.include ../spice/tia_feedback.spice

* ---------------------------------------------------------------- terminals at test-mode levels
* Each resistor is driven from its own terminals with the swing that it
* sees in test mode: VCM +/- 0.5 V across Rinj, a fifth of that across Rf.
* The tester's levels are held inside the supply, as VTEST's pad clamps.
.param vcm = 0.8
.param vtest_low = {max(vcm - 0.5, 0)}
.csparam vcm = {vcm}
.csparam vtest_low = {vtest_low}
.csparam vtest_swing = {min(vcm + 0.5, vdd) - vtest_low}
vvss     vss     0  0
vin      in      0  {vcm}
vout     out     0  {vcm - 0.1}
vvtest   vtest   0  {min(vcm + 0.5, vdd)}
vinject  inject  0  {vcm}

xdut     in out vtest inject vss  tia_feedback

* ---------------------------------------------------------------- ratio from two points
.control
* A failed operating point stops the run. ngspice would otherwise fall
* back to a transient and take its end state, which need not be DC.
optran 1 1 1 0 10u 0
* first point kept in variables, since the second op starts a new plot
op
let current = i(vout)
set rf_current_1 = $&current
let current = -i(vvtest)
set rinj_current_1 = $&current

alter vout dc = vcm + 0.1
alter vvtest dc = vtest_low
op
let rf_kohm = 0.2 / ($rf_current_1 - i(vout)) / 1000
let rinj_kohm = vtest_swing / ($rinj_current_1 + i(vvtest)) / 1000
let ratio_vv = rf_kohm / rinj_kohm
echo "rf_kohm = $&rf_kohm"
echo "rinj_kohm = $&rinj_kohm"
echo "ratio_vv = $&ratio_vv"
.endc
.end

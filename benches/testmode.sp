calla-sink test mode bench
* ------------------------------------------------------------------
* testmode.sp  tester ratio through Rinj, SEL = 000
* ------------------------------------------------------------------
.param vdd=1.8 cancel=0 residual=0 testmode=1
.include board.spice
.csparam out_rest = {out_rest}

vsupply  vdd  0  {vdd}
iph      vcm  in  dc {iph_dc}
xdut     vdd vss vcm isink ibias in out sel0 sel1 sel2
+        tser tshunt tout vtest tpad  calla_sink

.control
op
let rest_mv = (v(out) - out_rest)*1000
echo "rest_mv = $&rest_mv"

* tester at VCM - 0.5 V and VCM + 0.5 V
dc vvtest 0.3 1.3 1.0
let ratio_vv = -(v(tpad)[1] - v(tpad)[0])/(v(vtest)[1] - v(vtest)[0])
let tpad_low_v = v(tpad)[0]
let tpad_high_v = v(tpad)[1]
echo "ratio_vv = $&ratio_vv"
echo "tpad_low_v = $&tpad_low_v"
echo "tpad_high_v = $&tpad_high_v"
.endc
.end

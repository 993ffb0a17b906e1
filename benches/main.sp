calla-sink main function bench
* ------------------------------------------------------------------
* main.sp  7 uA cancelled, 2 uA pulsatile residual
* ------------------------------------------------------------------
.param vdd=1.8 cancel=7 residual=0 testmode=0
.include board.spice
.csparam out_rest = {out_rest}

vsupply  vdd  0  {vdd}
iph      vcm  in  dc {iph_dc} sin({iph_dc} 2u 1k)
xdut     vdd vss vcm isink ibias in out sel0 sel1 sel2
+        tser tshunt tout vtest tpad half strobe cmp  calla_sink

.control
* A failed operating point stops the run. ngspice would otherwise fall
* back to a transient and take its end state, which need not be DC.
optran 1 1 1 0 10u 0
save out vcm vdd isink
op
let rest_mv = (v(out) - out_rest)*1000
let vref_headroom_v = v(vdd) - v(isink)
echo "rest_mv = $&rest_mv"
echo "vref_headroom_v = $&vref_headroom_v"

* two whole periods after 1 ms of settling
tran 1u 3m 1m 1u
linearize out vcm
wrdata main_out.txt v(out) v(vcm)
.endc
.end

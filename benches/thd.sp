calla-sink THD bench
* ------------------------------------------------------------------
* thd.sp  1 kHz, 2 uA peak over the cancelled DC
* ------------------------------------------------------------------
.param vdd=1.8 cancel=5 residual=0 testmode=0
.include board.spice
.csparam out_rest = {out_rest}

vsupply  vdd  0  {vdd}
iph      vcm  in  dc {iph_dc} sin({iph_dc} 2u 1k)
xdut     vdd vss vcm isink ibias in out sel0 sel1 sel2
+        tser tshunt tout vtest tpad half strobe cmp  calla_sink

.options reltol=1e-5 vntol=1e-7 abstol=1e-13

.control
* A failed operating point stops the run. ngspice would otherwise fall
* back to a transient and take its end state, which need not be DC.
optran 1 1 1 0 10u 0
save out vcm vdd isink
op
let rest_mv = (v(out) - out_rest)*1000
echo "rest_mv = $&rest_mv"

* 1 ms to settle, then four whole periods on a 1 us grid
tran 1u 5m 0 1u
linearize out
wrdata thd_out.txt v(out)
.endc
.end

calla-sink input noise bench
* ------------------------------------------------------------------
* noise.sp  input-referred noise of the whole front end
* ------------------------------------------------------------------
.param vdd=1.8 cancel=7 residual=0 testmode=0
.include board.spice
.csparam out_rest = {out_rest}

vsupply  vdd  0  {vdd}
iph      vcm  in  dc {iph_dc} ac 1
xdut     vdd vss vcm isink ibias in out sel0 sel1 sel2
+        tser tshunt tout vtest tpad half strobe cmp  calla_sink

.control
* A failed operating point stops the run. ngspice would otherwise fall
* back to a transient and take its end state, which need not be DC.
optran 1 1 1 0 10u 0
set filetype=ascii
op
let rest_mv = (v(out) - out_rest)*1000
let vref_headroom_v = v(vdd) - v(isink)
echo "rest_mv = $&rest_mv"
echo "vref_headroom_v = $&vref_headroom_v"

* one point per summary keeps every device's own contribution
noise v(out) iph dec 40 0.5 40k 1
setplot noise1
write noise_density.raw
.endc
.end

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

* ---------------------------------------------------------------- host ISINK noise
* The host may put 0.7 pA/rtHz on ISINK. A noiseless source scales the
* thermal noise of rhost to that density at the run's temperature and
* adds it to ISINK with no DC and no load. ngspice takes an instance
* temp= on a resistor as an offset, so the scaling uses temper instead.
rhost    host_noise  0      1k
bhost    vdd  isink  i = v(host_noise)*0.7p/sqrt(4*1.380649e-23*(temper+273.15)*1k)

.control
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

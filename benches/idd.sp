calla-sink supply current bench
* ------------------------------------------------------------------
* idd.sp  supply current with every unit dumped
* ------------------------------------------------------------------
* CANCEL=0 dumps all seven units into VDD, the largest draw.
.param vdd=1.8 cancel=0 residual=0 testmode=0
.include board.spice
.csparam out_rest = {out_rest}

vsupply  vdd  0  {vdd}
iph      vcm  in  dc {iph_dc}
xdut     vdd vss vcm isink ibias in out sel0 sel1 sel2
+        tser tshunt tout vtest tpad half strobe cmp  calla_sink

.control
* A failed operating point stops the run. ngspice would otherwise fall
* back to a transient and take its end state, which need not be DC.
optran 1 1 1 0 10u 0
save out vsupply#branch vhost_supply#branch visink_meter#branch
op
let rest_mv = (v(out) - out_rest)*1000
echo "rest_mv = $&rest_mv"

* The ISINK source's own replica leg is the host's, so only ISINK itself
* counts against the IP's supply current.
tran 1u 200u
meas tran supply_avg avg i(vsupply) from=100u to=200u
meas tran host_avg avg i(vhost_supply) from=100u to=200u
meas tran isink_avg avg i(visink_meter) from=100u to=200u
let host_own_ua = (-host_avg - isink_avg)*1e6
let idd_ua = -supply_avg*1e6 - host_own_ua
echo "idd_ua = $&idd_ua"
echo "host_own_ua = $&host_own_ua"
.endc
.end

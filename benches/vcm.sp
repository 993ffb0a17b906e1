calla-sink input common-mode bench
* ------------------------------------------------------------------
* vcm.sp  residual transimpedance against VCM
* ------------------------------------------------------------------
.param vdd=1.8 cancel=7 residual=0 testmode=0
.include board.spice
.csparam out_rest = {out_rest}
.csparam iph_high = {iph_dc+0.1u}
.csparam iph_low = {iph_dc-0.1u}

vsupply  vdd  0  {vdd}
iph      vcm  in  dc {iph_dc}
xdut     vdd vss vcm isink ibias in out sel0 sel1 sel2
+        tser tshunt tout vtest tpad half strobe cmp  calla_sink

.control
* A failed operating point stops the run. ngspice would otherwise fall
* back to a transient and take its end state, which need not be DC.
optran 1 1 1 0 10u 0
save out vcm
op
let rest_mv = (v(out) - out_rest)*1000
echo "rest_mv = $&rest_mv"

* residual of +/-0.1 uA at each VCM, 0.40 V to 1.20 V in 10 mV steps
alter iph dc = $&iph_high
dc vvcm 0.4 1.2 0.01
alter iph dc = $&iph_low
dc vvcm 0.4 1.2 0.01
let zt_kohm = (dc1.v(out) - dc2.v(out))/(-0.2u)/1000
let vcm_v = v(vcm)

* widest span about 0.80 V within 1 % of the 0.80 V figure
let centre = 40
let zt_centre_kohm = zt_kohm[centre]
let index = centre
let span_high = 0
while index < length(zt_kohm) - 1
  let index = index + 1
  if abs(zt_kohm[index]/zt_centre_kohm - 1) > 0.01
    break
  end
  let span_high = vcm_v[index] - 0.8
end
let index = centre
let span_low = 0
while index > 0
  let index = index - 1
  if abs(zt_kohm[index]/zt_centre_kohm - 1) > 0.01
    break
  end
  let span_low = 0.8 - vcm_v[index]
end
let vcm_high_mv = 1000*span_high
let vcm_low_mv = 1000*span_low
let vcm_range_mv = min(vcm_high_mv, vcm_low_mv)
echo "zt_centre_kohm = $&zt_centre_kohm"
echo "vcm_high_mv = $&vcm_high_mv"
echo "vcm_low_mv = $&vcm_low_mv"
echo "vcm_range_mv = $&vcm_range_mv"
.endc
.end

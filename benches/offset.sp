calla-sink output offset bench
* ------------------------------------------------------------------
* offset.sp  output offset at full code, operating point
* ------------------------------------------------------------------
.param vdd=1.8 cancel=7 residual=0 testmode=0
.include board.spice

vsupply  vdd  0  {vdd}
iph      vcm  in  dc {iph_dc}
xdut     vdd vss vcm isink ibias in out sel0 sel1 sel2
+        tser tshunt tout vtest tpad half strobe cmp  calla_sink

.control
save out vcm vdd isink ibias vvcm#branch
op
let offset_mv = (v(out) - v(vcm))*1000
let vref_headroom_v = v(vdd) - v(isink)
echo "offset_mv = $&offset_mv"
echo "vref_headroom_v = $&vref_headroom_v"

* what the host's IBIAS and VCM sources see
let ibias_headroom_v = v(vdd) - v(ibias)
let vcm_source_ua = -i(vvcm)*1e6
echo "ibias_headroom_v = $&ibias_headroom_v"
echo "vcm_source_ua = $&vcm_source_ua"
.endc
.end

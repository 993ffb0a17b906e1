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
* A failed operating point stops the run. ngspice would otherwise fall
* back to a transient and take its end state, which need not be DC.
optran 1 1 1 0 10u 0
save out vcm vdd isink ibias vvcm#branch visink_meter#branch
+    @m.xdut.xcore.xsteer.xcas0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xsteer.xcas1.msky130_fd_pr__nfet_01v8_lvt[id]
+    @m.xdut.xcore.xsteer.xcas2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xsteer.xcas3.msky130_fd_pr__nfet_01v8_lvt[id]
+    @m.xdut.xcore.xsteer.xcas4.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xsteer.xcas5.msky130_fd_pr__nfet_01v8_lvt[id]
+    @m.xdut.xcore.xsteer.xcas6.msky130_fd_pr__nfet_01v8_lvt[id]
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

* Each unit's current through its cascode against the reference leg's
* seventh, with the unit drains where the cascodes hold them. The ratio
* bench holds the drains at VCM instead, so its error differs.
let iref_cell = i(visink_meter)/7
let iunit = vector(7)
let iunit[0] = @m.xdut.xcore.xsteer.xcas0.msky130_fd_pr__nfet_01v8_lvt[id]
let iunit[1] = @m.xdut.xcore.xsteer.xcas1.msky130_fd_pr__nfet_01v8_lvt[id]
let iunit[2] = @m.xdut.xcore.xsteer.xcas2.msky130_fd_pr__nfet_01v8_lvt[id]
let iunit[3] = @m.xdut.xcore.xsteer.xcas3.msky130_fd_pr__nfet_01v8_lvt[id]
let iunit[4] = @m.xdut.xcore.xsteer.xcas4.msky130_fd_pr__nfet_01v8_lvt[id]
let iunit[5] = @m.xdut.xcore.xsteer.xcas5.msky130_fd_pr__nfet_01v8_lvt[id]
let iunit[6] = @m.xdut.xcore.xsteer.xcas6.msky130_fd_pr__nfet_01v8_lvt[id]
let err = (iunit/iref_cell - 1)*100
let unit_error_abs_pct = vecmax(abs(err))
let unit_error_mean_pct = mean(err)
let unit_error_min_pct = vecmin(err)
let unit_error_max_pct = vecmax(err)
echo "unit_error_pct = $&unit_error_abs_pct"
echo "unit_error_min_pct = $&unit_error_min_pct"
echo "unit_error_max_pct = $&unit_error_max_pct"
echo "unit_error_mean_pct = $&unit_error_mean_pct"
.endc
.end

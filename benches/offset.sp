calla-sink output offset bench
* ------------------------------------------------------------------
* offset.sp  output offset at full code, operating point
* ------------------------------------------------------------------
.param vdd=1.8 cancel=7 residual=0 testmode=0
.include board.spice

vsupply  vdd  0  {vdd}
iph      vcm  in  dc {iph_dc}

* ---------------------------------------------------------------- core
* calla_core as calla_sink wires it, with a meter in each unit's drain
* line, so each unit's current is read through its cascode whatever the
* drawn steering's devices are named. tests/test_offset_core.py holds
* these lines to calla_core.
xarray   isink a0 a1 a2 a3 a4 a5 a6 vss             cancel_array
xhalf    isink a7 vss                               half_unit
vmeter0  d0  a0  0
vmeter1  d1  a1  0
vmeter2  d2  a2  0
vmeter3  d3  a3  0
vmeter4  d4  a4  0
vmeter5  d5  a5  0
vmeter6  d6  a6  0
vmeter7  d7  a7  0
xsteer   d0 d1 d2 d3 d4 d5 d6 d7 in vdd sel0 sel1 sel2 half
+        isink vdd vss                              cancel_steer
xbias    ibias pbias ncas vdd vss                   bias_mirror
xamp     vcm in out pbias vdd vss                   tia_opamp
xfb      in out vtest inject vss                    tia_feedback
xcmp     out vcm strobe cmp vdd vss                 search_cmp
xmux     inject in out tpad vcm tser tshunt tout
+        vdd vss                                    test_mux
cw_in     in     vss  60f
cw_inn    in     vss  20f
cw_out    out    vss  60f
cw_isink  isink  vss  40f
cw_pbias  pbias  vss  30f
cw_ncas   ncas   vss  10f
cw_d0     d0     vss  10f
cw_d1     d1     vss  10f
cw_d2     d2     vss  10f
cw_d3     d3     vss  10f
cw_d4     d4     vss  10f
cw_d5     d5     vss  10f
cw_d6     d6     vss  10f
cw_d7     d7     vss  10f
cw_vcm    vcm    vss  40f
cw_tpad   tpad   vss  20f
cw_inject inject vss  20f

.control
* A failed operating point stops the run. ngspice would otherwise fall
* back to a transient and take its end state, which need not be DC.
optran 1 1 1 0 10u 0
save out vcm vdd isink ibias vvcm#branch visink_meter#branch
+    vmeter0#branch vmeter1#branch vmeter2#branch vmeter3#branch
+    vmeter4#branch vmeter5#branch vmeter6#branch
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
let iunit[0] = i(vmeter0)
let iunit[1] = i(vmeter1)
let iunit[2] = i(vmeter2)
let iunit[3] = i(vmeter3)
let iunit[4] = i(vmeter4)
let iunit[5] = i(vmeter5)
let iunit[6] = i(vmeter6)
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

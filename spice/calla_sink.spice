* ------------------------------------------------------------------
* calla_sink.spice  photocurrent front end, top cell
* ------------------------------------------------------------------

.include cancel_array.spice
.include cancel_steer.spice
.include bias_mirror.spice
.include tia_opamp.spice
.include tia_feedback.spice
.include test_mux.spice
.include half_unit.spice
.include search_cmp.spice

.subckt calla_sink vdd vss vcm isink ibias in out sel0 sel1 sel2
+ tser tshunt tout vtest tpad half strobe cmp
xcore   vdd vss vcm isink ibias in in out sel0 sel1 sel2
+       tser tshunt tout vtest tpad half strobe cmp calla_core
.ends calla_sink

* ------------------------------------------------------------------
* core with the op-amp's inverting input on its own port
* ------------------------------------------------------------------
* The loop bench breaks the feedback loop at inn, so the core keeps
* it apart from in. Every other user goes through calla_sink.
.subckt calla_core vdd vss vcm isink ibias in inn out sel0 sel1 sel2
+ tser tshunt tout vtest tpad half strobe cmp

* cancellation sink
xarray  isink d0 d1 d2 d3 d4 d5 d6 vss            cancel_array
xhalf   isink d7 vss                              half_unit
xsteer  d0 d1 d2 d3 d4 d5 d6 d7 in vdd sel0 sel1 sel2 half
+       isink vdd vss                             cancel_steer

* transimpedance amplifier
xbias   ibias pbias ncas vdd vss                  bias_mirror
xamp    vcm inn out pbias vdd vss                 tia_opamp
xfb     in out vtest inject vss                   tia_feedback

* search comparator, idle unless strobed
xcmp    out vcm strobe cmp vdd vss                search_cmp

* test path
xmux    inject in out tpad vcm tser tshunt tout
+       vdd vss                                   test_mux

* wire estimates between blocks
cw_in     in     vss  60f
cw_inn    inn    vss  20f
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

.ends calla_core

calla-sink production test sequence through calla_ctrl
* ------------------------------------------------------------------
* testmode_sequence.sp  test mode entered and left through calla_ctrl
* ------------------------------------------------------------------
* The production sequence with the clock running. Row test_ratio's
* mismatch samples are read on the static deck testmode.sp, since the
* ratio needs no clock; this deck prints its own ratio at each corner.
.param vdd=1.8 cancel=7 residual=0 reset_case=0
.include host.spice
.include controller.spice
.csparam out_rest = {out_rest}

* ---------------------------------------------------------------- host timing
* The light follows the code on and off with 1 us ramps, and is off
* while test mode is in, as on a tester. The code register keeps 7
* throughout, so SEL = 000 in test mode comes from calla_ctrl alone.
.param t_reset = 2.2u
.param t_enter = 25.2u
.param t_leave = 90.2u
.csparam half_vdd = {vdd/2}
.csparam reset_case = {reset_case}

* A reset taken inside a second test mode drops TSER and raises TSHUNT in
* the same instant, unlike the sequenced entry and exit, so its overlap
* is printed on its own. The run goes on to it only with reset_case = 1,
* to keep the mismatch runs short.
.param t_enter2 = 117.2u
.param t_kill = 127.2u
.param t_leave2 = 1

* search idle
.param t_search = 1
.param t_search_end = 2
.param beat = 0
.param clk_cycles = 0

.model ctrl_rtl d_cosim (simulation="ivlng" delay=50p
+                        sim_args=["$ROOT/build/cosim/calla_ctrl.vvp"])

vsupply  vdd  0  {vdd}
iph      vcm  in  pwl(0 0 5.5u 0 6.5u {iph_dc} {t_enter} {iph_dc} {t_enter+1u} 0
+                     {t_leave+2.3u} 0 {t_leave+3.3u} {iph_dc} {t_enter2} {iph_dc} {t_enter2+1u} 0)
vvtest   vtest_src  0  pwl(0 0.8 45u 0.8 46u 1.3 65u 1.3 66u 0.3 85u 0.3 86u 0.8)
rvtest   vtest_src  vtest  50
xdut     vdd vss vcm isink ibias in out sel0 sel1 sel2
+        tser tshunt tout vtest tpad half strobe cmp  calla_sink

.control
* A failed operating point stops the run. ngspice would otherwise fall
* back to a transient and take its end state, which need not be DC.
optran 1 1 1 0 10u 0
set filetype=ascii
save out tpad vtest tser tshunt test_on xdut.xcore.xmux.tser_b xdut.xcore.xmux.tshunt_b
if reset_case gt 0.5
  tran 0.2u 137u
else
  tran 0.2u 115u
end
write testmode_sequence.raw v(out) v(tpad) v(vtest) v(tser) v(tshunt)

* tester read from 14 us to 19 us after each step
meas tran normal_out   avg v(out)   from=20u  to=25u
meas tran test_out     avg v(out)   from=40u  to=45u
meas tran tpad_high    avg v(tpad)  from=60u  to=65u
meas tran vtest_high   avg v(vtest) from=60u  to=65u
meas tran tpad_low     avg v(tpad)  from=80u  to=85u
meas tran vtest_low    avg v(vtest) from=80u  to=85u
meas tran exit_out     avg v(out)   from=110u to=115u
meas tran test_on_mid  avg v(test_on) from=30u to=85u

* S1 and S3 conduct when either gate of their transmission gate is past mid-supply
let s1_on = (v(tser) gt half_vdd) or (v(xdut.xcore.xmux.tser_b) lt half_vdd)
let s3_on = (v(tshunt) gt half_vdd) or (v(xdut.xcore.xmux.tshunt_b) lt half_vdd)
let both_on = s1_on and s3_on
meas tran overlap_s integ both_on from=0 to=115u
meas tran s1_closed_s integ s1_on from=0 to=115u

let ratio_vv = -(tpad_high - tpad_low)/(vtest_high - vtest_low)
let normal_rest_mv = (normal_out - out_rest)*1000
let rest_mv = (test_out - 0.8)*1000
let exit_rest_mv = (exit_out - out_rest)*1000
let overlap_ns = overlap_s*1e9
let s1_closed_us = s1_closed_s*1e6

* no figure unless the controller closed the test path
if test_on_mid lt half_vdd
  echo "error: test_on stayed low, so calla_ctrl never entered test mode"
else
  echo "ratio_vv = $&ratio_vv"
  echo "rest_mv = $&rest_mv"
  echo "normal_rest_mv = $&normal_rest_mv"
  echo "exit_rest_mv = $&exit_rest_mv"
  echo "overlap_ns = $&overlap_ns"
  echo "s1_closed_us = $&s1_closed_us"
  echo "tpad_high_v = $&tpad_high"
  echo "tpad_low_v = $&tpad_low"
end

* reset inside the second test mode
if reset_case gt 0.5
  meas tran reset_overlap_s integ both_on from=122u to=135u
  meas tran test_on_second avg v(test_on) from=122u to=127u
  let reset_overlap_ns = reset_overlap_s*1e9
  if test_on_second lt half_vdd
    echo "error: calla_ctrl was not in test mode when the second reset came"
  else
    echo "reset_overlap_ns = $&reset_overlap_ns"
  end
end
.endc
.end

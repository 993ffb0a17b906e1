calla-sink cancellation search bench
* ------------------------------------------------------------------
* search.sp  code found from OUT through calla_ctrl
* ------------------------------------------------------------------
* The light is present from power-up with CODE at 000, so OUT starts at
* its low rail. SEARCH rises once after reset and stays high, so SEL
* takes the found code when the search ends. tone adds a sine of that
* peak in uA at 8.4 kHz, fast enough for the 64 strobes of a trial in
* beat mode to span one period.
.param vdd=1.8 cancel=0 residual=0 light=4.2 tone=0 beat=0
.include host.spice
.include controller.spice
.csparam light = {light}
.csparam half_vdd = {vdd/2}
.csparam beat_mode = {beat}

* ---------------------------------------------------------------- host timing
.param t_reset = 2.2u
.param t_enter = 1
.param t_leave = 2
.param t_kill = 3
.param t_enter2 = 4
.param t_leave2 = 5
.param t_search = 4.2u
.param t_search_end = 6
.param clk_cycles = 0

* Compiled with SPACING = 2 cycles in place of 2^15, so a beat-mode
* search takes 0.48 ms here. Fast mode never uses the spacing.
.model ctrl_rtl d_cosim (simulation="ivlng" delay=50p
+                        sim_args=["$ROOT/build/cosim/calla_ctrl_spacing2.vvp"])

vsupply  vdd  0  {vdd}
iph      vcm  in  dc {light*1u} sin({light*1u} {tone*1u} 8.4k)
xdut     vdd vss vcm isink ibias in out sel0 sel1 sel2
+        tser tshunt tout vtest tpad half strobe cmp  calla_sink

* tester idle at VCM
vvtest   vtest_src  0  0.8
rvtest   vtest_src  vtest  50

.control
* A failed operating point stops the run. ngspice would otherwise fall
* back to a transient and take its end state, which need not be DC.
optran 1 1 1 0 10u 0
set filetype=ascii
save out in busy valid found2 found1 found0 strobe half sel0 sel1 sel2 cmp
if beat_mode gt 0.5
  tran 0.2u 500u
  let t_end = 490u
else
  tran 0.2u 116u
  let t_end = 108u
end

write search.raw v(out) v(busy) v(valid) v(strobe) v(half) v(cmp) v(sel2) v(sel1) v(sel0)

* result at the end of the run
let last = length(time) - 1
let found_code = 4*(v(found2)[last] gt half_vdd) + 2*(v(found1)[last] gt half_vdd) + (v(found0)[last] gt half_vdd)
let valid_end = v(valid)[last] gt half_vdd
let busy_end = v(busy)[last] gt half_vdd
let busy_on = v(busy) gt half_vdd
meas tran busy_s integ busy_on from=0 to=$&t_end
let t_stop = time[last]
meas tran out_rest avg v(out) from=$&t_end to=$&t_stop
meas tran in_peak max v(in) from=0 to=$&t_end

let nearest = max(min(floor(light + 0.5), 7), 0)
let code_error = found_code - nearest
let residual_ua = light - found_code
let busy_cycles = busy_s/1u
let rest_mv = (out_rest - (0.8 - residual_ua*1u*200e3))*1000

if valid_end lt 0.5
  echo "error: the search did not end with VALID high"
else
  if busy_end gt 0.5
    echo "error: BUSY still high at the end of the run"
  else
    echo "found_code = $&found_code"
    echo "code_error = $&code_error"
    echo "residual_ua = $&residual_ua"
    echo "busy_cycles = $&busy_cycles"
    echo "in_peak_v = $&in_peak"
    if beat_mode lt 0.5
      echo "rest_mv = $&rest_mv"
    end
  end
end
.endc
.end

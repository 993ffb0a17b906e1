calla-sink start-up bench
* ------------------------------------------------------------------
* startup.sp  10 us supply ramp, calla_ctrl reset, CANCEL=7
* ------------------------------------------------------------------
.param vdd=1.8 cancel=7 residual=0
.include host.spice
.include controller.spice
.csparam out_rest = {out_rest}

* ---------------------------------------------------------------- host timing
* rst_n is held low through the ramp and released 10 us after it, so the
* code reaches SEL only once the supply is up. test_req stays low.
.param t_reset = 20.2u
.param t_enter = 1
.param t_leave = 2
.param t_kill = 1
.param t_enter2 = 3
.param t_leave2 = 4
.param t_search = 1
.param t_search_end = 2
.param beat = 0

* CLK stops after 200 cycles, once the code has reached SEL, and
* calla_ctrl holds every output. Every clock edge costs the transient
* about 30 time steps, so a clock through all 3 ms made the run take
* longer than its time-out. Runs with CLK throughout settled as early.
.param clk_cycles = 200

.model ctrl_rtl d_cosim (simulation="ivlng" delay=50p
+                        sim_args=["$ROOT/build/cosim/calla_ctrl.vvp"])

vsupply  vdd  0  pwl(0 0 10u {vdd})
iph      vcm  in  dc {iph_dc}
xdut     vdd vss vcm isink ibias in out sel0 sel1 sel2
+        tser tshunt tout vtest tpad half strobe cmp  calla_sink

* tester idle at VCM
vvtest   vtest_src  0  0.8
rvtest   vtest_src  vtest  50

.control
* A failed operating point stops the run. ngspice would otherwise fall
* back to a transient and take its end state, which need not be DC.
optran 1 1 1 0 10u 0
save out vdd isink sel0 sel1 sel2 xdut.xcore.pbias xdut.xcore.ncas
tran 1u 3m 0 2u uic
let out_final = v(out)[length(v(out)) - 1]
let deviation = abs(v(out) - out_final)
meas tran t_last when deviation=4m cross=last
meas tran t_code when v(sel2)=0.9 rise=1
let settle_ms = (t_last - 10u)*1000
let code_us = t_code*1e6
let pbias_final_v = v(xdut.xcore.pbias)[length(v(out)) - 1]
let ncas_final_v = v(xdut.xcore.ncas)[length(v(out)) - 1]
let rest_mv = (out_final - out_rest)*1000
echo "settle_ms = $&settle_ms"
echo "rest_mv = $&rest_mv"
echo "code_us = $&code_us"
echo "out_final_v = $&out_final"
echo "pbias_final_v = $&pbias_final_v"
echo "ncas_final_v = $&ncas_final_v"
.endc
.end

calla-sink start-up bench
* ------------------------------------------------------------------
* startup.sp  10 us supply ramp, CANCEL=7 with 7 uA of light
* ------------------------------------------------------------------
.param vdd=1.8 cancel=7 residual=0 testmode=0
.include board.spice
.csparam out_rest = {out_rest}

vsupply  vdd  0  pwl(0 0 10u {vdd})
iph      vcm  in  dc {iph_dc}
xdut     vdd vss vcm isink ibias in out sel0 sel1 sel2
+        tser tshunt tout vtest tpad  calla_sink

.control
save out vdd isink xdut.xcore.pbias xdut.xcore.ncas
tran 1u 3m 0 2u uic
let out_final = v(out)[length(v(out)) - 1]
let deviation = abs(v(out) - out_final)
meas tran t_last when deviation=4m cross=last
let settle_ms = (t_last - 10u)*1000
let pbias_final_v = v(xdut.xcore.pbias)[length(v(out)) - 1]
let ncas_final_v = v(xdut.xcore.ncas)[length(v(out)) - 1]
let rest_mv = (out_final - out_rest)*1000
echo "settle_ms = $&settle_ms"
echo "rest_mv = $&rest_mv"
echo "out_final_v = $&out_final"
echo "pbias_final_v = $&pbias_final_v"
echo "ncas_final_v = $&ncas_final_v"
.endc
.end

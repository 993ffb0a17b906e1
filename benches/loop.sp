calla-sink loop bench
* ------------------------------------------------------------------
* loop.sp  TIA loop gain by Tian's method, closed-loop bandwidth
* ------------------------------------------------------------------
.param vdd=1.8 cancel=7 residual=0 testmode=0
.include board.spice
.csparam out_rest = {out_rest}

vsupply  vdd  0  {vdd}
iph      vcm  in  dc {iph_dc} ac 0
xdut     vdd vss vcm isink ibias in inn out sel0 sel1 sel2
+        tser tshunt tout vtest tpad half strobe cmp  calla_core

* loop broken at the op-amp's inverting input
vprobe   inn  in   dc 0 ac 0
iprobe   0    inn  dc 0 ac 0

.control
* A failed operating point stops the run. ngspice would otherwise fall
* back to a transient and take its end state, which need not be DC.
optran 1 1 1 0 10u 0
op
let rest_mv = (v(out) - out_rest)*1000
echo "rest_mv = $&rest_mv"

* voltage injection
alter vprobe ac = 1
ac dec 40 10 100meg
let tv = -v(in)/v(inn)

* current injection
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 10 100meg
let iv = i(vprobe)
let ti = iv/(1 - iv)
let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tloop_db = db(tloop)
let tloop_deg = 180/pi*cph(tloop)
meas ac f_cross when tloop_db=0 fall=1
meas ac phase_cross find tloop_deg at=f_cross
let pm_deg = 180 + phase_cross
echo "pm_deg = $&pm_deg"
let crossover_khz = f_cross/1000
echo "crossover_khz = $&crossover_khz"
wrdata loop_gain.txt tloop

* closed-loop transimpedance
alter iprobe ac = 0
alter iph ac = 1
ac dec 40 10 100meg
let zt_db = db(v(out))
meas ac zt_low find zt_db at=100
let zt_edge = zt_low - 3
meas ac f_bw when zt_db=$&zt_edge fall=1
let bw_khz = f_bw/1000
let zt_low_kohm = 10^(zt_low/20)/1000
echo "bw_khz = $&bw_khz"
echo "zt_low_kohm = $&zt_low_kohm"
wrdata loop_zt.txt v(out)
.endc
.end

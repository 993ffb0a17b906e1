calla-sink op-amp loop bench
* ------------------------------------------------------------------
* opamp.sp  op-amp loop gain with the feedback network
* ------------------------------------------------------------------
.param vdd=1.8
.include ../spice/tia_feedback.spice
.include ../spice/bias_mirror.spice
.include ../spice/tia_opamp.spice

* ---------------------------------------------------------------- host side
* VCM, IBIAS and the photodiode as the whole-circuit benches have them.
* The test mux is left out, so the injection resistor's far end sits on
* VCM, where the mux's shunt switch holds it in normal mode.
vsupply  vdd      0        {vdd}
vvss     vss      0        0
vvcm     vcm_src  0        0.8
rvcm     vcm_src  vcm      50
bibias   vdd      ibias    i = 2u*tanh(max(v(vdd,ibias),0)/0.05)
ribias   vdd      ibias    100meg
cpd      in       vcm      30p
rpd      in       vcm      1g
cload    out      vss      2p
iph      vcm      in       dc 0 ac 0

xbias    ibias pbias ncas vdd vss       bias_mirror
xamp     vcm inn out pbias vdd vss      tia_opamp
xfb      in out vcm vcm vss             tia_feedback

* loop broken at the op-amp's inverting input
vprobe   inn  in   dc 0 ac 0
iprobe   0    inn  dc 0 ac 0

.control
* A failed operating point stops the run. ngspice would otherwise fall
* back to a transient and take its end state, which need not be DC.
optran 1 1 1 0 10u 0
op
let rest_mv = (v(out) - 0.8)*1000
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
meas ac gain_low find tloop_db at=10
echo "gain_low_db = $&gain_low"

* closed-loop transimpedance
alter iprobe ac = 0
alter iph ac = 1
ac dec 40 10 100meg
let zt_db = db(v(out))
meas ac zt_low find zt_db at=100
let zt_edge = zt_low - 3
meas ac f_bw when zt_db=$&zt_edge fall=1
let bw_khz = f_bw/1000
echo "bw_khz = $&bw_khz"
.endc
.end

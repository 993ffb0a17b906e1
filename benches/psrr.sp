calla-sink supply rejection bench
* ------------------------------------------------------------------
* psrr.sp  supply ripple referred to IN
* ------------------------------------------------------------------
* The bench currents, VCM and the photocurrent are clean. The logic
* levels are VDD-referred, as on chip, so they carry the ripple too.
.param vdd=1.8 cancel=7 residual=0 testmode=0
.include board.spice
.csparam out_rest = {out_rest}

vsupply  vdd  0  dc {vdd} ac 0
iph      vcm  in  dc {iph_dc} ac 0
xdut     vdd vss vcm isink ibias in out sel0 sel1 sel2
+        tser tshunt tout vtest tpad half strobe cmp  calla_sink

.control
save out vcm
op
let rest_mv = (v(out) - out_rest)*1000
echo "rest_mv = $&rest_mv"

* OUT per volt of supply
alter vsupply ac = 1
ac dec 20 10 100k
let supply_gain = v(out) - v(vcm)

* OUT per ampere into IN
alter vsupply ac = 0
alter iph ac = 1
ac dec 20 10 100k
let transimpedance = v(out) - v(vcm)

* A/V into IN, shown as pA per mV
let sensitivity = abs(ac1.supply_gain/transimpedance)*1e9
let psrr_db = -db(ac1.supply_gain)
meas ac sensitivity_pa_per_mv max sensitivity from=10 to=1k
meas ac sensitivity_10k find sensitivity at=10k
meas ac sensitivity_20k find sensitivity at=20k
meas ac psrr_100_db find psrr_db at=100
meas ac psrr_1k_db find psrr_db at=1k
echo "sensitivity_pa_per_mv = $&sensitivity_pa_per_mv"
echo "sensitivity_10k_pa_per_mv = $&sensitivity_10k"
echo "sensitivity_20k_pa_per_mv = $&sensitivity_20k"
echo "psrr_100_db = $&psrr_100_db"
echo "psrr_1k_db = $&psrr_1k_db"

* The same with ideal bench currents: the host's output resistance on
* ISINK and IBIAS taken out, so that its share of the figure shows.
alter risink = 1e18
alter ribias = 1e18
alter iph ac = 0
alter vsupply ac = 1
ac dec 20 10 100k
let supply_gain_ideal = v(out) - v(vcm)
let sensitivity_ideal = abs(supply_gain_ideal/ac2.transimpedance)*1e9
meas ac sensitivity_ideal_pa_per_mv max sensitivity_ideal from=10 to=1k
echo "sensitivity_ideal_pa_per_mv = $&sensitivity_ideal_pa_per_mv"
.endc
.end

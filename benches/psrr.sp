calla-sink supply rejection bench
* ------------------------------------------------------------------
* psrr.sp  supply ripple referred to IN
* ------------------------------------------------------------------
* VCM and the photocurrent are clean, and the ripple reaches the host's
* ISINK source and IBIAS's output resistance as it would on one supply.
* The logic levels are VDD-referred, as on chip, so they carry it too.
.param vdd=1.8 cancel=7 residual=0 testmode=0
.include board.spice
.csparam out_rest = {out_rest}

vsupply  vdd  0  dc {vdd} ac 0
iph      vcm  in  dc {iph_dc} ac 0
xdut     vdd vss vcm isink ibias in out sel0 sel1 sel2
+        tser tshunt tout vtest tpad half strobe cmp  calla_sink

.control
* A failed operating point stops the run. ngspice would otherwise fall
* back to a transient and take its end state, which need not be DC.
optran 1 1 1 0 10u 0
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

* The IP's own share, with the ISINK source's supply held clean and
* IBIAS's output resistance taken out
alter ribias = 1e18
alter iph ac = 0
alter vsupply ac = 1
alter vhost_supply ac = -1
ac dec 20 10 100k
let supply_gain_ideal = v(out) - v(vcm)
let sensitivity_ideal = abs(supply_gain_ideal/ac2.transimpedance)*1e9
meas ac sensitivity_ideal_pa_per_mv max sensitivity_ideal from=10 to=1k
echo "sensitivity_ideal_pa_per_mv = $&sensitivity_ideal_pa_per_mv"

* the host's share: ripple on the ISINK source's supply alone
alter ribias = 100meg
alter vsupply ac = 0
alter vhost_supply ac = 1
ac dec 20 10 100k
let supply_gain_host = v(out) - v(vcm)
let sensitivity_host = abs(supply_gain_host/ac2.transimpedance)*1e9
meas ac sensitivity_host_pa_per_mv max sensitivity_host from=10 to=1k
echo "sensitivity_host_pa_per_mv = $&sensitivity_host_pa_per_mv"
.endc
.end

calla-sink model TIA bench
* ------------------------------------------------------------------
* model_tia.sp  transimpedance and noise with the array off
* ------------------------------------------------------------------
* CANCEL=0 steers every unit to DUMP, so IN sees the TIA, Rf, the
* switches and the photodiode alone, and OUT rests at VCM plus the
* TIA's own offset.
.param vdd=1.8 cancel=0 residual=0 testmode=0
.include board.spice

vsupply  vdd  0  {vdd}
iph      vcm  in  dc {iph_dc} ac 1
xdut     vdd vss vcm isink ibias in out sel0 sel1 sel2
+        tser tshunt tout vtest tpad half strobe cmp  calla_sink

.control
* A failed operating point stops the run. ngspice would otherwise fall
* back to a transient and take its end state, which need not be DC.
optran 1 1 1 0 10u 0
set num_threads=1
set filetype=ascii
op
let tia_offset_v = v(out) - v(vcm)
print tia_offset_v

ac dec 20 1 10meg
let transimpedance = v(vcm) - v(out)
write model_tia_ac.raw transimpedance

noise v(out) iph dec 40 0.5 40k 1
setplot noise1
write model_tia_noise.raw
.endc
.end

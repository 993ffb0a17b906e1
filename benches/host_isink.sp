calla-sink host ISINK source bench
* ------------------------------------------------------------------
* host_isink.sp  output resistance, noise and compliance of the source
* ------------------------------------------------------------------
* The pin is held where the reference leg leaves it at ss_cold, 0.57 V
* below VDD, at every corner. A current-controlled source reads the
* pin current for .noise without noise of its own.
.param vdd=1.8
.param headroom=0.57
.csparam vdd_level = {vdd}
.include host_isink.spice

vsupply  vdd   0     dc {vdd} ac 0
vvss     vss   0     0
vpin     pin   0     dc {vdd - headroom} ac 0
iinject  0     pin   dc 0 ac 0
hsense   sense 0     vpin 1meg
xsource  vdd   pin   vss  host_isink

.control
* A failed operating point stops the run. ngspice would otherwise fall
* back to a transient and take its end state, which need not be DC.
optran 1 1 1 0 10u 0
op
let isink_ua = i(vpin)*1e6
let cascode_vsd = v(xsource.x) - v(pin)
let source_vsd = v(xsource.source) - v(xsource.x)
let degeneration_v = v(vdd) - v(xsource.source)
echo "isink_ua = $&isink_ua"
echo "source_vsd_v = $&source_vsd"
echo "cascode_vsd_v = $&cascode_vsd"
echo "degeneration_v = $&degeneration_v"

* in-band current noise with flicker, 1 Hz to 20 kHz
alter iinject ac = 1
noise v(sense) iinject dec 20 1 20k 1
setplot noise2
let noise_rms_pa = inoise_total*1e12
echo "noise_rms_pa = $&noise_rms_pa"
setplot noise1
let density_1hz_pa = inoise_spectrum[0]*1e12
let density_20khz_pa = inoise_spectrum[length(inoise_spectrum) - 1]*1e12
echo "density_1hz_pa_rthz = $&density_1hz_pa"
echo "density_20khz_pa_rthz = $&density_20khz_pa"
alter iinject ac = 0

* output resistance, worst from 10 Hz to 1 kHz
alter vpin ac = 1
ac dec 10 10 1k
let rout = 1/abs(i(vpin))
meas ac rout_min min rout
let rout_gohm = rout_min/1e9
let rout_10hz_gohm = rout[0]/1e9
echo "rout_gohm = $&rout_gohm"
echo "rout_10hz_gohm = $&rout_10hz_gohm"

* supply ripple into the pin, pin held to ground
alter vpin ac = 0
alter vsupply ac = 1
ac dec 10 10 1k
let ripple = abs(i(vpin))*1e9
meas ac ripple_max max ripple
echo "ripple_pa_per_mv = $&ripple_max"
let ripple_10hz = ripple[0]
echo "ripple_10hz_pa_per_mv = $&ripple_10hz"

* compliance: least headroom that keeps the current within 1 % of its
* value at the operating point above
let pin_low = vdd_level - 0.9
let pin_high = vdd_level - 0.15
dc vpin $&pin_low $&pin_high 0.005
let iout = i(vpin)
let drop = vdd_level - v(pin)
let compliance_v = -1
let k = length(iout) - 1
while k ge 0
  if (compliance_v lt 0) and (iout[k] ge 0.99e-6*op1.isink_ua)
    let compliance_v = drop[k]
  end
  let k = k - 1
end
if compliance_v lt 0
  echo "error: the current never came within 1 % of its operating point on the sweep"
else
  echo "compliance_v = $&compliance_v"
end
.endc
.end

calla-sink search threshold bench
* ------------------------------------------------------------------
* search_threshold.sp  each search trial's threshold, in units
* ------------------------------------------------------------------
* A trial for code c holds SEL at c - 1 with the half unit on, so the
* sink takes c - 0.5 units and the comparator asks whether OUT is below
* VCM. The light here sits at that ideal threshold, c - 0.5 uA, with the
* logic pins static. The light at which OUT would sit at the comparator's
* VCM pin is found from OUT and the transimpedance read in this deck
* from two lights 0.1 uA either side. The comparator is present and idle;
* its own offset is row cmp_offset's.
.param vdd=1.8 trial=7 testmode=0
.param cancel   = {trial - 1}
.param residual = 0.5
.include board.spice
.param half_on  = 1
.csparam light_ua = {trial - 0.5}

vsupply  vdd  0  {vdd}
iph      vcm  in  dc {iph_dc}
xdut     vdd vss vcm isink ibias in out sel0 sel1 sel2
+        tser tshunt tout vtest tpad half strobe cmp  calla_sink

.control
* A failed operating point stops the run. ngspice would otherwise fall
* back to a transient and take its end state, which need not be DC.
optran 1 1 1 0 10u 0
save out vcm half vdd
let lo = (light_ua - 0.1)*1u
let hi = (light_ua + 0.1)*1u
dc iph $&lo $&hi 0.1u
if length(v(out)) ne 3
  echo "error: the light sweep did not give three points"
else
  * a trial needs the half unit on
  if v(half)[1] lt v(vdd)[1]/2
    echo "error: HALF is not high, so this is not a trial"
  else
    let rt_ohm = (v(out)[0] - v(out)[2])/0.2u
    * the three points must lie on one line, or one is not a DC solution
    let bow_mv = abs(v(out)[1] - (v(out)[0] + v(out)[2])/2)*1000
    let out_mv = (v(out)[1] - v(vcm)[1])*1000
    * OUT = VCM - rt*(light - threshold), so the threshold lies at
    * light + (OUT - VCM)/rt, and its error in units is (OUT - VCM)/rt/1uA
    let threshold_error_unit = (v(out)[1] - v(vcm)[1])/rt_ohm/1u
    let rt_kohm = rt_ohm/1000
    if (bow_mv gt 0.5) or (rt_kohm lt 100) or (rt_kohm gt 400)
      echo "error: OUT over the light sweep is not a straight line of 100 to 400 kOhm"
      print v(out)
    else
      echo "threshold_error_unit = $&threshold_error_unit"
      echo "threshold_out_mv = $&out_mv"
      echo "threshold_rt_kohm = $&rt_kohm"
    end
  end
end
.endc
.end

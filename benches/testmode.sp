calla-sink test-mode ratio bench, static
* ------------------------------------------------------------------
* testmode.sp  test-mode transfer with the test pins held
* ------------------------------------------------------------------
* The tester reads the ratio with the test pins static, so this deck
* holds TSER and TOUT high and TSHUNT low from the board (testmode = 1,
* SEL = 000 as calla_ctrl gives in test mode) and steps VTEST through
* its 50 Ohm source from VCM - 0.5 V to VCM + 0.5 V in a DC sweep. The
* light is off, as on a tester. The sequence into and out of test mode
* through calla_ctrl is testmode_sequence.sp.
.param vdd=1.8 cancel=0 residual=0 testmode=1
.include board.spice

vsupply  vdd  0  {vdd}
iph      vcm  in  dc {iph_dc}
xdut     vdd vss vcm isink ibias in out sel0 sel1 sel2
+        tser tshunt tout vtest tpad half strobe cmp  calla_sink

.control
* A failed operating point stops the run. ngspice would otherwise fall
* back to a transient and take its end state, which need not be DC.
optran 1 1 1 0 10u 0
save out tpad vtest vcm tser tshunt vdd
dc vvtest 0.3 1.3 0.5
if length(v(tpad)) ne 3
  echo "error: the VTEST sweep did not give three points"
else
  * no figure unless the test path is closed
  if v(tser)[1] lt v(vdd)[1]/2
    echo "error: TSER is low, so the test path is open"
  else
    let ratio_vv = -(v(tpad)[2] - v(tpad)[0])/(v(vtest)[2] - v(vtest)[0])
    let rest_mv = (v(out)[1] - v(vcm)[1])*1000
    let tpad_high_v = v(tpad)[2]
    let tpad_low_v = v(tpad)[0]
    * the three points must lie on one line, or one is not a DC solution
    let bow_mv = abs(v(tpad)[1] - (v(tpad)[0] + v(tpad)[2])/2)*1000
    if bow_mv gt 1
      echo "error: TPAD over the VTEST sweep is not a straight line"
      print v(tpad)
    else
      echo "ratio_vv = $&ratio_vv"
      echo "rest_mv = $&rest_mv"
      echo "tpad_high_v = $&tpad_high_v"
      echo "tpad_low_v = $&tpad_low_v"
    end
  end
end
.endc
.end

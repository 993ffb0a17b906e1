calla-sink search comparator bench
* ------------------------------------------------------------------
* search_cmp.sp  trip point, decision time and idle current
* ------------------------------------------------------------------
.param vdd=1.8
.param vref=0.8
.param period=32u
.csparam vdd_level = {vdd}
.csparam vref_level = {vref}
.csparam strobe_period = {period}

* ---------------------------------------------------------------- run settings
* Each transient is one phase, set by alterparam between runs. The
* defaults are the extremes phase.
.param strobes=4
.param ramp_start=0
.param ramp_stop=0
.param level0={1.51-vref}
.param level1={0.15-vref}
.param level2={1.51-vref}
.param level3={0.15-vref}
.param level4=0

* Under the default tolerances q chatters over several millivolts about
* the trip point, so they are tightened here.
.options reltol=1e-5 abstol=1e-15 vntol=1e-7

* ---------------------------------------------------------------- supplies
vvss     vss      0      0
vcmp     vdd_cmp  0      {vdd}
vsupply  vdd      0      {vdd}

* ---------------------------------------------------------------- strobe
* High for one 1 us clock cycle every 32 cycles, the search's STEP,
* through the kit buffer that drives STROBE from calla_ctrl.
vstrobe_src  strobe_src  0  pulse(0 {vdd} 1u 5n 5n 995n {period} {strobes})
rstrobe      strobe_src  strobe_pin  1k
cstrobe      strobe_pin  vss  0.2p
xbuf_strobe  strobe_pin  vss vss vdd vdd  strobe  sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- VCM
vref_src  ref_src  0    {vref}
rref      ref_src  ref  50

* ---------------------------------------------------------------- OUT
* The ramp runs from ramp_start at the second strobe to ramp_stop at the
* last, both from VCM. The first strobe finds the tail at its idle
* voltage, not where 31 us after a strobe leaves it, so it is not used.
* Level k holds through strobe k and changes 0.5 us after its fall, as
* OUT does when calla_ctrl applies the next trial code.
vramp    ramp_src  0  pwl(0 {vref+ramp_start} {1u+period} {vref+ramp_start}
+                         {1u+period*(strobes-1)} {vref+ramp_stop})
vsteps   out_src   ramp_src  pwl(0 {level0}
+        {2.5u}          {level0}   {2.51u}          {level1}
+        {2.5u+period}   {level1}   {2.51u+period}   {level2}
+        {2.5u+2*period} {level2}   {2.51u+2*period} {level3}
+        {2.5u+3*period} {level3}   {2.51u+3*period} {level4})
rout     out_src  out  1k
cout     out      vss  2p
* Cf (10 pF) in series with about 40 pF at IN, as the loop sees it
cfeedback  out    vss  8p

* ---------------------------------------------------------------- comparator
xdut     out ref strobe q vdd_cmp vss  search_cmp
xrx_q    q  vss vss vdd vdd  q_rx  sky130_fd_sc_hd__buf_1
cw_q_rx  q_rx  vss  20f

.control
* A failed operating point stops the run. ngspice would otherwise fall
* back to a transient and take its end state, which need not be DC.
optran 1 1 1 0 10u 0
save out ref out_src ref_src strobe q v(xdut.reset_b) vcmp#branch
let half_vdd = vdd_level/2
let high_level = 0.9*vdd_level
let low_level = 0.1*vdd_level
compose extreme_wanted values 0 1 0 1
compose timed_wanted values 0 1 0 1 0

repeat 1

* ================================================================ extremes
* OUT at 1.51 V, 0.15 V, 1.51 V and 0.15 V. q is read while strobe is
* still high, and a latch stuck at either level gets two of them wrong.
let t_stop = 4*strobe_period + 1u
tran 10n $&t_stop 0 200n
let extremes_wrong = 0
let k = 0
while k < 4
  let t_read = 1u + k*strobe_period + 980n
  let level_read = -1
  meas tran level_read find v(q) at=$&t_read
  if (level_read lt -0.5) or ((level_read gt half_vdd) ne extreme_wanted[k])
    let extremes_wrong = extremes_wrong + 1
  end
  let k = k + 1
end
echo "extremes_wrong = $&extremes_wrong"

* idle current at the operating point, then after a low and after a high
* decision, each over the last 20 us before the next strobe. Strobe low
* clears the SR latch, so q must be low in both windows.
let t_low_end = 1u + 3*strobe_period
let t_low_start = t_low_end - 20u
let t_high_end = 1u + 4*strobe_period
let t_high_start = t_high_end - 20u
let idle_op = -1
let idle_low = -1
let idle_high = -1
let q_idle_low = 10
let q_idle_high = 10
meas tran idle_op avg vcmp#branch from=0.1u to=0.9u
meas tran idle_low avg vcmp#branch from=$&t_low_start to=$&t_low_end
meas tran idle_high avg vcmp#branch from=$&t_high_start to=$&t_high_end
meas tran q_idle_low max v(q) from=$&t_low_start to=$&t_low_end
meas tran q_idle_high max v(q) from=$&t_high_start to=$&t_high_end
if (q_idle_low gt low_level) or (q_idle_high gt low_level)
  echo "error: q not cleared between strobes"
  break
end
let idle_na = -1e9*min(min(idle_op, idle_low), idle_high)
echo "idle_na = $&idle_na"

* ================================================================ coarse ramp
* 33 strobes from VCM - 16 mV to VCM + 16 mV. q must fall exactly once
* as OUT rises.
alterparam strobes = 34
alterparam ramp_start = -16m
alterparam ramp_stop = 16m
alterparam level0 = 0
alterparam level1 = 0
alterparam level2 = 0
alterparam level3 = 0
reset
let t_stop = 34*strobe_period + 1u
tran 10n $&t_stop 0 200n
let strobe_count = 34
let input = v(out) - v(ref)
let diff = vector(strobe_count)
let high = vector(strobe_count)
let k = 1
while k < strobe_count
  let t_input = 1u + k*strobe_period - 20n
  let t_read = 1u + k*strobe_period + 980n
  let diff_read = 1
  let level_read = -1
  meas tran diff_read find input at=$&t_input
  meas tran level_read find v(q) at=$&t_read
  if (diff_read gt 0.5) or (level_read lt -0.5)
    echo "error: strobe $&k not read"
    break
  end
  let diff[k] = diff_read
  let high[k] = level_read gt half_vdd
  let k = k + 1
end
if k lt strobe_count
  break
end

let changes = 0
let trip_coarse = 0
let k = 2
while k < strobe_count
  if high[k] ne high[k-1]
    let changes = changes + 1
    let trip_coarse = (diff[k] + diff[k-1])/2
  end
  let k = k + 1
end
let first_high = high[1]
let last_high = high[strobe_count-1]
let coarse_ok = 0
let coarse_ok = (first_high eq 1) and (last_high eq 0) and (changes eq 1)
if coarse_ok eq 0
  echo "error: q changed $&changes times on the coarse ramp, first $&first_high, last $&last_high"
  break
end

* ================================================================ fine ramp
* 21 strobes over +/-1 mV about the coarse trip, 0.1 mV a strobe. The
* offset is the middle of the band where q changes.
let fine_start = trip_coarse - 1m
let fine_stop = trip_coarse + 1m
alterparam strobes = 22
alterparam ramp_start = $&fine_start
alterparam ramp_stop = $&fine_stop
reset
let t_stop = 22*strobe_period + 1u
tran 10n $&t_stop 0 200n
let strobe_count = 22
let input = v(out) - v(ref)
let diff = vector(strobe_count)
let high = vector(strobe_count)
let k = 1
while k < strobe_count
  let t_input = 1u + k*strobe_period - 20n
  let t_read = 1u + k*strobe_period + 980n
  let diff_read = 1
  let level_read = -1
  meas tran diff_read find input at=$&t_input
  meas tran level_read find v(q) at=$&t_read
  if (diff_read gt 0.5) or (level_read lt -0.5)
    echo "error: strobe $&k not read"
    break
  end
  let diff[k] = diff_read
  let high[k] = level_read gt half_vdd
  let k = k + 1
end
if k lt strobe_count
  break
end

let changes = 0
let trip_low = 1
let trip_high = -1
let k = 2
while k < strobe_count
  if high[k] ne high[k-1]
    let changes = changes + 1
    let trip_low = min(trip_low, diff[k-1])
    let trip_high = max(trip_high, diff[k])
  end
  let k = k + 1
end
let first_high = high[1]
let last_high = high[strobe_count-1]
let band_mv = 1000*(trip_high - trip_low)
let fine_ok = 0
let fine_ok = (first_high eq 1) and (last_high eq 0) and (changes gt 0) and (band_mv gt 0) and (band_mv le 0.35)
if fine_ok eq 0
  echo "error: q changed $&changes times over $&band_mv mV on the fine ramp, first $&first_high, last $&last_high"
  break
end

* positive when q falls only with OUT above VCM
let offset = (trip_low + trip_high)/2
let offset_mv = 1000*offset
echo "offset_mv = $&offset_mv"

* kickback against the bench's 1 kOhm and 10 pF at OUT and 50 Ohm at VCM
let kickback_mv = 1000*vecmax(abs(v(out) - v(out_src)))
let kickback_ref_mv = 1000*vecmax(abs(v(ref) - v(ref_src)))
echo "kickback_mv = $&kickback_mv"
echo "kickback_ref_mv = $&kickback_ref_mv"

* ================================================================ timed decisions
* 1 mV either side of the trip point, twice each sign, after a first
* strobe 0.6 V above it that is not timed. A high decision is timed on q.
* A low decision leaves q low from the strobe's rise, so it is timed on
* the latch buffer's output reset_b, whose fall stops set_b from falling,
* and q must stay low until the read.
let level_preset = offset + 0.6
let level_below = offset - 1m
let level_above = offset + 1m
alterparam strobes = 5
alterparam ramp_start = 0
alterparam ramp_stop = 0
alterparam level0 = $&level_preset
alterparam level1 = $&level_below
alterparam level2 = $&level_above
alterparam level3 = $&level_below
alterparam level4 = $&level_above
reset
let t_stop = 5*strobe_period + 1u
tran 10n $&t_stop 0 200n
let decide_s = 0
let decide_count = 0
let k = 0
while k < 5
  let t_rise = 1u + k*strobe_period
  let t_read = t_rise + 980n
  let t_from = t_rise - 0.5u
  let t_strobe = -1
  let level_read = -1
  meas tran t_strobe when v(strobe)=$&half_vdd rise=1 from=$&t_from
  meas tran level_read find v(q) at=$&t_read
  if (t_strobe lt 0) or (level_read lt -0.5) or ((level_read gt half_vdd) ne timed_wanted[k])
    echo "error: decision $&k came out wrong or was not found"
    break
  end
  if k ge 1
    let t_settled = -1
    if timed_wanted[k] eq 1
      meas tran t_settled when v(q)=$&high_level rise=last from=$&t_strobe to=$&t_read
    else
      let q_peak = 10
      meas tran q_peak max v(q) from=$&t_strobe to=$&t_read
      if q_peak lt low_level
        meas tran t_settled when v(xdut.reset_b)=$&low_level fall=last from=$&t_strobe to=$&t_read
      end
    end
    if t_settled lt t_strobe
      echo "error: decision $&k did not settle"
      break
    end
    let decide_s = max(decide_s, t_settled - t_strobe)
    let decide_count = decide_count + 1
  end
  let k = k + 1
end
if decide_count ne 4
  break
end
let decide_ns = 1e9*decide_s
echo "decide_ns = $&decide_ns"

end
.endc
.end

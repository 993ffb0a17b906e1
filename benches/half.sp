calla-sink half unit bench
* ------------------------------------------------------------------
* half.sp  half unit against the units on one gate line
* ------------------------------------------------------------------
.param vdd=1.8
.include ../spice/cancel_array.spice
.include ../spice/cancel_steer.spice

* ---------------------------------------------------------------- supply and reference
vsupply  vdd  0    {vdd}
vvss     vss  0    0
isink    vdd  vg   7u

* ---------------------------------------------------------------- sink with every unit on IN
* The units and the half unit reach IN through their cascodes, as in a
* search trial, so each drain sits where the circuit puts it.
vin      in   0    0.8
rsel0    vdd  sel0 1k
rsel1    vdd  sel1 1k
rsel2    vdd  sel2 1k
rhalf    vdd  half 1k

xarray   vg a0 a1 a2 a3 a4 a5 a6 vss          cancel_array
xdut     vg a7 vss                            half_unit
vmeter0  d0 a0 0
vmeter1  d1 a1 0
vmeter2  d2 a2 0
vmeter3  d3 a3 0
vmeter4  d4 a4 0
vmeter5  d5 a5 0
vmeter6  d6 a6 0
vmeter7  d7 a7 0
xsteer   d0 d1 d2 d3 d4 d5 d6 d7 in vdd sel0 sel1 sel2 half
+        vg vdd vss                           cancel_steer

.control
* A failed operating point stops the run. ngspice would otherwise fall
* back to a transient and take its end state, which need not be DC.
optran 1 1 1 0 10u 0
op
let unit = vector(7)
let unit[0] = i(vmeter0)
let unit[1] = i(vmeter1)
let unit[2] = i(vmeter2)
let unit[3] = i(vmeter3)
let unit[4] = i(vmeter4)
let unit[5] = i(vmeter5)
let unit[6] = i(vmeter6)
let unit_mean = mean(unit)
let half_ratio = i(vmeter7)/unit_mean
let half_drain_v = v(d7)
let unit_drain_v = v(d0)
echo "half_ratio = $&half_ratio"
echo "half_drain_v = $&half_drain_v"
echo "unit_drain_v = $&unit_drain_v"

* A unit drain off its cascode's level means the sink is not where the
* circuit runs it, so no ratio is printed.
let unit_ua = 1e6*unit_mean
if (unit_ua lt 0.8) or (unit_ua gt 1.2) or (abs(half_drain_v - unit_drain_v) gt 0.05)
  echo "error: operating point: unit $&unit_ua uA, drains $&unit_drain_v V and $&half_drain_v V"
  quit 1
end
.endc
.end

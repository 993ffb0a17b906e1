calla-sink ratio bench
* ------------------------------------------------------------------
* ratio.sp  unit-to-reference current ratio of the sink array
* ------------------------------------------------------------------
.param vdd=1.8
.include ../spice/cancel_array.spice

* ---------------------------------------------------------------- supply and reference
vsupply  vdd  0    {vdd}
isink    vdd  vg   7u

* ---------------------------------------------------------------- drains at VCM
vd0      d0   0    0.80
vd1      d1   0    0.80
vd2      d2   0    0.80
vd3      d3   0    0.80
vd4      d4   0    0.80
vd5      d5   0    0.80
vd6      d6   0    0.80

xdut     vg d0 d1 d2 d3 d4 d5 d6 0  cancel_array

* ---------------------------------------------------------------- worst unit
.control
* A failed operating point stops the run. ngspice would otherwise fall
* back to a transient and take its end state, which need not be DC.
optran 1 1 1 0 10u 0
op
let unit = vector(7)
let unit[0] = -i(vd0)
let unit[1] = -i(vd1)
let unit[2] = -i(vd2)
let unit[3] = -i(vd3)
let unit[4] = -i(vd4)
let unit[5] = -i(vd5)
let unit[6] = -i(vd6)
let error_pct = 100 * vecmax(abs(unit / 1u - 1))
let vg_v = v(vg)
let vref_headroom_v = v(vdd) - v(vg)
echo "error_pct = $&error_pct"
echo "vg_v = $&vg_v"
echo "vref_headroom_v = $&vref_headroom_v"

* each unit, for the model's linearity table
let unit0_error_pct = 100 * (unit[0] / 1u - 1)
let unit1_error_pct = 100 * (unit[1] / 1u - 1)
let unit2_error_pct = 100 * (unit[2] / 1u - 1)
let unit3_error_pct = 100 * (unit[3] / 1u - 1)
let unit4_error_pct = 100 * (unit[4] / 1u - 1)
let unit5_error_pct = 100 * (unit[5] / 1u - 1)
let unit6_error_pct = 100 * (unit[6] / 1u - 1)
print unit0_error_pct unit1_error_pct unit2_error_pct unit3_error_pct unit4_error_pct unit5_error_pct unit6_error_pct
.endc
.end

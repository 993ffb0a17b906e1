calla-sink model array bench
* ------------------------------------------------------------------
* model_array.sp  unit currents and noise of the sink array
* ------------------------------------------------------------------
* The drains are held at VCM. Noise is sensed in unit 0 alone and in
* all seven together, so the model can part the noise that grows with
* the number of units from the gate-line noise that grows with its square.
* The half unit sits on the same gate line, as in the core.
.param vdd=1.8
.include ../spice/cancel_array.spice
.include ../spice/half_unit.spice

* ---------------------------------------------------------------- supply and reference
vsupply  vdd  0    {vdd}
isink    vdd  vg   dc 7u ac 1

* ---------------------------------------------------------------- drains at VCM
vd0      d0   0    0.80
vd1      d1   0    0.80
vd2      d2   0    0.80
vd3      d3   0    0.80
vd4      d4   0    0.80
vd5      d5   0    0.80
vd6      d6   0    0.80
vdh      dh   0    0.80

xdut     vg d0 d1 d2 d3 d4 d5 d6 0  cancel_array
xhalf    vg dh 0                    half_unit

* ---------------------------------------------------------------- current sense, 1 V per A
bone     one  0    v = -i(vd0)
ball     all  0    v = -i(vd0)-i(vd1)-i(vd2)-i(vd3)-i(vd4)-i(vd5)-i(vd6)

.control
* A failed operating point stops the run. ngspice would otherwise fall
* back to a transient and take its end state, which need not be DC.
optran 1 1 1 0 10u 0
set num_threads=1
set filetype=ascii
op
let unit0_a = -i(vd0)
let unit1_a = -i(vd1)
let unit2_a = -i(vd2)
let unit3_a = -i(vd3)
let unit4_a = -i(vd4)
let unit5_a = -i(vd5)
let unit6_a = -i(vd6)
let half_a = -i(vdh)
let vg_v = v(vg)
print unit0_a unit1_a unit2_a unit3_a unit4_a unit5_a unit6_a half_a vg_v

noise v(one) isink dec 40 0.5 40k 1
setplot noise1
write model_array_one.raw
noise v(all) isink dec 40 0.5 40k 1
setplot noise3
write model_array_all.raw
.endc
.end

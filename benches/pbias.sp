calla-sink bias mirror bench
* ------------------------------------------------------------------
* pbias.sp  pbias copy into one op-amp source finger
* ------------------------------------------------------------------
.param vdd=1.8
.include ../spice/bias_mirror.spice

* ---------------------------------------------------------------- host side
* IBIAS as the whole-circuit benches have it, read by its own meter
vsupply  vdd      0          {vdd}
vvss     vss      0          0
bibias   vdd      ibias_host i = 2u*tanh(max(v(vdd,ibias_host),0)/0.05)
ribias   vdd      ibias_host 100meg
vibias   ibias_host ibias    0

xbias    ibias pbias ncas vdd vss       bias_mirror

* ---------------------------------------------------------------- op-amp finger
* One 8/2 finger of xp_tail and xp_source, its drain at OUT's rest
xp_copy  drain  pbias  vdd  vdd  sky130_fd_pr__pfet_01v8  w=8  l=2  nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
vdrain   drain  0      0.8

.control
* A failed operating point stops the run. ngspice would otherwise fall
* back to a transient and take its end state, which need not be DC.
optran 1 1 1 0 10u 0
op
let ibias_ua = i(vibias)*1e6
let copy_ua = i(vdrain)*1e6
let copy_ratio = copy_ua/ibias_ua
let vsg_pbias = v(vdd) - v(pbias)
echo "ibias_ua = $&ibias_ua"
echo "copy_ua = $&copy_ua"
echo "copy_ratio = $&copy_ratio"
echo "vsg_pbias = $&vsg_pbias"

* the same finger at the tail device's VSD of 0.231 V at tt
let drain_tail = v(vdd) - 0.231
alter vdrain dc = $&drain_tail
op
let copy_ratio_tail = i(vdrain)/i(vibias)
echo "copy_ratio_tail = $&copy_ratio_tail"
.endc
.end

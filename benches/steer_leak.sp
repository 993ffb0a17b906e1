calla-sink steering leakage bench
* ------------------------------------------------------------------
* steer_leak.sp  leakage into IN with every unit on DUMP
* ------------------------------------------------------------------
.param vdd=1.8
.include ../spice/cancel_array.spice
.include ../spice/half_unit.spice
.include ../spice/cancel_steer.spice

* ---------------------------------------------------------------- supplies
* DUMP is tied to VDD, as in the top cell, through the meter of the
* dumped current
vsupply  vdd   0     {vdd}
vvss     vss   0     0
vdump    vdd   dump  0

* ---------------------------------------------------------------- ISINK
* the host's 7 uA into the gate line, as the whole-circuit benches have it
bisink   vdd         isink_host  i = 7u*tanh(max(v(vdd,isink_host),0)/0.05)
risink   vdd         isink_host  1g
visink   isink_host  vg          0

* ---------------------------------------------------------------- sink
xarray   vg d0 d1 d2 d3 d4 d5 d6 vss                             cancel_array
xhalf    vg d7 vss                                               half_unit
xsteer   d0 d1 d2 d3 d4 d5 d6 d7 in dump sel0 sel1 sel2 half vg vdd vss  cancel_steer

* ---------------------------------------------------------------- select pins
* every unit on DUMP: VDD-referred logic levels, all low, through 1 kOhm
esel0    sel0_drv  vss  vdd  vss  0
esel1    sel1_drv  vss  vdd  vss  0
esel2    sel2_drv  vss  vdd  vss  0
ehalf    half_drv  vss  vdd  vss  0
rsel0    sel0_drv  sel0  1k
rsel1    sel1_drv  sel1  1k
rsel2    sel2_drv  sel2  1k
rhalf    half_drv  half  1k

* ---------------------------------------------------------------- IN at VCM
* The current of this source is the leakage, positive into IN.
vin      in  0  0.8

* ---------------------------------------------------------------- replica
* A unit cell under a cascode whose drain is on VDD: its source sits
* where every cascode should hold its unit drain.
xunit_replica  d_replica  vg  vss  cancel_array_cell
xcas_replica   vdd  vg  d_replica  vss  sky130_fd_pr__nfet_01v8_lvt  w=20  l=1  ad=5.8  as=5.8  pd=40.58  ps=40.58

* ngspice puts gmin across every junction, which with its default of
* 1e-12 S adds 0.8 pA for each of the eight junctions on IN at VCM, far
* above their leakage. 1e-15 S leaves 0.8 fA each.
.option gmin=1e-15

.control
* A failed operating point stops the run. ngspice would otherwise fall
* back to a transient and take its end state, which need not be DC.
optran 1 1 1 0 10u 0
set num_threads=1
op

let in_signed_pa = i(vin)*1e12
let in_pa = abs(in_signed_pa)
let unit_drain_v = v(d3)
let replica_v = v(d_replica)
let dump_ua = i(vdump)*1e6

* operating point: every drain held by its cascode, every unit's
* current (7 units and the half unit) dumped
let offsets = vector(8)*0
let offsets[0] = abs(v(d0) - replica_v)
let offsets[1] = abs(v(d1) - replica_v)
let offsets[2] = abs(v(d2) - replica_v)
let offsets[3] = abs(v(d3) - replica_v)
let offsets[4] = abs(v(d4) - replica_v)
let offsets[5] = abs(v(d5) - replica_v)
let offsets[6] = abs(v(d6) - replica_v)
let offsets[7] = abs(v(d7) - replica_v)
let drain_offset_mv = vecmax(offsets)*1000

echo "in_signed_pa = $&in_signed_pa"
echo "unit_drain_v = $&unit_drain_v"
echo "replica_v = $&replica_v"
echo "drain_offset_mv = $&drain_offset_mv"
echo "dump_ua = $&dump_ua"
if (drain_offset_mv gt 100) or (abs(dump_ua - 7.5) gt 0.375)
  echo "error: operating point off, a unit drain $&drain_offset_mv mV from the replica and $&dump_ua uA dumped"
else
  echo "in_pa = $&in_pa"
end
.endc
.end

* ------------------------------------------------------------------
* cancel_steer.spice  unit steering between IN and DUMP
* ------------------------------------------------------------------

.subckt cancel_steer d0 d1 d2 d3 d4 d5 d6 d7 in dump sel0 sel1 sel2 half
+ vg vdd vss

* ---------------------------------------------------------------- cascodes
* One per unit, gate on the gate line VG, so the unit drain sits at
* VG - VGS whichever way the unit is steered and however VDD moves the
* switches. Without it the IN-side switch's on-resistance, set by VDD,
* moved the unit drain by 0.22 V/V. Low-Vt at ID/W 0.05 uA/um (weak
* inversion) leaves the unit 0.14 V and the cascode 0.19 V at ss_cold,
* and lifts the unit's output resistance from 0.15 to about 3 GOhm.
xcas0     sw0         vg          d0          vss  sky130_fd_pr__nfet_01v8_lvt w=20   l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
xcas1     sw1         vg          d1          vss  sky130_fd_pr__nfet_01v8_lvt w=20   l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
xcas2     sw2         vg          d2          vss  sky130_fd_pr__nfet_01v8_lvt w=20   l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
xcas3     sw3         vg          d3          vss  sky130_fd_pr__nfet_01v8_lvt w=20   l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
xcas4     sw4         vg          d4          vss  sky130_fd_pr__nfet_01v8_lvt w=20   l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
xcas5     sw5         vg          d5          vss  sky130_fd_pr__nfet_01v8_lvt w=20   l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
xcas6     sw6         vg          d6          vss  sky130_fd_pr__nfet_01v8_lvt w=20   l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
xcas7     sw7         vg          d7          vss  sky130_fd_pr__nfet_01v8_lvt w=20   l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58

* ---------------------------------------------------------------- IN-side switches
* L = 1 um keeps subthreshold leakage into IN negligible at ff_hot. Kept
* small, because each gate on VDD couples the supply into IN through its
* own channel capacitance.
* Drawn in pairs that share one IN strip (0.29 x 1 um, 2.58 um around
* with both gate edges), so each switch carries half of it on IN: ad 0.145,
* pd 1.29. The sw side keeps a strip of its own.
xin0      in          in_gate0    sw0         vss  sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.145 as=0.29  pd=1.29  ps=2.58
xin1      in          in_gate1    sw1         vss  sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.145 as=0.29  pd=1.29  ps=2.58
xin2      in          in_gate1    sw2         vss  sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.145 as=0.29  pd=1.29  ps=2.58
xin3      in          in_gate2    sw3         vss  sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.145 as=0.29  pd=1.29  ps=2.58
xin4      in          in_gate2    sw4         vss  sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.145 as=0.29  pd=1.29  ps=2.58
xin5      in          in_gate2    sw5         vss  sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.145 as=0.29  pd=1.29  ps=2.58
xin6      in          in_gate2    sw6         vss  sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.145 as=0.29  pd=1.29  ps=2.58
xin7      in          in_gate7    sw7         vss  sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.145 as=0.29  pd=1.29  ps=2.58

* ---------------------------------------------------------------- DUMP-side switches
* Source follower from VDD when on, so the cascode drain sits near VDD - VGS
xdump0    dump        dump_gate0  sw0         vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xdump1    dump        dump_gate1  sw1         vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xdump2    dump        dump_gate1  sw2         vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xdump3    dump        dump_gate2  sw3         vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xdump4    dump        dump_gate2  sw4         vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xdump5    dump        dump_gate2  sw5         vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xdump6    dump        dump_gate2  sw6         vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xdump7    dump        dump_gate7  sw7         vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---------------------------------------------------------------- drivers
* Cross-coupled NAND pair for each select bit and for the half unit. A
* switch gate falls only after the other one has risen, so both switches
* of a unit overlap for one gate delay and the cascode drain never floats.

* bit 0
xinv0n    sel0_b      sel0        vss         vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xinv0p    sel0_b      sel0        vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xin0na    in_gate0    sel0_b      in_stack0   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xin0nb    in_stack0   dump_gate0  vss         vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xin0pa    in_gate0    sel0_b      vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xin0pb    in_gate0    dump_gate0  vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xdump0na  dump_gate0  sel0        dump_stack0 vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xdump0nb  dump_stack0 in_gate0    vss         vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xdump0pa  dump_gate0  sel0        vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xdump0pb  dump_gate0  in_gate0    vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26

* bit 1
xinv1n    sel1_b      sel1        vss         vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xinv1p    sel1_b      sel1        vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xin1na    in_gate1    sel1_b      in_stack1   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xin1nb    in_stack1   dump_gate1  vss         vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xin1pa    in_gate1    sel1_b      vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xin1pb    in_gate1    dump_gate1  vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xdump1na  dump_gate1  sel1        dump_stack1 vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xdump1nb  dump_stack1 in_gate1    vss         vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xdump1pa  dump_gate1  sel1        vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xdump1pb  dump_gate1  in_gate1    vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26

* bit 2
xinv2n    sel2_b      sel2        vss         vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xinv2p    sel2_b      sel2        vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xin2na    in_gate2    sel2_b      in_stack2   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xin2nb    in_stack2   dump_gate2  vss         vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xin2pa    in_gate2    sel2_b      vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xin2pb    in_gate2    dump_gate2  vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xdump2na  dump_gate2  sel2        dump_stack2 vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xdump2nb  dump_stack2 in_gate2    vss         vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xdump2pa  dump_gate2  sel2        vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xdump2pb  dump_gate2  in_gate2    vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26

* half unit
xinv7n    half_b      half        vss         vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xinv7p    half_b      half        vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xin7na    in_gate7    half_b      in_stack7   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xin7nb    in_stack7   dump_gate7  vss         vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xin7pa    in_gate7    half_b      vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xin7pb    in_gate7    dump_gate7  vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xdump7na  dump_gate7  half        dump_stack7 vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xdump7nb  dump_stack7 in_gate7    vss         vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xdump7pa  dump_gate7  half        vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xdump7pb  dump_gate7  in_gate7    vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26

.ends cancel_steer

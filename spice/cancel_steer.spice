* ------------------------------------------------------------------
* cancel_steer.spice  unit steering between IN and DUMP
* ------------------------------------------------------------------

.subckt cancel_steer d0 d1 d2 d3 d4 d5 d6 in dump sel0 sel1 sel2 vdd vss

* ---------------------------------------------------------------- IN-side switches
* L = 1 um keeps subthreshold leakage into IN negligible at ff_hot, and
* seven of them add well under 0.1 pF to IN. ID/W 1 uA/um, moderate inversion.
xin0    in    in_gate0    d0  vss  sky130_fd_pr__nfet_01v8  w=1  l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xin1    in    in_gate1    d1  vss  sky130_fd_pr__nfet_01v8  w=1  l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xin2    in    in_gate1    d2  vss  sky130_fd_pr__nfet_01v8  w=1  l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xin3    in    in_gate2    d3  vss  sky130_fd_pr__nfet_01v8  w=1  l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xin4    in    in_gate2    d4  vss  sky130_fd_pr__nfet_01v8  w=1  l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xin5    in    in_gate2    d5  vss  sky130_fd_pr__nfet_01v8  w=1  l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xin6    in    in_gate2    d6  vss  sky130_fd_pr__nfet_01v8  w=1  l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---------------------------------------------------------------- DUMP-side switches
* Source follower from VDD when on, so the unit drain sits near VDD - VGS.
* Short L keeps that drain above VR + Vdsat at ss_cold.
xdump0  dump  dump_gate0  d0  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xdump1  dump  dump_gate1  d1  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xdump2  dump  dump_gate1  d2  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xdump3  dump  dump_gate2  d3  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xdump4  dump  dump_gate2  d4  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xdump5  dump  dump_gate2  d5  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xdump6  dump  dump_gate2  d6  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---------------------------------------------------------------- drivers
* Cross-coupled NAND pair for each select bit. A switch gate falls only
* after the other one has risen, so both switches of a unit overlap for
* one gate delay and the unit drain never floats.

* bit 0
xinv0n    sel0_b      sel0        vss        vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xinv0p    sel0_b      sel0        vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xin0na    in_gate0    sel0_b      in_stack0  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xin0nb    in_stack0   dump_gate0  vss        vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xin0pa    in_gate0    sel0_b      vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xin0pb    in_gate0    dump_gate0  vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xdump0na  dump_gate0  sel0        dump_stack0 vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xdump0nb  dump_stack0 in_gate0    vss        vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xdump0pa  dump_gate0  sel0        vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xdump0pb  dump_gate0  in_gate0    vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26

* bit 1
xinv1n    sel1_b      sel1        vss        vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xinv1p    sel1_b      sel1        vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xin1na    in_gate1    sel1_b      in_stack1  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xin1nb    in_stack1   dump_gate1  vss        vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xin1pa    in_gate1    sel1_b      vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xin1pb    in_gate1    dump_gate1  vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xdump1na  dump_gate1  sel1        dump_stack1 vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xdump1nb  dump_stack1 in_gate1    vss        vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xdump1pa  dump_gate1  sel1        vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xdump1pb  dump_gate1  in_gate1    vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26

* bit 2
xinv2n    sel2_b      sel2        vss        vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xinv2p    sel2_b      sel2        vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xin2na    in_gate2    sel2_b      in_stack2  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xin2nb    in_stack2   dump_gate2  vss        vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xin2pa    in_gate2    sel2_b      vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xin2pb    in_gate2    dump_gate2  vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xdump2na  dump_gate2  sel2        dump_stack2 vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xdump2nb  dump_stack2 in_gate2    vss        vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xdump2pa  dump_gate2  sel2        vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xdump2pb  dump_gate2  in_gate2    vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26

* ---------------------------------------------------------------- wire estimates
cw_in          in          vss  20f
cw_in_gate1    in_gate1    vss  5f
cw_in_gate2    in_gate2    vss  10f
cw_dump_gate1  dump_gate1  vss  5f
cw_dump_gate2  dump_gate2  vss  10f

.ends cancel_steer

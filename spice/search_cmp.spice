* ------------------------------------------------------------------
* search_cmp.spice  strobed comparator of OUT against VCM
* ------------------------------------------------------------------

.subckt search_cmp out ref strobe q vdd vss

* ---------------------------------------------------------------- strobe inverter
* L = 0.5 um, because this inverter leaks through its NMOS for hours in normal mode
xinv_n      strobe_b   strobe     vss        vss   sky130_fd_pr__nfet_01v8      w=0.84  l=0.5  ad=0.244  as=0.244  pd=2.26   ps=2.26
xinv_p      strobe_b   strobe     vdd        vdd   sky130_fd_pr__pfet_01v8      w=1.68  l=0.5  ad=0.487  as=0.487  pd=3.94   ps=3.94

* ---------------------------------------------------------------- tail switch
* Long and narrow, so it limits the pair to about 3 uA and the tail takes
* some 35 ns to rise. A faster tail kicks OUT through the pair's gates,
* and OUT holds that charge longer than VCM does, which moves the trip
* point by several mV and makes it depend on the previous decision.
xtail       tail       strobe_b   vdd        vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=4    ad=0.122  as=0.122  pd=1.42   ps=1.42

* ---------------------------------------------------------------- input pair
* n-well tied to the common source, so VSG has no body effect at ss_cold
* gm/ID near 16 at 1.4 uA each, 48 um2 each for an offset sigma near 2 mV
xin_out     drain_out  out        tail       tail  sky130_fd_pr__pfet_01v8_lvt  w=24    l=2    nf=4  ad=6.96   as=6.96   pd=50.32  ps=50.32
xin_ref     drain_ref  ref        tail       tail  sky130_fd_pr__pfet_01v8_lvt  w=24    l=2    nf=4  ad=6.96   as=6.96   pd=50.32  ps=50.32

* ---------------------------------------------------------------- regenerating latch
* Low-Vt PMOS, because its source rises only to the tail and its gate starts at 0 V
xlatch_p_out  latch_out  latch_ref  drain_out  vdd   sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
xlatch_p_ref  latch_ref  latch_out  drain_ref  vdd   sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
* gm/ID near 20 at the hand-over, 1 um2 each, divided by the pair's gain at the input
xlatch_n_out  latch_out  latch_ref  vss        vss   sky130_fd_pr__nfet_01v8      w=2     l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
xlatch_n_ref  latch_ref  latch_out  vss        vss   sky130_fd_pr__nfet_01v8      w=2     l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58

* ---------------------------------------------------------------- reset
* minimum size for least kickback, on only while strobe is low
xclear_drain_out  drain_out  strobe_b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xclear_drain_ref  drain_ref  strobe_b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xclear_latch_out  latch_out  strobe_b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xclear_latch_ref  latch_ref  strobe_b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

* ---------------------------------------------------------------- latch buffers
* Equal loads on both latch nodes whatever the held decision, so the
* previous decision sets no offset.
xset_n      set_b      latch_out  vss        vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42   ps=1.42
xset_p      set_b      latch_out  vdd        vdd   sky130_fd_pr__pfet_01v8      w=0.84  l=0.5  ad=0.244  as=0.244  pd=2.26   ps=2.26
xreset_n    reset_b    latch_ref  vss        vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42   ps=1.42
xreset_p    reset_b    latch_ref  vdd        vdd   sky130_fd_pr__pfet_01v8      w=0.84  l=0.5  ad=0.244  as=0.244  pd=2.26   ps=2.26

* ---------------------------------------------------------------- SR latch
* Cross-coupled NAND pair. Both latch nodes are low while strobe is low,
* so set_b and reset_b are high, and strobe, a third input of the gate
* that drives q_b, holds q_b high and q low. The latch has one state at
* DC, and q keeps a decision only while strobe is high. Strobe drives the
* foot of q_b's stack, so that reset_b meets the same stack position as
* set_b and the two latch nodes keep equal loads.
xq_na       q          set_b      q_stack    vss   sky130_fd_pr__nfet_01v8      w=0.84  l=0.5  ad=0.244  as=0.244  pd=2.26   ps=2.26
xq_nb       q_stack    q_b        vss        vss   sky130_fd_pr__nfet_01v8      w=0.84  l=0.5  ad=0.244  as=0.244  pd=2.26   ps=2.26
xq_pa       q          set_b      vdd        vdd   sky130_fd_pr__pfet_01v8      w=0.84  l=0.5  ad=0.244  as=0.244  pd=2.26   ps=2.26
xq_pb       q          q_b        vdd        vdd   sky130_fd_pr__pfet_01v8      w=0.84  l=0.5  ad=0.244  as=0.244  pd=2.26   ps=2.26
xq_b_na     q_b        reset_b    q_b_stack  vss   sky130_fd_pr__nfet_01v8      w=0.84  l=0.5  ad=0.244  as=0.244  pd=2.26   ps=2.26
xq_b_nb     q_b_stack  q          q_b_foot   vss   sky130_fd_pr__nfet_01v8      w=0.84  l=0.5  ad=0.244  as=0.244  pd=2.26   ps=2.26
xq_b_nc     q_b_foot   strobe     vss        vss   sky130_fd_pr__nfet_01v8      w=0.84  l=0.5  ad=0.244  as=0.244  pd=2.26   ps=2.26
xq_b_pa     q_b        reset_b    vdd        vdd   sky130_fd_pr__pfet_01v8      w=0.84  l=0.5  ad=0.244  as=0.244  pd=2.26   ps=2.26
xq_b_pb     q_b        q          vdd        vdd   sky130_fd_pr__pfet_01v8      w=0.84  l=0.5  ad=0.244  as=0.244  pd=2.26   ps=2.26
xq_b_pc     q_b        strobe     vdd        vdd   sky130_fd_pr__pfet_01v8      w=0.84  l=0.5  ad=0.244  as=0.244  pd=2.26   ps=2.26

.ends search_cmp

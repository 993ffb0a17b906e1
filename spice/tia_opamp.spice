* ------------------------------------------------------------------
* tia_opamp.spice  two-stage Miller op-amp for the TIA
* ------------------------------------------------------------------

.subckt tia_opamp inp inn out pbias vdd vss

* ------------------------------------------------------------------
* Tail, 20 uA
* ------------------------------------------------------------------
* ten 8/2 fingers of the pbias diode, gm/ID 13, VDSAT near 0.12 V
xp_tail     tail     pbias  vdd      vdd   sky130_fd_pr__pfet_01v8      w=80   l=2  nf=10  ad=23.2  as=23.2  pd=165.8  ps=165.8

* ------------------------------------------------------------------
* Input pair, 10 uA each
* ------------------------------------------------------------------
* n-well tied to the common source to keep VSG low at ss_cold
* gm/ID 15, ID/W 0.077 uA/um, 260 um2 each for flicker
xp_inp      first    inp    tail     tail  sky130_fd_pr__pfet_01v8_lvt  w=130  l=2  nf=10  ad=37.7  as=37.7  pd=265.8  ps=265.8
xp_inn      mirror   inn    tail     tail  sky130_fd_pr__pfet_01v8_lvt  w=130  l=2  nf=10  ad=37.7  as=37.7  pd=265.8  ps=265.8

* ------------------------------------------------------------------
* Mirror load
* ------------------------------------------------------------------
* gm/ID 5.6 at L=12, so its flicker and gm stay small against the pair.
* A longer or narrower load lifts the mirror node and puts xp_inn in
* triode at ff_hot, where the pair needs only 0.35 V.
xn_mirror   mirror   mirror vss      vss   sky130_fd_pr__nfet_01v8      w=9    l=12 nf=1   ad=2.61  as=2.61  pd=18.58  ps=18.58
xn_load     first    mirror vss      vss   sky130_fd_pr__nfet_01v8      w=9    l=12 nf=1   ad=2.61  as=2.61  pd=18.58  ps=18.58

* ------------------------------------------------------------------
* Second stage, 50 uA
* ------------------------------------------------------------------
* gm/ID 10 at L=4, VGS close to the mirror's, gm near 0.5 mS
xn_gain     out      first  vss      vss   sky130_fd_pr__nfet_01v8      w=40   l=4  nf=4   ad=11.6  as=11.6  pd=82.32  ps=82.32
* 24 fingers of the pbias diode
xp_source   out      pbias  vdd      vdd   sky130_fd_pr__pfet_01v8      w=192  l=2  nf=24  ad=55.68 as=55.68 pd=397.92 ps=397.92

* ------------------------------------------------------------------
* Miller compensation
* ------------------------------------------------------------------
* 3 pF puts the TIA loop crossing near 1.8 MHz
xc_miller   first    zero         sky130_fd_pr__cap_mim_m3_1    w=38.6  l=38.6
* about 10 kOhm, moves the right-half-plane zero into the left half plane
xr_null     out      zero   vss   sky130_fd_pr__res_high_po     w=0.69  l=20

.ends tia_opamp

* ------------------------------------------------------------------
* test_mux.spice  test injection T-switch and pad switch
* ------------------------------------------------------------------

.subckt test_mux inject in out tpad vcm tser tshunt tout vdd vss

* ---------------------------------------------------------------- T-switch
* Low-Vt transmission gates are used because at VCM, with body effect, the
* standard devices are barely on at ss_cold (VGS 0.91 V, VTH near 0.9 V).

* S1, tester side
xs1n  inject  tser     middle  vss  sky130_fd_pr__nfet_01v8_lvt  w=8  l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58  $ ID/W 130 uA/um at VGS 1.0, 0.4 kOhm at ss_cold
xs1p  inject  tser_b   middle  vdd  sky130_fd_pr__pfet_01v8_lvt  w=8  l=0.35  ad=2.32  as=2.32  pd=16.58  ps=16.58  $ ID/W 17 uA/um at VSG 0.8

* S2, input side
* Two fingers, as drawn, with IN on the strip they share, which about halves
* IN's junction. Each finger is its own instance, since the models are binned
* by finger width, and its ad, as, pd and ps are its share of the drawn strips
* as Magic extracts them.
xs2n1 in      tser     middle  vss  sky130_fd_pr__nfet_01v8_lvt  w=2.5  l=0.15  ad=0.4125  as=0.775  pd=2.83  ps=5.62  $ S2 as drawn 0.87 kOhm at ss_cold
xs2n2 in      tser     middle  vss  sky130_fd_pr__nfet_01v8_lvt  w=2.5  l=0.15  ad=0.4125  as=0.775  pd=2.83  ps=5.62
xs2p1 in      tser_b   middle  vdd  sky130_fd_pr__pfet_01v8_lvt  w=2.5  l=0.35  ad=0.3625  as=0.725  pd=2.79  ps=5.58
xs2p2 in      tser_b   middle  vdd  sky130_fd_pr__pfet_01v8_lvt  w=2.5  l=0.35  ad=0.3625  as=0.725  pd=2.79  ps=5.58

* S3, shunt to VCM
xs3n  middle  tshunt   vcm     vss  sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ only holds off-leakage of S1
xs3p  middle  tshunt_b vcm     vdd  sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.35  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ only holds off-leakage of S1

* ---------------------------------------------------------------- pad switch
xtn   out     tout     padside vss  sky130_fd_pr__nfet_01v8_lvt  w=8  l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58  $ ID/W 130 uA/um at VGS 1.0, 1.1 kOhm at ss_cold
xtp   out     tout_b   padside vdd  sky130_fd_pr__pfet_01v8_lvt  w=8  l=0.35  ad=2.32  as=2.32  pd=16.58  ps=16.58  $ ID/W 17 uA/um at VSG 0.8

* Isolation resistor of 6.5 kOhm, so the op-amp sees mostly a resistance and
* not the 100 pF tester load. It costs under 0.1% of the ratio in the 10 MOhm.
xriso padside tpad    vss  sky130_fd_pr__res_high_po  w=0.69  l=12.7

* ---------------------------------------------------------------- drivers
xitsn  tser_b    tser    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum, gate load only
xitsp  tser_b    tser    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ twice the NMOS for balance
xithn  tshunt_b  tshunt  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xithp  tshunt_b  tshunt  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xiton  tout_b    tout    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xitop  tout_b    tout    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26

.ends test_mux

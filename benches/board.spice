* ------------------------------------------------------------------
* board.spice  bench board around the front end
* ------------------------------------------------------------------
* Needs .param cancel, residual and testmode from the deck. The deck
* places the DUT, the photocurrent and the supply source.

.include ../spice/calla_sink.spice

* ---------------------------------------------------------------- code
.param bit0     = {cancel - 2*floor(cancel/2)}
.param bit1     = {floor(cancel/2) - 2*floor(cancel/4)}
.param bit2     = {floor(cancel/4)}
.param iph_dc   = {(cancel+residual)*1u}
.param rf_nom   = 200k
.param out_rest = {0.8-residual*1u*rf_nom}

* ---------------------------------------------------------------- references
vvss     vss      0      0
vvcm     vcm_src  0      0.8
rvcm     vcm_src  vcm    50

* ---------------------------------------------------------------- bench currents
* Bench sources lose their current below 0.1 V of headroom, as a real
* source does, so a supply ramp never drives a pin above VDD.
bisink   vdd      isink  i = 7u*tanh(max(v(vdd,isink),0)/0.05)
bibias   vdd      ibias  i = 2u*tanh(max(v(vdd,ibias),0)/0.05)

* ---------------------------------------------------------------- photodiode
cpd      in       vcm    30p
rpd      in       vcm    1g

* ---------------------------------------------------------------- loads
cload    out      vss    2p
ctester  tpad     vss    100p
rtester  tpad     vss    10meg

* ---------------------------------------------------------------- logic drivers
* Each pin is a VDD-referred logic level behind 1 kOhm, so a pin never
* sits above the supply during a ramp.
esel0    sel0_drv   vss  vdd  vss  {bit0*(1-testmode)}
esel1    sel1_drv   vss  vdd  vss  {bit1*(1-testmode)}
esel2    sel2_drv   vss  vdd  vss  {bit2*(1-testmode)}
etser    tser_drv   vss  vdd  vss  {testmode}
etshunt  tshunt_drv vss  vdd  vss  {1-testmode}
etout    tout_drv   vss  vdd  vss  {testmode}
rsel0    sel0_drv   sel0    1k
rsel1    sel1_drv   sel1    1k
rsel2    sel2_drv   sel2    1k
rtser    tser_drv   tser    1k
rtshunt  tshunt_drv tshunt  1k
rtout    tout_drv   tout    1k

* ---------------------------------------------------------------- tester source
vvtest   vtest_src  0    0.8
rvtest   vtest_src  vtest  50

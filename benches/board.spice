* ------------------------------------------------------------------
* board.spice  bench board with static logic pins
* ------------------------------------------------------------------
* Needs .param cancel, residual and testmode from the deck. The deck
* places the DUT, the photocurrent and the supply source.

.include host.spice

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

* search idle: strobe low, comparator read by an input buffer. The half
* unit is dumped unless the deck sets half_on = 1 after this file, as a
* search trial does.
.param half_on = 0
ehalf    half_drv   vss  vdd  vss  {half_on}
rhalf    half_drv   half    1k
rstrobe  strobe     vss     1k
xrx_cmp  cmp  vss vss vdd vdd  cmp_rx  sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------- tester source
vvtest   vtest_src  0    0.8
rvtest   vtest_src  vtest  50

* ------------------------------------------------------------------
* host_isink.spice  application circuit for the host's ISINK
* ------------------------------------------------------------------
* A degenerated pfet_01v8 source with a regulated cascode, from the
* kit's devices. The gain-boosting amplifier and the host's filtered
* bias are behavioural and noiseless, as stated in the datasheet.

.subckt host_isink vdd out vss
.param iref = 7u
.param boost_gain = 30
.param boost_pole = 1meg
.param rboost = 1meg
.param x_drop = 0.34
.param cascode_drop = 0.95

* ---------------------------------------------------------------- source
* 0.2 V of degeneration at 7 uA. The wide resistor keeps its mismatch
* against the replica's near 0.2 % of the current. The source device runs
* in weak inversion, so it saturates with about 0.1 V across it.
xrdeg    vdd      source   vss  sky130_fd_pr__res_high_po  w=2.85  l=248
xsource  x        g1       source   vdd  sky130_fd_pr__pfet_01v8      w=200 l=2  ad=58    as=58    pd=400.6 ps=400.6

* ---------------------------------------------------------------- regulated cascode
* Low-Vt, because its gate sits about 1.1 V below VDD at ss_cold
xcascode out      g2       x        vdd  sky130_fd_pr__pfet_01v8_lvt  w=20  l=1  ad=5.8   as=5.8   pd=40.6  ps=40.6

* Gain-boosting amplifier, behavioural: gain 30 from x to the cascode
* gate, referred to VDD as its pfet stage would be, one pole at 1 MHz,
* clipped at the rails
vxset    vdd      xset     {x_drop}
bboost   boost    0        v = max(min(v(vdd) - cascode_drop - boost_gain*(v(x) - v(xset)), v(vdd)), v(vss))
rpole    boost    g2       {rboost}  noisy=0
cpole    g2       vdd      {1/(2*3.14159265*boost_pole*rboost)}

* ---------------------------------------------------------------- host bias
* A replica leg sets the source's gate. Its own regulated cascode, a copy
* of the output's, holds the replica's source device at the output's
* drain level, so both see the same VSD, and the leg is diode-connected
* around both devices. Its reference current, like the bench currents,
* fades below 0.1 V of headroom, so no operating point can drive the
* replica's gate below ground. The host filters the replica's gate
* through a noiseless 1 MOhm into 10 uF, a pole at 0.016 Hz, and buffers
* it onto g1. A 1 TOhm filter would leave g1 held only by the device's
* gate leakage, and dynamic gmin stepping then fails at most points of a
* DC sweep. A
* power-up buffer drives the filter to the replica during the first 50 us
* of a transient, from the supply so that the replica is not loaded, and
* is off at every operating point and small-signal analysis.
biref    replica  vss      i = iref*tanh(max(v(replica, vss), 0)/0.05)
xrrep    vdd      rep_src  vss  sky130_fd_pr__res_high_po  w=2.85  l=248
xrep     rep_x    replica  rep_src  vdd  sky130_fd_pr__pfet_01v8      w=200 l=2  ad=58    as=58    pd=400.6 ps=400.6
xrepcas  replica  rep_cas  rep_x    vdd  sky130_fd_pr__pfet_01v8_lvt  w=20  l=1  ad=5.8   as=5.8   pd=40.6  ps=40.6
brepboost rep_boost 0      v = max(min(v(vdd) - cascode_drop - boost_gain*(v(rep_x) - v(xset)), v(vdd)), v(vss))
rreppole rep_boost rep_cas {rboost}  noisy=0
creppole rep_cas  vdd      {1/(2*3.14159265*boost_pole*rboost)}
rfilter  replica  filter   1meg  noisy=0
cfilter  filter   vdd      10u
efilter  g1       vdd      filter  vdd  1
bstart   vdd      filter   i = (time > 0 && time < 50u) ? 10*v(replica, filter) : 0

.ends host_isink

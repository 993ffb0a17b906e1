* ------------------------------------------------------------------
* host.spice  host, photodiode and loads around the front end
* ------------------------------------------------------------------
* Needs .param cancel and residual from the deck. The deck places the
* DUT, the photocurrent, the supply source, the logic pins and the tester.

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
* ISINK comes from the datasheet's application circuit, a regulated
* cascode of kit devices with its own noise, flicker and output
* resistance, on a supply branch of its own so that a deck can ripple
* the host and the IP apart. IBIAS reaches OUT only through the op-amp's
* bias, so it stays an ideal source with the output resistance that the
* datasheet asks of the host. Both lose their current below 0.1 V of
* headroom, as a real source does, so a supply ramp never drives a pin
* above VDD. visink_meter reads the host's whole ISINK current.
.include host_isink.spice
.param r_ibias_host = 100meg
vhost_supply  vdd_host  vdd  dc 0 ac 0
xisink_host   vdd_host  isink_host  vss  host_isink
visink_meter  isink_host  isink  0
bibias   vdd      ibias  i = 2u*tanh(max(v(vdd,ibias),0)/0.05)
ribias   vdd      ibias  {r_ibias_host}

* ---------------------------------------------------------------- photodiode
cpd      in       vcm    30p
rpd      in       vcm    1g

* ---------------------------------------------------------------- loads
cload    out      vss    2p
ctester  tpad     vss    100p
rtester  tpad     vss    10meg

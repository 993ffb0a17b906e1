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
* Bench sources lose their current below 0.1 V of headroom, as a real
* source does, so a supply ramp never drives a pin above VDD. Each has
* the output resistance to VDD that the datasheet asks of the host:
* ISINK reaches IN one to one at full code, so its resistance carries
* supply ripple straight into the input. IBIAS reaches OUT only through
* the op-amp's bias.
.param r_isink_host = 1g
.param r_ibias_host = 100meg
* visink_meter reads the host's whole ISINK current.
bisink   vdd      isink_host  i = 7u*tanh(max(v(vdd,isink_host),0)/0.05)
risink   vdd      isink_host  {r_isink_host}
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

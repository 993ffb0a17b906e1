* ------------------------------------------------------------------
* controller.spice  calla_ctrl in Icarus with host pins and buffers
* ------------------------------------------------------------------
* Needs .param vdd and bit0..bit2 (host.spice), the host's timing
* t_reset (rst_n released), t_enter and t_leave (test_req), t_kill (a
* second reset, 2 us long), t_enter2 and t_leave2 (a second test
* request), t_search and t_search_end (search), the level beat, the
* number of CLK cycles clk_cycles (0 runs CLK throughout), and a
* .model ctrl_rtl of kind d_cosim naming the compiled controller. Times
* must rise in that order within each pin; a pin not used in a run is
* given times past its end.

* ---------------------------------------------------------------- host pins
* CLK runs at 1 MHz unless the deck sets clk_mhz after this file. Its
* first rising edge is at 0.5 us whatever the rate, so host inputs at
* 0.2 us past a whole microsecond stay clear of an edge up to 2.5 MHz.
.param clk_mhz = 1
* Host outputs with 5 ns edges behind 1 kOhm and 0.2 pF of route, into
* kit input buffers. Inputs change mid-cycle, away from the rising edge.
vclk_src    clk_src     0  pulse(0 {vdd} 0.5u 5n 5n {0.5u/clk_mhz - 5n} {1u/clk_mhz} {clk_cycles})
vrst_src    rst_n_src   0  pwl(0 0 {t_reset} 0 {t_reset+5n} {vdd} {t_kill} {vdd} {t_kill+5n} 0
+                              {t_kill+2u} 0 {t_kill+2u+5n} {vdd})
vreq_src    req_src     0  pwl(0 0 {t_enter} 0 {t_enter+5n} {vdd} {t_leave} {vdd} {t_leave+5n} 0
+                              {t_enter2} 0 {t_enter2+5n} {vdd} {t_leave2} {vdd} {t_leave2+5n} 0)
vsearch_src search_src  0  pwl(0 0 {t_search} 0 {t_search+5n} {vdd} {t_search_end} {vdd}
+                              {t_search_end+5n} 0)
vbeat_src   beat_src    0  {beat*vdd}
vcode0_src  code0_src   0  {bit0*vdd}
vcode1_src  code1_src   0  {bit1*vdd}
vcode2_src  code2_src   0  {bit2*vdd}

rclk_host     clk_src     clk_pin     1k
rrst_host     rst_n_src   rst_n_pin   1k
rreq_host     req_src     req_pin     1k
rsearch_host  search_src  search_pin  1k
rbeat_host    beat_src    beat_pin    1k
rcode0_host   code0_src   code0_pin   1k
rcode1_host   code1_src   code1_pin   1k
rcode2_host   code2_src   code2_pin   1k
cclk_route    clk_pin     vss  0.2p
crst_route    rst_n_pin   vss  0.2p
creq_route    req_pin     vss  0.2p
csearch_route search_pin  vss  0.2p
cbeat_route   beat_pin    vss  0.2p
ccode0_route  code0_pin   vss  0.2p
ccode1_route  code1_pin   vss  0.2p
ccode2_route  code2_pin   vss  0.2p

xrx_clk     clk_pin     vss vss vdd vdd  clk_rx     sky130_fd_sc_hd__clkbuf_1
xrx_rst     rst_n_pin   vss vss vdd vdd  rst_n_rx   sky130_fd_sc_hd__buf_1
xrx_req     req_pin     vss vss vdd vdd  req_rx     sky130_fd_sc_hd__buf_1
xrx_search  search_pin  vss vss vdd vdd  search_rx  sky130_fd_sc_hd__buf_1
xrx_beat    beat_pin    vss vss vdd vdd  beat_rx    sky130_fd_sc_hd__buf_1
xrx_code0   code0_pin   vss vss vdd vdd  code0_rx   sky130_fd_sc_hd__buf_1
xrx_code1   code1_pin   vss vss vdd vdd  code1_rx   sky130_fd_sc_hd__buf_1
xrx_code2   code2_pin   vss vss vdd vdd  code2_rx   sky130_fd_sc_hd__buf_1

* comparator decision, from the front end's cmp pin
xrx_cmp     cmp         vss vss vdd vdd  cmp_rx     sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------- controller
aadc   [clk_rx rst_n_rx code2_rx code1_rx code0_rx req_rx search_rx beat_rx cmp_rx]
+      [clk_d rst_n_d code2_d code1_d code0_d req_d search_d beat_d cmp_d]          ctrl_in
actrl  [clk_d rst_n_d code2_d code1_d code0_d req_d search_d beat_d cmp_d]
+      [sel2_d sel1_d sel0_d tser_d tshunt_d tout_d test_on_d half_d strobe_d
+       busy_d valid_d found2_d found1_d found0_d]                                ctrl_rtl
adac   [sel2_d sel1_d sel0_d tser_d tshunt_d tout_d test_on_d half_d strobe_d
+       busy_d valid_d found2_d found1_d found0_d]
+      [sel2_q sel1_q sel0_q tser_q tshunt_q tout_q test_on half_q strobe_q
+       busy valid found2 found1 found0]                                          ctrl_out

.model ctrl_in  adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
.model ctrl_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* ---------------------------------------------------------------- output buffers
* No bridge drives an analog gate. Each such output passes a kit buffer,
* as the synthesised block's own output cell would. The host's status
* pins (test_on, busy, valid, found) are read at the bridge.
xbuf_sel0    sel0_q    vss vss vdd vdd  sel0    sky130_fd_sc_hd__buf_2
xbuf_sel1    sel1_q    vss vss vdd vdd  sel1    sky130_fd_sc_hd__buf_2
xbuf_sel2    sel2_q    vss vss vdd vdd  sel2    sky130_fd_sc_hd__buf_2
xbuf_tser    tser_q    vss vss vdd vdd  tser    sky130_fd_sc_hd__buf_2
xbuf_tshunt  tshunt_q  vss vss vdd vdd  tshunt  sky130_fd_sc_hd__buf_2
xbuf_tout    tout_q    vss vss vdd vdd  tout    sky130_fd_sc_hd__buf_2
xbuf_half    half_q    vss vss vdd vdd  half    sky130_fd_sc_hd__buf_2
xbuf_strobe  strobe_q  vss vss vdd vdd  strobe  sky130_fd_sc_hd__buf_2

cw_sel0    sel0    vss  20f  $ wire estimate
cw_sel1    sel1    vss  20f  $ wire estimate
cw_sel2    sel2    vss  20f  $ wire estimate
cw_tser    tser    vss  20f  $ wire estimate
cw_tshunt  tshunt  vss  20f  $ wire estimate
cw_tout    tout    vss  20f  $ wire estimate
cw_half    half    vss  20f  $ wire estimate
cw_strobe  strobe  vss  20f  $ wire estimate
cw_cmp     cmp     vss  20f  $ wire estimate

* ------------------------------------------------------------------
* tia_feedback.spice  TIA feedback resistor and capacitor
* ------------------------------------------------------------------

.subckt tia_feedback in out vss

* ------------------------------------------------------------------
* Rf, four shared 50 kOhm units
* ------------------------------------------------------------------
xr1  in     rf_1   vss  sky130_fd_pr__res_high_po  w=0.69  l=104.9
xr2  rf_1   rf_2   vss  sky130_fd_pr__res_high_po  w=0.69  l=104.9
xr3  rf_2   rf_3   vss  sky130_fd_pr__res_high_po  w=0.69  l=104.9
xr4  rf_3   out    vss  sky130_fd_pr__res_high_po  w=0.69  l=104.9

* ------------------------------------------------------------------
* Cf, about 10 pF
* ------------------------------------------------------------------
* 70.6 x 70.6 um gives 10.0 pF, so Rf*Cf sets 80 kHz at tt.
* Bottom plate (met3, c1) on out keeps its parasitic off the summing node.
xcf  in     out       sky130_fd_pr__cap_mim_m3_1  w=70.6  l=70.6

.ends tia_feedback

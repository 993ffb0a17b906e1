* ------------------------------------------------------------------
* tia_feedback.spice  feedback network and test injection resistor
* ------------------------------------------------------------------

.subckt tia_feedback in out vtest inject vss

* ------------------------------------------------------------------
* Rf, four shared 50 kOhm units
* ------------------------------------------------------------------
xr1      in     rf_1   vss  sky130_fd_pr__res_high_po  w=0.69  l=104.9
xr2      rf_1   rf_2   vss  sky130_fd_pr__res_high_po  w=0.69  l=104.9
xr3      rf_2   rf_3   vss  sky130_fd_pr__res_high_po  w=0.69  l=104.9
xr4      rf_3   out    vss  sky130_fd_pr__res_high_po  w=0.69  l=104.9

* ------------------------------------------------------------------
* Rinj, twenty units of the same kind
* ------------------------------------------------------------------
* Rf/Rinj = 4/20 is the test-mode gain. Both share one row and one
* centroid in the layout, so the ratio tracks over process and gradients.
xrinj1   vtest  rinj1  vss  sky130_fd_pr__res_high_po  w=0.69  l=104.9
xrinj2   rinj1  rinj2  vss  sky130_fd_pr__res_high_po  w=0.69  l=104.9
xrinj3   rinj2  rinj3  vss  sky130_fd_pr__res_high_po  w=0.69  l=104.9
xrinj4   rinj3  rinj4  vss  sky130_fd_pr__res_high_po  w=0.69  l=104.9
xrinj5   rinj4  rinj5  vss  sky130_fd_pr__res_high_po  w=0.69  l=104.9
xrinj6   rinj5  rinj6  vss  sky130_fd_pr__res_high_po  w=0.69  l=104.9
xrinj7   rinj6  rinj7  vss  sky130_fd_pr__res_high_po  w=0.69  l=104.9
xrinj8   rinj7  rinj8  vss  sky130_fd_pr__res_high_po  w=0.69  l=104.9
xrinj9   rinj8  rinj9  vss  sky130_fd_pr__res_high_po  w=0.69  l=104.9
xrinj10  rinj9  rinj10 vss  sky130_fd_pr__res_high_po  w=0.69  l=104.9
xrinj11  rinj10 rinj11 vss  sky130_fd_pr__res_high_po  w=0.69  l=104.9
xrinj12  rinj11 rinj12 vss  sky130_fd_pr__res_high_po  w=0.69  l=104.9
xrinj13  rinj12 rinj13 vss  sky130_fd_pr__res_high_po  w=0.69  l=104.9
xrinj14  rinj13 rinj14 vss  sky130_fd_pr__res_high_po  w=0.69  l=104.9
xrinj15  rinj14 rinj15 vss  sky130_fd_pr__res_high_po  w=0.69  l=104.9
xrinj16  rinj15 rinj16 vss  sky130_fd_pr__res_high_po  w=0.69  l=104.9
xrinj17  rinj16 rinj17 vss  sky130_fd_pr__res_high_po  w=0.69  l=104.9
xrinj18  rinj17 rinj18 vss  sky130_fd_pr__res_high_po  w=0.69  l=104.9
xrinj19  rinj18 rinj19 vss  sky130_fd_pr__res_high_po  w=0.69  l=104.9
xrinj20  rinj19 inject vss  sky130_fd_pr__res_high_po  w=0.69  l=104.9

* ------------------------------------------------------------------
* Cf, about 10 pF
* ------------------------------------------------------------------
* 70.6 x 70.6 um gives 10.0 pF, so Rf*Cf sets 80 kHz at tt.
* Bottom plate (met3, c1) on out keeps its parasitic off the summing node.
xcf      in     out       sky130_fd_pr__cap_mim_m3_1  w=70.6  l=70.6

.ends tia_feedback

* ------------------------------------------------------------------
* half_unit.spice  half-current unit for the search threshold
* ------------------------------------------------------------------

.subckt half_unit vg d vss

* the unit's own device, so the half tracks it over corners and temperature
xm    d      vg     source  vss  sky130_fd_pr__nfet_01v8    w=20    l=8      ad=5.8  as=5.8  pd=40.58  ps=40.58

* Seventeen unit segments, not sixteen. VGS falls by about 35 mV between
* 1 and 0.5 uA, so sixteen give 0.53 of a unit; seventeen give 0.50 at tt
* and 0.496 to 0.508 over the corners.
xr1   source rss1   vss     sky130_fd_pr__res_high_po  w=0.69  l=104.9
xr2   rss1   rss2   vss     sky130_fd_pr__res_high_po  w=0.69  l=104.9
xr3   rss2   rss3   vss     sky130_fd_pr__res_high_po  w=0.69  l=104.9
xr4   rss3   rss4   vss     sky130_fd_pr__res_high_po  w=0.69  l=104.9
xr5   rss4   rss5   vss     sky130_fd_pr__res_high_po  w=0.69  l=104.9
xr6   rss5   rss6   vss     sky130_fd_pr__res_high_po  w=0.69  l=104.9
xr7   rss6   rss7   vss     sky130_fd_pr__res_high_po  w=0.69  l=104.9
xr8   rss7   rss8   vss     sky130_fd_pr__res_high_po  w=0.69  l=104.9
xr9   rss8   rss9   vss     sky130_fd_pr__res_high_po  w=0.69  l=104.9
xr10  rss9   rss10  vss     sky130_fd_pr__res_high_po  w=0.69  l=104.9
xr11  rss10  rss11  vss     sky130_fd_pr__res_high_po  w=0.69  l=104.9
xr12  rss11  rss12  vss     sky130_fd_pr__res_high_po  w=0.69  l=104.9
xr13  rss12  rss13  vss     sky130_fd_pr__res_high_po  w=0.69  l=104.9
xr14  rss13  rss14  vss     sky130_fd_pr__res_high_po  w=0.69  l=104.9
xr15  rss14  rss15  vss     sky130_fd_pr__res_high_po  w=0.69  l=104.9
xr16  rss15  rss16  vss     sky130_fd_pr__res_high_po  w=0.69  l=104.9
xr17  rss16  vss    vss     sky130_fd_pr__res_high_po  w=0.69  l=104.9

.ends half_unit

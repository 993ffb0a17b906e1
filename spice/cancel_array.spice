* ------------------------------------------------------------------
* cancel_array.spice  degenerated sink units and reference leg
* ------------------------------------------------------------------

* ---------------------------------------------------------------- cell
.subckt cancel_array_cell d g vss

* 160 um2 against flicker, ID/W 0.05 uA/um at 1 uA, gm/ID 20
xm    d      g      source  vss  sky130_fd_pr__nfet_01v8    w=20    l=8      ad=5.8  as=5.8  pd=40.58  ps=40.58

* Rss, eight shared units, 400 kOhm so VR = 0.40 V at 1 uA
xr1   source rss1   vss     sky130_fd_pr__res_high_po  w=0.69  l=104.9
xr2   rss1   rss2   vss     sky130_fd_pr__res_high_po  w=0.69  l=104.9
xr3   rss2   rss3   vss     sky130_fd_pr__res_high_po  w=0.69  l=104.9
xr4   rss3   rss4   vss     sky130_fd_pr__res_high_po  w=0.69  l=104.9
xr5   rss4   rss5   vss     sky130_fd_pr__res_high_po  w=0.69  l=104.9
xr6   rss5   rss6   vss     sky130_fd_pr__res_high_po  w=0.69  l=104.9
xr7   rss6   rss7   vss     sky130_fd_pr__res_high_po  w=0.69  l=104.9
xr8   rss7   vss    vss     sky130_fd_pr__res_high_po  w=0.69  l=104.9

.ends cancel_array_cell


* ---------------------------------------------------------------- array
.subckt cancel_array vg d0 d1 d2 d3 d4 d5 d6 vss

* units
xunit0      d0   vg   vss  cancel_array_cell
xunit1      d1   vg   vss  cancel_array_cell
xunit2      d2   vg   vss  cancel_array_cell
xunit3      d3   vg   vss  cancel_array_cell
xunit4      d4   vg   vss  cancel_array_cell
xunit5      d5   vg   vss  cancel_array_cell
xunit6      d6   vg   vss  cancel_array_cell

* Reference leg of seven cells fed by ISINK straight into vg. A single
* cell or any filter here would add gate-line noise that every enabled
* unit converts in phase.
xref0       vg   vg   vss  cancel_array_cell
xref1       vg   vg   vss  cancel_array_cell
xref2       vg   vg   vss  cancel_array_cell
xref3       vg   vg   vss  cancel_array_cell
xref4       vg   vg   vss  cancel_array_cell
xref5       vg   vg   vss  cancel_array_cell
xref6       vg   vg   vss  cancel_array_cell

* dummies, at both ends and beside the centre
xdummy0     vss  vss  vss  cancel_array_cell
xdummy1     vss  vss  vss  cancel_array_cell
xdummy2     vss  vss  vss  cancel_array_cell

.ends cancel_array

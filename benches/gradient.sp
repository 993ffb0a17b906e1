calla-sink gradient bench
* ------------------------------------------------------------------
* gradient.sp  unit current against its own VT and Rss shifts
* ------------------------------------------------------------------
.param vdd=1.8 dvt=1m stretch=0.01
.include ../spice/cancel_array.spice

* Tight tolerance because each figure is a difference of about 0.2 %
* between two probes.
.option reltol=1e-7

* ---------------------------------------------------------------- Rss probe
* One-off copy of cancel_array_cell for the Rss change only. Every
* resistor segment is made longer or shorter by the factor scale, and the
* source node is brought out so that Rss can be measured in place. The
* unscaled copy must carry the design cell's current (probe_offset_pct).
.subckt gradient_probe d g source vss scale=1
xm    d      g      source  vss  sky130_fd_pr__nfet_01v8    w=20    l=8      ad=5.8  as=5.8  pd=40.58  ps=40.58
xr1   source rss1   vss     sky130_fd_pr__res_high_po  w=0.69  l={104.9*scale}
xr2   rss1   rss2   vss     sky130_fd_pr__res_high_po  w=0.69  l={104.9*scale}
xr3   rss2   rss3   vss     sky130_fd_pr__res_high_po  w=0.69  l={104.9*scale}
xr4   rss3   rss4   vss     sky130_fd_pr__res_high_po  w=0.69  l={104.9*scale}
xr5   rss4   rss5   vss     sky130_fd_pr__res_high_po  w=0.69  l={104.9*scale}
xr6   rss5   rss6   vss     sky130_fd_pr__res_high_po  w=0.69  l={104.9*scale}
xr7   rss6   rss7   vss     sky130_fd_pr__res_high_po  w=0.69  l={104.9*scale}
xr8   rss7   vss    vss     sky130_fd_pr__res_high_po  w=0.69  l={104.9*scale}
.ends gradient_probe

* ---------------------------------------------------------------- supply and gate line
vsupply  vdd  0    {vdd}
isink    vdd  vg   7u

vd0      d0   0    0.80
vd1      d1   0    0.80
vd2      d2   0    0.80
vd3      d3   0    0.80
vd4      d4   0    0.80
vd5      d5   0    0.80
vd6      d6   0    0.80

xdut     vg d0 d1 d2 d3 d4 d5 d6 0  cancel_array

* ---------------------------------------------------------------- VT probes
* A VT rise of dvt is the gate driven dvt below the line
vvt_up     vg       g_up     {dvt}
vvt_down   vg       g_down   {-dvt}

vnominal   d_nom    0        0.80
vup        d_up     0        0.80
vdown      d_down   0        0.80

xnominal   d_nom    vg       0  cancel_array_cell
xup        d_up     g_up     0  cancel_array_cell
xdown      d_down   g_down   0  cancel_array_cell

* ---------------------------------------------------------------- Rss probes
vrss_nom   d_rnom   0        0.80
vrss_up    d_rup    0        0.80
vrss_down  d_rdown  0        0.80

xrss_nom   d_rnom   vg  s_rnom   0  gradient_probe  scale=1
xrss_up    d_rup    vg  s_rup    0  gradient_probe  scale={1+stretch}
xrss_down  d_rdown  vg  s_rdown  0  gradient_probe  scale={1-stretch}

* ---------------------------------------------------------------- sensitivities
.control
* A failed operating point stops the run. ngspice would otherwise fall
* back to a transient and take its end state, which need not be DC.
optran 1 1 1 0 10u 0
op
let unit = -i(vnominal)
let vt_sensitivity = 100 * (i(vup) - i(vdown)) / i(vnominal) / (2 * @vvt_up[dc] / 1m)

let r_nom = v(s_rnom) / -i(vrss_nom)
let r_up = v(s_rup) / -i(vrss_up)
let r_down = v(s_rdown) / -i(vrss_down)
let rss_step_pct = 100 * (r_up - r_down) / (2 * r_nom)
let rss_sensitivity = (i(vrss_up) - i(vrss_down)) / i(vrss_nom) / ((r_up - r_down) / r_nom)

let unit_ua = unit / 1u
let vr_v = v(s_rnom)
let probe_offset_pct = 100 * (i(vrss_nom) / i(vnominal) - 1)
echo "vt_sensitivity_pct_per_mv = $&vt_sensitivity"
echo "rss_sensitivity_pct_per_pct = $&rss_sensitivity"
echo "rss_step_pct = $&rss_step_pct"
echo "unit_ua = $&unit_ua"
echo "vr_v = $&vr_v"
echo "probe_offset_pct = $&probe_offset_pct"
.endc
.end

# ------------------------------------------------------------------
# tia_feedback_devices.tcl  kit device cells for the feedback network
# ------------------------------------------------------------------
# Run by tia_feedback.py in an empty folder under build/, through
# magic -dnull -noconsole with the kit's magicrc.

# ---------------------------------------------------------------- resistor row
# Twenty-six parallel segments in one guard ring: twenty-four units and
# a dummy at each end. Metal1 on both sides of the ring takes the
# dummies' heads to vss. The script joins the units.
load tia_feedback_res -silent
sky130::sky130_fd_pr__res_high_po_0p69_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p69_defaults] {
    w       0.69
    l       104.9
    nx      26
    viagl   100
    viagr   100
}]
gds write tia_feedback_res.gds

# ---------------------------------------------------------------- feedback capacitor
load tia_feedback_cap -silent
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {
    w       70.6
    l       70.6
}]
gds write tia_feedback_cap.gds

quit -noprompt

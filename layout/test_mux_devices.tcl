# ------------------------------------------------------------------
# test_mux_devices.tcl  kit device cells for the test mux
# ------------------------------------------------------------------
# Run by test_mux.py in an empty folder under build/, through
# magic -dnull -noconsole with the kit's magicrc.

# ---------------------------------------------------------------- one device each
# Every device sits in its own guard ring with metal1 on both sides.
# NMOS gate contacts face down and PMOS gate contacts face up, so the
# contact strips of both rows leave towards the channel between them.
proc device {name type w l nf gates} {
    load $name -silent
    if {$gates eq "top"} {set topc 1; set botc 0} else {set topc 0; set botc 1}
    sky130::sky130_fd_pr__${type}_draw [dict merge [sky130::sky130_fd_pr__${type}_defaults] [list \
        w       $w \
        l       $l \
        nf      $nf \
        topc    $topc \
        botc    $botc \
        viagl   100 \
        viagr   100 \
    ]]
    gds write $name.gds
}

# ---------------------------------------------------------------- devices
# S2 has two fingers so that IN is the one strip they share. At
# l = 0.15 the generator puts the second finger's gate contact on the
# other side, and the script joins that finger to the first in poly.
#       cell                 type           w     l     nf  gates
device  test_mux_switch_n    nfet_01v8_lvt  8     0.15  1   bottom
device  test_mux_switch_p    pfet_01v8_lvt  8     0.35  1   top
device  test_mux_s2_n        nfet_01v8_lvt  2.5   0.15  2   bottom
device  test_mux_s2_p        pfet_01v8_lvt  2.5   0.35  2   top
device  test_mux_s3_n        nfet_01v8_lvt  1     0.15  1   bottom
device  test_mux_s3_p        pfet_01v8_lvt  1     0.35  1   top
device  test_mux_driver_n    nfet_01v8      0.42  0.15  1   bottom
device  test_mux_driver_p    pfet_01v8      0.84  0.15  1   top

# ---------------------------------------------------------------- isolation resistor
# One 0.69 x 12.7 segment in its substrate ring, metal1 on the ring's
# sides. Magic extracts it with l = 12.7, the schematic's value.
load test_mux_riso -silent
sky130::sky130_fd_pr__res_high_po_0p69_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p69_defaults] {
    w       0.69
    l       12.7
    nx      1
    viagl   100
    viagr   100
}]
gds write test_mux_riso.gds

quit -noprompt

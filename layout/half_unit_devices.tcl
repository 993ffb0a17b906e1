# ------------------------------------------------------------------
# half_unit_devices.tcl  kit device cells for the half unit
# ------------------------------------------------------------------
# Run by half_unit.py in an empty folder under build/, through
# magic -dnull -noconsole with the kit's magicrc.

# ---------------------------------------------------------------- unit transistor
# The array's unit device, drawn as the array draws it
load half_unit_nfet -silent
sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] {
    w       20
    l       8
    nf      1
    topc    1
    botc    0
    viagl   100
}]
gds write half_unit_nfet.gds

# ---------------------------------------------------------------- degeneration resistor
# Seventeen segments and a dummy at each end, in the array's orientation.
# Guard-ring metal on both sides, so each dummy ties to vss beside it.
load half_unit_res -silent
sky130::sky130_fd_pr__res_high_po_0p69_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p69_defaults] {
    w       0.69
    l       104.9
    nx      19
    viagl   100
    viagr   100
}]
gds write half_unit_res.gds

quit -noprompt

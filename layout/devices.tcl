# ------------------------------------------------------------------
# devices.tcl  kit device cells for the sink array
# ------------------------------------------------------------------
# Run by cancel_array.py in an empty folder under build/, through
# magic -dnull -noconsole with the kit's magicrc.

# ---------------------------------------------------------------- unit transistor
# No bottom gate contact, so the source strip can run straight down to
# the resistor heads. The guard ring's left side carries metal1 for vss.
load cancel_array_nfet -silent
sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] {
    w       20
    l       8
    nf      1
    topc    1
    botc    0
    viagl   100
}]
gds write cancel_array_nfet.gds

# ---------------------------------------------------------------- degeneration resistor
# Eight parallel segments, joined in series by the layout script. Magic
# extracts each as sky130_fd_pr__res_high_po_0p69 with exactly the l
# given here, so l is the schematic's 104.9 and not 0.16 um less.
load cancel_array_res -silent
sky130::sky130_fd_pr__res_high_po_0p69_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p69_defaults] {
    w       0.69
    l       104.9
    nx      8
    viagl   100
}]
gds write cancel_array_res.gds

quit -noprompt

# ------------------------------------------------------------------
# bias_mirror_devices.tcl  kit device cells for the bias mirror
# ------------------------------------------------------------------
# Run by bias_mirror.py in an empty folder under build/, through
# magic -dnull -noconsole with the kit's magicrc.

# ---------------------------------------------------------------- one finger each
# Every finger sits in its own guard ring with metal1 on both sides,
# and the script abuts the rings of neighbours. There is no bottom gate
# contact, so source and drain strips can leave the cell downwards.
proc finger {name type w l} {
    load $name -silent
    sky130::sky130_fd_pr__${type}_01v8_draw [dict merge [sky130::sky130_fd_pr__${type}_01v8_defaults] [list \
        w       $w \
        l       $l \
        nf      1 \
        topc    1 \
        botc    0 \
        viagl   100 \
        viagr   100 \
    ]]
    gds write $name.gds
}

# ---------------------------------------------------------------- fingers
#       cell                 type  w  l
finger  bias_mirror_mirror   nfet  4  4
finger  bias_mirror_cascode  nfet  4  1
finger  bias_mirror_pmos     pfet  8  2
finger  bias_mirror_weak     nfet  1  8
finger  bias_mirror_start    nfet  1  1

quit -noprompt

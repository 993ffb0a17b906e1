# ------------------------------------------------------------------
# search_cmp_devices.tcl  kit device cells for the search comparator
# ------------------------------------------------------------------
# Run by search_cmp.py in an empty folder under build/, through
# magic -dnull -noconsole with the kit's magicrc.

# ---------------------------------------------------------------- one finger each
# Every finger sits in its own guard ring with metal1 on both sides, and
# the script abuts the rings of equal neighbours. The gate contact is on
# top only, so the source and drain strips leave the cell downwards.
proc finger {name type w l} {
    load $name -silent
    sky130::sky130_fd_pr__${type}_draw [dict merge [sky130::sky130_fd_pr__${type}_defaults] [list \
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
#       cell                   type            w     l
finger  search_cmp_pair        pfet_01v8_lvt   6     2
finger  search_cmp_latch_p     pfet_01v8_lvt   2     0.5
finger  search_cmp_latch_n     nfet_01v8       2     0.5
finger  search_cmp_clear       nfet_01v8       0.42  0.15
finger  search_cmp_buffer_n    nfet_01v8       0.42  0.5
finger  search_cmp_logic_n     nfet_01v8       0.84  0.5
finger  search_cmp_logic_p     pfet_01v8       0.84  0.5
finger  search_cmp_inverter_p  pfet_01v8       1.68  0.5
finger  search_cmp_tail        pfet_01v8       0.42  4

quit -noprompt

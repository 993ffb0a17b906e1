# ------------------------------------------------------------------
# tia_opamp_devices.tcl  kit device cells for the TIA op-amp
# ------------------------------------------------------------------
# Run by tia_opamp.py in an empty folder under build/, through
# magic -dnull -noconsole with the kit's magicrc. A first run draws the
# devices; the script measures its rows of fingers and runs this again
# with values.tcl, which gives the size of each row, and then the
# guard rings around those rows are drawn too.

# ---------------------------------------------------------------- input pair finger
# One 13/2 finger with its gate contact on top. The script tiles it at
# the generator's own finger pitch, so that neighbours share a contact
# strip, and wires each finger by the placement table.
load tia_opamp_pair_finger -silent
sky130::sky130_fd_pr__pfet_01v8_lvt_draw [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {
    w       13
    l       2
    nf      1
    guard   0
    topc    1
    botc    0
}]
gds write tia_opamp_pair_finger.gds

# ---------------------------------------------------------------- mirror load finger
# One 9/12 finger, gate contact on top, each in its own diffusion so
# that all four face the same way.
load tia_opamp_load_finger -silent
sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] {
    w       9
    l       12
    nf      1
    guard   0
    topc    1
    botc    0
}]
gds write tia_opamp_load_finger.gds

# ---------------------------------------------------------------- pbias row
# xp_tail's ten fingers and xp_source's twenty-four in one device of
# 8/2 fingers, gates on top, in vdd's n-well and tap ring. The script
# puts the first five drain strips on tail and the other twelve on out.
load tia_opamp_pbias -silent
sky130::sky130_fd_pr__pfet_01v8_draw [dict merge [sky130::sky130_fd_pr__pfet_01v8_defaults] {
    w       8
    l       2
    nf      34
    topc    1
    botc    0
    viagl   100
    viagr   100
}]
gds write tia_opamp_pbias.gds

# ---------------------------------------------------------------- second stage
# xn_gain: four 10/4 fingers, gates at the bottom towards the capacitor,
# in a substrate tap ring.
load tia_opamp_gain -silent
sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] {
    w       10
    l       4
    nf      4
    topc    0
    botc    1
    viagl   100
    viagr   100
}]
gds write tia_opamp_gain.gds

# ---------------------------------------------------------------- Miller capacitor
load tia_opamp_cap -silent
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {
    w       38.6
    l       38.6
}]
gds write tia_opamp_cap.gds

# ---------------------------------------------------------------- null resistor
# One 0.69 x 20 segment of high-resistance poly in its substrate ring,
# metal1 on the ring's top and bottom sides.
load tia_opamp_res -silent
sky130::sky130_fd_pr__res_high_po_0p69_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p69_defaults] {
    w       0.69
    l       20
    nx      1
    viagb   100
    viagt   100
}]
gds write tia_opamp_res.gds

# ---------------------------------------------------------------- guard rings
# A ring around a core of core_w x core_h um centred on the origin, at
# the distances the generator keeps around its own devices (mos_draw),
# metal1 on the left and right sides.
proc ring {name core_w core_h device} {
    load $name -silent
    tech unlock *
    set savesnap [snap]
    snap internal
    box values 0 0 0 0
    set rules $sky130::ruleset
    set diff_surround [dict get $rules diff_surround]
    set contact_size  [dict get $rules contact_size]
    set gw [expr {$core_w + 2.0 * ([dict get $rules diff_spacing] + $diff_surround) + $contact_size}]
    set gh [expr {$core_h + 2.0 * ([dict get $rules diff_gate_space] + $diff_surround) + $contact_size}]
    sky130::guard_ring $gw $gh [dict merge $rules $device {viagl 100 viagr 100}]
    snap $savesnap
    tech revert
    gds write $name.gds
}

if {[file exists values.tcl]} {
    source values.tcl
    # n-well and n-tap ring of the input pair, tied to tail
    ring tia_opamp_pair_ring $pair_w $pair_h {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    # substrate tap ring of the mirror load
    ring tia_opamp_load_ring $load_w $load_h {plus_diff_type psd plus_contact_type psc sub_type psub}
}

quit -noprompt

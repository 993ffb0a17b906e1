# ------------------------------------------------------------------
# cancel_steer_devices.tcl  kit device cells for the unit steering
# ------------------------------------------------------------------
# Run by cancel_steer.py in an empty folder under build/, through
# magic -dnull -noconsole with the kit's magicrc. A first run draws the
# devices; the script lays out its rows and runs this again with
# values.tcl, which gives the core of each guard ring.

proc device {name type w l nf gate} {
    load $name -silent
    set top [expr {$gate eq "top"}]
    sky130::sky130_fd_pr__${type}_draw [dict merge [sky130::sky130_fd_pr__${type}_defaults] [list \
        w       $w \
        l       $l \
        nf      $nf \
        guard   0 \
        topc    $top \
        botc    [expr {!$top}] \
    ]]
    gds write $name.gds
}

# ---------------------------------------------------------------- devices
# The IN-side pair is one two-finger device: its middle strip is the
# shared IN drain, and each finger keeps its own gate contact.
#       cell                   type            w     l     nf  gate
device  cancel_steer_cascode   nfet_01v8_lvt   20    1     1   top
device  cancel_steer_in_pair   nfet_01v8       1     1     2   bottom
device  cancel_steer_dump      nfet_01v8       1     0.5   1   bottom
device  cancel_steer_nmos      nfet_01v8       0.42  0.15  1   bottom
device  cancel_steer_pmos      pfet_01v8       0.84  0.15  1   top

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
    set substrate {plus_diff_type psd plus_contact_type psc sub_type psub}
    ring cancel_steer_cascode_ring  $cascode_w  $cascode_h  $substrate
    ring cancel_steer_in_ring       $in_w       $in_h       $substrate
    ring cancel_steer_driver_ring   $driver_w   $driver_h   $substrate
    # n-well and n-tap ring of the driver PMOS row, on vdd
    ring cancel_steer_pmos_ring     $pmos_w     $pmos_h     {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
}

quit -noprompt

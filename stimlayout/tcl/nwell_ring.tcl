# ----------------------------------------------------------------------------
# nwell_ring.tcl    n-well guard ring with n-tap loop
# ----------------------------------------------------------------------------

proc stimlayout::nwell_ring_defaults {} {
    return {width 10 height 5 ring 0.5 net VDD cell nwell_ring well_surround 0.40}
}

proc stimlayout::nwell_ring_check {parameters} {
    ring_check nwell_ring $parameters
}

# The well covers the loop and the whole box inside it, so PMOS devices placed
# in the box share it.
proc stimlayout::nwell_ring_draw {parameters} {
    set x [expr {[dict get $parameters width] / 2.0}]
    set y [expr {[dict get $parameters height] / 2.0}]
    set ring [dict get $parameters ring]
    tap_loop mvnsubdiff mvnsc [expr {-$x}] [expr {-$y}] $x $y $ring
    set grow [expr {$ring + [dict get $parameters well_surround]}]
    rect nwell [expr {-$x - $grow}] [expr {-$y - $grow}] [expr {$x + $grow}] [expr {$y + $grow}]
    set top [expr {$y + $ring / 2.0}]
    return [list [dict get $parameters net] m1 0 $top 0 $top]
}

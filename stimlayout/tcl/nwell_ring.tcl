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
    set pins [ring_draw $parameters mvnsubdiff mvnsc]
    set x [expr {[dict get $parameters width] / 2.0}]
    set y [expr {[dict get $parameters height] / 2.0}]
    set grow [expr {[dict get $parameters ring] + [dict get $parameters well_surround]}]
    rect nwell [expr {-$x - $grow}] [expr {-$y - $grow}] [expr {$x + $grow}] [expr {$y + $grow}]
    return $pins
}

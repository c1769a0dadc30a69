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
    lassign [ring_hole [dict get $parameters width] [dict get $parameters height]] x1 y1 x2 y2
    set grow [expr {[dict get $parameters ring] + [dict get $parameters well_surround]}]
    rect nwell [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    return $pins
}

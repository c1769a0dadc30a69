# ----------------------------------------------------------------------------
# ptap_ring.tcl    p-tap guard ring around a box
# ----------------------------------------------------------------------------

proc stimlayout::ptap_ring_defaults {} {
    return {width 10 height 5 ring 0.5 net VSS cell ptap_ring}
}

proc stimlayout::ptap_ring_check {parameters} {
    ring_check ptap_ring $parameters
}

proc stimlayout::ptap_ring_draw {parameters} {
    set x [expr {[dict get $parameters width] / 2.0}]
    set y [expr {[dict get $parameters height] / 2.0}]
    set ring [dict get $parameters ring]
    tap_loop mvpsubdiff mvpsc [expr {-$x}] [expr {-$y}] $x $y $ring
    set top [expr {$y + $ring / 2.0}]
    return [list [dict get $parameters net] m1 0 $top 0 $top]
}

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
    return [ring_draw $parameters mvpsubdiff mvpsc]
}

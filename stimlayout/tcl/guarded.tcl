# ----------------------------------------------------------------------------
# guarded.tcl    a library cell inside its guard ring
# ----------------------------------------------------------------------------

proc stimlayout::guarded_defaults {} {
    return {inner matched_pair inner_parameters {} ring 0.5 space 0.5 kind ptap net VSS \
            strap 0.5 cell guarded flatten 0}
}

proc stimlayout::guarded_check {parameters} {
    foreach key {inner inner_parameters ring space kind net cell} {
        if {![dict exists $parameters $key]} {error "guarded: $key is missing"}
    }
    if {[dict get $parameters kind] ni {ptap ntap}} {
        error "guarded: kind [dict get $parameters kind] is not ptap or ntap"
    }
    set space [dict get $parameters space]
    if {![string is double -strict $space] || $space < 0.4} {
        error "guarded: space $space is under the 0.4 um kept between a cell and its ring"
    }
}

# The inner cell and the ring stay subcells, so the ring check can find them.
# The ring is tied to the inner cell's rail by met1 straps above and below,
# and the top cell's pins stand on the inner cell's own pin metal.
proc stimlayout::guarded_draw {parameters} {
    set cell [dict get $parameters cell]
    set net [dict get $parameters net]
    set ring [dict get $parameters ring]
    set space [dict get $parameters space]
    set strap [dict get $parameters strap]

    # Inner cell, at the given space from the corner of the ring's hole
    set inner_parameters [dict get $parameters inner_parameters]
    set inner_cell [dict get $inner_parameters cell]
    set pins [make_cell [dict get $parameters inner] $inner_parameters]
    lassign [cell_bbox $inner_cell] x1 y1 x2 y2
    set width [on_grid [expr {$x2 - $x1 + 2 * $space}]]
    set height [on_grid [expr {$y2 - $y1 + 2 * $space}]]
    lassign [ring_hole $width $height] hole_x1 hole_y1 hole_x2 hole_y2
    set dx [on_grid [expr {$hole_x1 + $space - $x1}]]
    set dy [on_grid [expr {$hole_y1 + $space - $y1}]]

    # Ring around it
    set ring_primitive [expr {[dict get $parameters kind] eq "ptap" ? "ptap_ring" : "nwell_ring"}]
    make_cell $ring_primitive [list width $width height $height ring $ring net $net cell ${cell}_ring]

    load ${cell}_draft -silent
    tech unlock *
    setbox $dx $dy $dx $dy
    getcell $inner_cell child 0 0
    setbox 0 0 0 0
    getcell ${cell}_ring child 0 0

    # Straps from the inner cell's rail to the ring
    # Top-cell pins on pads over the inner cell's own pin metal
    set moved {}
    foreach {name layer px1 py1 px2 py2} $pins {
        set px1 [expr {$px1 + $dx}]
        set px2 [expr {$px2 + $dx}]
        set py1 [expr {$py1 + $dy}]
        set py2 [expr {$py2 + $dy}]
        lappend moved $name $layer $px1 $py1 $px2 $py2
        rect $layer [expr {$px1 - 0.15}] $py1 [expr {$px2 + 0.15}] $py2
        if {$name eq $net} {set rail [list $px1 $py1 $py2]}
    }
    if {![info exists rail]} {error "guarded: $inner_cell has no pin $net for the ring"}
    lassign $rail rail_x rail_y1 rail_y2
    set half [expr {$strap / 2.0}]
    rect m1 [expr {$rail_x - $half}] $rail_y1 [expr {$rail_x + $half}] [expr {$hole_y2 + $ring}]
    set low_y2 [expr {-$rail_y1 + 2 * $dy}]
    rect m1 [expr {$rail_x - $half}] [expr {$hole_y1 - $ring}] [expr {$rail_x + $half}] $low_y2
    return $moved
}

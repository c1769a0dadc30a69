# ----------------------------------------------------------------------------
# resistor_array.tcl    interdigitated poly resistor groups with dummies
# ----------------------------------------------------------------------------

proc stimlayout::resistor_array_defaults {} {
    return {device sky130_fd_pr__res_high_po_1p41 w 1.41 l 2.05 groups {4 2} pattern ABAABA \
            dummies 2 cell resistor_array \
            space 1.0 stub_width 0.5 track_gap 0.6 track_width 0.5 track_pitch 1.1 \
            end_gap 0.5 ring_gap 1.0 ring_width 0.5}
}

proc stimlayout::resistor_array_check {parameters} {
    foreach key {device w l groups pattern dummies cell} {
        if {![dict exists $parameters $key]} {error "resistor_array: $key is missing"}
    }
    set device [dict get $parameters device]
    set w [dict get $parameters w]
    set l [dict get $parameters l]
    if {![string is double -strict $w] || ![string is double -strict $l]} {
        error "resistor_array: w $w or l $l is not a number"
    }
    if {[regexp {^sky130_fd_pr__res_x?high_po_(\d+)p(\d+)$} $device -> whole fraction]} {
        if {abs($w - "$whole.$fraction") > 1e-6} {
            error "resistor_array: w $w is not the width of $device"
        }
        if {$l < 0.5} {error "resistor_array: l $l is under the kit's least length of 0.5 um"}
    } elseif {$device eq "sky130_fd_pr__res_generic_po"} {
        if {$w < 0.33} {error "resistor_array: w $w is under the kit's least width of 0.33 um"}
        if {$l < 1.65} {error "resistor_array: l $l is under the kit's least length of 1.65 um"}
    } else {
        error "resistor_array: device $device is not a poly resistor of the kit"
    }
    set groups [dict get $parameters groups]
    if {[llength $groups] < 2} {error "resistor_array: groups {$groups} holds fewer than two groups"}
    foreach size $groups {
        if {![string is integer -strict $size] || $size < 1} {
            error "resistor_array: groups {$groups} holds $size, which is not a positive unit count"
        }
    }
    set dummies [dict get $parameters dummies]
    if {![string is integer -strict $dummies] || $dummies < 1} {
        error "resistor_array: dummies $dummies is not a positive count per end"
    }

    # The row must be a palindrome that holds each group's units
    set pattern [dict get $parameters pattern]
    if {$pattern ne [string reverse $pattern]} {
        error "resistor_array: pattern $pattern is not a common-centroid palindrome"
    }
    foreach size $groups letter [split [string range ABCDEF 0 [llength $groups]-1] ""] {
        set count [llength [lsearch -all [split $pattern ""] $letter]]
        if {$count != $size} {
            error "resistor_array: groups {$groups} do not match pattern $pattern, which gives group $letter $count units"
        }
    }
    if {[string length $pattern] != [tcl::mathop::+ {*}$groups]} {
        error "resistor_array: pattern $pattern holds units of no group"
    }
}

# ----------------------------------------------------------------------------
# Unit and ring
# ----------------------------------------------------------------------------

# One kit unit in its own cell. Returns the top and bottom met1 end pads in um.
proc stimlayout::resistor_array_unit {cell device w l} {
    load $cell -silent
    tech unlock *
    set unit [dict merge [sky130::${device}_defaults] [list w $w l $l nx 1 m 1 guard 0]]
    sky130::${device}_draw $unit
    set reach [expr {$l + 20}]
    return [list top [layer_bbox m1 -$reach 0.01 $reach $reach] \
                 bottom [layer_bbox m1 -$reach -$reach $reach -0.01]]
}

# Closed p-tap ring around the hole x1..x2, y1..y2. The contact runs stop
# short of the corners, where two runs would otherwise meet.
proc stimlayout::resistor_array_ring {x1 y1 x2 y2 width} {
    set ox1 [expr {$x1 - $width}]
    set oy1 [expr {$y1 - $width}]
    set ox2 [expr {$x2 + $width}]
    set oy2 [expr {$y2 + $width}]
    foreach side [list [list $ox1 $oy1 $ox2 $y1] [list $ox1 $y2 $ox2 $oy2] \
                       [list $ox1 $oy1 $x1 $oy2] [list $x2 $oy1 $ox2 $oy2]] {
        foreach layer {psd li m1} {rect $layer {*}$side}
    }
    set half [expr {$width / 2.0}]
    set runs [list \
        [list [expr {$x1 + 0.3}] [expr {$y1 - $half - 0.085}] [expr {$x2 - 0.3}] [expr {$y1 - $half + 0.085}]] \
        [list [expr {$x1 + 0.3}] [expr {$y2 + $half - 0.085}] [expr {$x2 - 0.3}] [expr {$y2 + $half + 0.085}]] \
        [list [expr {$x1 - $half - 0.085}] [expr {$y1 + 0.3}] [expr {$x1 - $half + 0.085}] [expr {$y2 - 0.3}]] \
        [list [expr {$x2 + $half - 0.085}] [expr {$y1 + 0.3}] [expr {$x2 + $half + 0.085}] [expr {$y2 - 0.3}]]]
    foreach run $runs {
        rect psc {*}$run
        rect mcon {*}$run
    }
}

# ----------------------------------------------------------------------------
# Chains
# ----------------------------------------------------------------------------

# Ends of the active units as {index side net}. The units of a group are
# joined in series from left to right, turning at the bottom, then the top.
proc stimlayout::resistor_array_ends {pattern} {
    set ends {}
    set seen [dict create]
    set count [dict create]
    foreach letter [split $pattern ""] {dict incr count $letter}
    set index 0
    foreach letter [split $pattern ""] {
        dict incr seen $letter
        set position [dict get $seen $letter]
        set size [dict get $count $letter]
        set first [expr {$position == 1 ? "${letter}1" : "N$letter[expr {$position - 1}]"}]
        set second [expr {$position == $size ? "${letter}2" : "N$letter$position"}]
        if {$position % 2} {
            lappend ends [list $index top $first] [list $index bottom $second]
        } else {
            lappend ends [list $index bottom $first] [list $index top $second]
        }
        incr index
    }
    return $ends
}

# Lower and upper edge of a met2 track, counted outwards from the pads.
proc stimlayout::resistor_array_level {side track top_pad bottom_pad track_gap track_pitch track_width} {
    if {$side eq "top"} {
        set y1 [expr {$top_pad + $track_gap + $track * $track_pitch}]
    } else {
        set y1 [expr {$bottom_pad - $track_gap - $track * $track_pitch - $track_width}]
    }
    return [list $y1 [expr {$y1 + $track_width}]]
}

proc stimlayout::resistor_array_via {x y1 y2} {
    set yc [expr {($y1 + $y2) / 2.0}]
    rect via1 [expr {$x - 0.13}] [expr {$yc - 0.13}] [expr {$x + 0.13}] [expr {$yc + 0.13}]
}

# ----------------------------------------------------------------------------
# Draw
# ----------------------------------------------------------------------------

proc stimlayout::resistor_array_draw {parameters} {
    foreach key {device w l groups pattern dummies cell space stub_width track_gap track_width \
                 track_pitch end_gap ring_gap ring_width} {
        set $key [dict get $parameters $key]
    }
    set pads [resistor_array_unit ${cell}_unit $device $w $l]
    set top_pad [lindex [dict get $pads top] 3]
    set bottom_pad [lindex [dict get $pads bottom] 1]
    set pitch [expr {$w + $space}]
    set active [string length $pattern]
    set units [expr {$active + 2 * $dummies}]
    set half_stub [expr {$stub_width / 2.0}]

    # Units
    load ${cell}_draft -silent
    for {set index 0} {$index < $units} {incr index} {
        set x [expr {$index * $pitch}]
        setbox $x 0 $x 0
        getcell ${cell}_unit child 0 0
    }

    # Jumpers: every net with two ends on one side takes a met2 track there
    set ends [resistor_array_ends $pattern]
    set spans [dict create]
    foreach end $ends {
        lassign $end index side net
        set x [expr {($index + $dummies) * $pitch}]
        dict lappend spans "$side $net" $x
    }
    set tracks [dict create top {} bottom {}]
    set jumpers {}
    foreach key [lsort -command {apply {{a b} {expr {[lindex $a 0] < [lindex $b 0] ? -1 : 1}}}} \
                     [lmap {key xs} $spans {list [lindex $xs 0] $key $xs}]] {
        lassign $key left name xs
        if {[llength $xs] < 2} continue
        lassign $name side net
        set right [lindex $xs 1]
        set ends_of [dict get $tracks $side]
        set track 0
        while {$track < [llength $ends_of] && [lindex $ends_of $track] > $left - $pitch / 2.0} {incr track}
        if {$track < [llength $ends_of]} {
            lset ends_of $track $right
        } else {
            lappend ends_of $right
        }
        dict set tracks $side $ends_of
        lappend jumpers [list $side $track $left $right]
    }

    # Pins take the level beyond the last jumper track on their side
    set count [expr {max([llength [dict get $tracks top]], [llength [dict get $tracks bottom]])}]
    set top_end [expr {$top_pad + $track_gap + $count * $track_pitch + $track_width + $end_gap}]
    set bottom_end [expr {$bottom_pad - $track_gap - $count * $track_pitch - $track_width - $end_gap}]

    foreach jumper $jumpers {
        lassign $jumper side track left right
        lassign [resistor_array_level $side $track $top_pad $bottom_pad $track_gap $track_pitch $track_width] y1 y2
        rect m2 [expr {$left - $half_stub}] $y1 [expr {$right + $half_stub}] $y2
        foreach x [list $left $right] {resistor_array_via $x $y1 $y2}
    }

    # Stubs: every active end runs out to the same height, and every end
    # reaches met2 through one via1, so that a pin end carries the same
    # contact and via as half a jumper
    set pins {}
    foreach end $ends {
        lassign $end index side net
        set x [expr {($index + $dummies) * $pitch}]
        if {$side eq "top"} {
            rect m1 [expr {$x - $half_stub}] [expr {$top_pad - 0.1}] [expr {$x + $half_stub}] $top_end
        } else {
            rect m1 [expr {$x - $half_stub}] $bottom_end [expr {$x + $half_stub}] [expr {$bottom_pad + 0.1}]
        }
        if {[string match {[A-F][12]} $net]} {
            lassign [resistor_array_level $side $count $top_pad $bottom_pad $track_gap $track_pitch $track_width] y1 y2
            rect m2 [expr {$x - $half_stub}] $y1 [expr {$x + $half_stub}] $y2
            resistor_array_via $x $y1 $y2
            dict set port $net [list m2 [expr {$x - $half_stub}] $y1 [expr {$x + $half_stub}] $y2]
        }
    }

    # Ring on VSS, and the dummies tied to it at both ends
    set ring_x1 [expr {-$w / 2.0 - $ring_gap}]
    set ring_x2 [expr {($units - 1) * $pitch + $w / 2.0 + $ring_gap}]
    set ring_y1 [expr {$bottom_end - $ring_gap}]
    set ring_y2 [expr {$top_end + $ring_gap}]
    resistor_array_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_width
    for {set index 0} {$index < $units} {incr index} {
        if {$index >= $dummies && $index < $dummies + $active} continue
        set x [expr {$index * $pitch}]
        rect m1 [expr {$x - $half_stub}] [expr {$top_pad - 0.1}] [expr {$x + $half_stub}] [expr {$ring_y2 + 0.1}]
        rect m1 [expr {$x - $half_stub}] [expr {$ring_y1 - 0.1}] [expr {$x + $half_stub}] [expr {$bottom_pad + 0.1}]
    }

    # Ports, in the subcircuit's order
    foreach letter [split [string range ABCDEF 0 [llength $groups]-1] ""] {
        foreach terminal {1 2} {lappend pins $letter$terminal {*}[dict get $port $letter$terminal]}
    }
    set ring_y [expr {($ring_y1 + $ring_y2) / 2.0}]
    lappend pins VSS m1 [expr {$ring_x1 - $ring_width}] [expr {$ring_y - 0.25}] $ring_x1 [expr {$ring_y + 0.25}]
    return $pins
}

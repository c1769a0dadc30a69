# ----------------------------------------------------------------------------
# mim_array.tcl    common-centroid array of MIM capacitor units
# ----------------------------------------------------------------------------

proc stimlayout::mim_array_defaults {} {
    return {w 11 l 11 groups {8 2} rows 2 cols 5 pattern AABAA cell mim_array \
            gap 2.7 lead_width 0.4 bus_width 0.5 bus_space 0.8 edge_gap 1.2 \
            end_gap 0.6 link_width 2 tie_width 2 bridge 1 strap_width 1 via 0.32 \
            shield_width 0.4 quiet {} pad 0.6 wide_space 0.4}
}

proc stimlayout::mim_array_check {parameters} {
    foreach key {w l groups rows cols pattern cell} {
        if {![dict exists $parameters $key]} {error "mim_array: $key is missing"}
    }
    foreach key {w l} {
        set value [dict get $parameters $key]
        if {![string is double -strict $value] || $value < 2 || $value > 30} {
            error "mim_array: $key $value is outside the kit's MIM side of 2 to 30 um"
        }
    }
    foreach key {rows cols} {
        set value [dict get $parameters $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "mim_array: $key $value is not a positive whole number"
        }
    }
    set rows [dict get $parameters rows]
    set cols [dict get $parameters cols]
    set groups [dict get $parameters groups]
    if {[llength $groups] < 2} {error "mim_array: groups {$groups} holds fewer than two groups"}
    set total 0
    foreach size $groups {
        if {![string is integer -strict $size] || $size < 1} {
            error "mim_array: groups {$groups} holds $size, which is not a positive unit count"
        }
        incr total $size
    }
    if {$total != $rows * $cols} {
        error "mim_array: groups {$groups} do not fill $rows rows by $cols columns"
    }

    # Every group takes whole columns, and the pattern must be a palindrome
    set pattern [dict get $parameters pattern]
    if {[string length $pattern] != $cols || $pattern ne [string reverse $pattern]} {
        error "mim_array: pattern $pattern is not a common-centroid palindrome of $cols columns"
    }
    set letters ABCDEF
    foreach size $groups letter [split [string range $letters 0 [llength $groups]-1] ""] {
        set count [llength [lsearch -all [split $pattern ""] $letter]]
        if {$count * $rows != $size} {
            error "mim_array: groups {$groups} cannot be placed in common centroid, pattern $pattern gives group $letter [expr {$count * $rows}] units, not $size"
        }
    }

    set quiet [dict get $parameters quiet]
    if {$quiet ne "" && ([string length $quiet] != 1 || [string first $quiet [string range $letters 0 [llength $groups]-1]] < 0)} {
        error "mim_array: quiet $quiet is not the letter of one of the groups {$groups}"
    }
}

# ----------------------------------------------------------------------------
# Unit
# ----------------------------------------------------------------------------

# One kit unit in its own cell. Returns its plate, capm, top plate and bottom
# contact strip boxes in um, relative to the unit's origin.
proc stimlayout::mim_array_unit {cell w l} {
    load $cell -silent
    tech unlock *
    set unit [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l nx 1 ny 1]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $unit
    set reach [expr {$w + $l + 10}]
    set plate [layer_bbox m3 -$reach -$reach $reach $reach]
    set capm [layer_bbox mimcap -$reach -$reach $reach $reach]
    set top [layer_bbox m4 {*}$capm]
    set via [layer_bbox via3 -$reach -$reach $reach $reach]
    set strip [layer_bbox m4 [lindex $via 0] -$reach [lindex $via 2] $reach]
    return [list plate $plate capm $capm top $top strip $strip]
}

# ----------------------------------------------------------------------------
# Draw
# ----------------------------------------------------------------------------

proc stimlayout::mim_array_draw {parameters} {
    foreach key {w l groups rows cols pattern cell gap lead_width bus_width bus_space edge_gap \
                 end_gap link_width tie_width bridge strap_width via shield_width quiet pad wide_space} {
        set $key [dict get $parameters $key]
    }
    set letters [split [string range ABCDEF 0 [llength $groups]-1] ""]

    set unit [mim_array_unit ${cell}_unit $w $l]
    lassign [dict get $unit plate] px1 py1 px2 py2
    lassign [dict get $unit top] tx1 ty1 tx2 ty2
    lassign [dict get $unit strip] sx1 sy1 sx2 sy2
    set pitch_x [expr {$px2 - $px1 + $gap}]
    set pitch_y [expr {$py2 - $py1 + $gap}]
    set top_x [expr {($tx1 + $tx2) / 2.0}]
    set half_lead [expr {$lead_width / 2.0}]
    set half_via [expr {$via / 2.0}]
    set half_shield [expr {$shield_width / 2.0}]

    # Units, dummies on the ring from row -1 to rows and column -1 to cols
    load ${cell}_draft -silent
    for {set row -1} {$row <= $rows} {incr row} {
        for {set col -1} {$col <= $cols} {incr col} {
            set x [expr {$col * $pitch_x}]
            set y [expr {$row * $pitch_y}]
            setbox $x $y $x $y
            getcell ${cell}_unit child 0 0
            set dummy [expr {$row < 0 || $row >= $rows || $col < 0 || $col >= $cols}]
            if {$dummy} {
                # The tie takes the plate's full height, because a shorter
                # one leaves notches under the met4 spacing on small units
                rect m4 [expr {$x + $tx2 - 0.5}] [expr {$y + $ty1}] [expr {$x + $sx1 + 0.1}] [expr {$y + $ty2}]
            }
        }
    }

    # Columns: bottom plates joined in met3, top plates in met4
    for {set col -1} {$col <= $cols} {incr col} {
        set x [expr {$col * $pitch_x}]
        set first [expr {$col < 0 || $col >= $cols ? -1 : 0}]
        set last [expr {$col < 0 || $col >= $cols ? $rows : $rows - 1}]
        for {set row $first} {$row < $last} {incr row} {
            set y [expr {$row * $pitch_y}]
            set next [expr {$y + $pitch_y}]
            rect m3 [expr {$x + $px1}] [expr {$y + $py2 - 0.1}] [expr {$x + $px2}] [expr {$next + $py1 + 0.1}]
            if {$first == 0} {
                rect m4 [expr {$x + $top_x - $link_width / 2.0}] [expr {$y + $ty2 - 0.1}] \
                        [expr {$x + $top_x + $link_width / 2.0}] [expr {$next + $ty1 + 0.1}]
            }
        }
    }

    # Lead channels, left of each active column
    set top_row_y [expr {($rows - 1) * $pitch_y}]
    set top_dummy_y [expr {$rows * $pitch_y}]
    set bottom_dummy_y [expr {-$pitch_y}]
    set top_leads {}
    set bottom_leads {}
    for {set col 0} {$col < $cols} {incr col} {
        set x [expr {$col * $pitch_x}]
        lappend top_leads [expr {($x - $pitch_x + $sx2 + $x + $tx1) / 2.0}]
        lappend bottom_leads [expr {$x + $px1 - $gap / 2.0}]
    }

    # Channel shields on DUMMY, so that every column sees the same met3 on
    # both sides, whichever group its neighbours belong to. They stop above
    # the bottom bridges and join the dummy row links at the top.
    set shield_y1 [expr {$py1 + $bridge + $bus_space}]
    for {set col 0} {$col <= $cols} {incr col} {
        set cx [expr {$col * $pitch_x + $px1 - $gap / 2.0}]
        rect m3 [expr {$cx - $half_shield}] $shield_y1 [expr {$cx + $half_shield}] $top_dummy_y
    }

    # Dummy row links across every channel: met3 above, met4 below
    for {set col 0} {$col <= $cols} {incr col} {
        set x [expr {$col * $pitch_x}]
        set left [expr {$x - $pitch_x}]
        rect m3 [expr {$left + $px2 - 0.1}] [expr {$top_dummy_y - $tie_width / 2.0}] \
                [expr {$x + $px1 + 0.1}] [expr {$top_dummy_y + $tie_width / 2.0}]
        rect m4 [expr {$left + $sx2 - 0.1}] [expr {$bottom_dummy_y - $tie_width / 2.0}] \
                [expr {$x + $tx1 + 0.1}] [expr {$bottom_dummy_y + $tie_width / 2.0}]
    }

    # Bus lengths, in proportion to each group's column count. The common
    # factor is set by the group whose leads are spread widest.
    set columns [split $pattern ""]
    set scale 0
    foreach letter $letters {
        set where [lsearch -all $columns $letter]
        set span [expr {([lindex $where end] - [lindex $where 0]) * $pitch_x + 2 * $half_lead}]
        set scale [expr {max($scale, $span / [llength $where])}]
    }
    set half_bus {}
    foreach letter $letters {
        lappend half_bus [expr {$scale * [llength [lsearch -all $columns $letter]] / 2.0}]
    }
    set top_centre [expr {([lindex $top_leads 0] + [lindex $top_leads end]) / 2.0}]
    set bottom_centre [expr {([lindex $bottom_leads 0] + [lindex $bottom_leads end]) / 2.0}]
    set widest [tcl::mathfunc::max {*}$half_bus]

    # Track heights: shield, bus, shield, ... outwards from the dummy rows
    set count [llength $groups]
    set slot [expr {$bus_width + $bus_space}]
    set top_edge [expr {$top_dummy_y + $py2 + $edge_gap}]
    set bottom_edge [expr {$bottom_dummy_y + $py1 - $edge_gap}]
    set top_end [expr {$top_edge + 2 * $count * $slot + $bus_width + $end_gap}]
    set bottom_end [expr {$bottom_edge - 2 * $count * $slot - $bus_width - $end_gap}]
    set shield_top [expr {$top_edge + 2 * $count * $slot + $bus_width}]
    set shield_bottom [expr {$bottom_edge - 2 * $count * $slot - $bus_width}]

    # With a quiet group, a met4 wall on DUMMY in every channel, between
    # the lead and the bottom strip of the unit on its left. One wall then
    # stands between any two leads, between the row links of neighbouring
    # columns, which the extractor couples across the 8 um side halo on
    # units under 7 um, and between each top plate and the strip beside
    # it. The walls run from the lower dummy row's link through the quiet
    # track.
    if {$quiet ne ""} {
        set wall_y2 [expr {$top_edge + 2 * $slot + $bus_width}]
        for {set col 0} {$col <= $cols} {incr col} {
            set x [expr {$col * $pitch_x}]
            set lead_x [expr {($x - $pitch_x + $sx2 + $x + $tx1) / 2.0}]
            set wall_x [expr {($x - $pitch_x + $sx2 + $lead_x - $half_lead) / 2.0}]
            rect m4 [expr {$wall_x - $half_shield}] [expr {-$pitch_y}] [expr {$wall_x + $half_shield}] $wall_y2
        }
    }

    # Shields on DUMMY, wide enough to cover the longest bus
    set top_left [expr {min(-$pitch_x + $px1, $top_centre - $widest - $bus_space - $strap_width)}]
    set top_right [expr {max($cols * $pitch_x + $px2, $top_centre + $widest + $bus_space + $strap_width)}]
    set bottom_left [expr {min(-$pitch_x + $tx1, $bottom_centre - $widest - $bus_space - $strap_width)}]
    set bottom_right [expr {max($cols * $pitch_x + $tx2, $bottom_centre + $widest + $bus_space + $strap_width)}]
    for {set track 0} {$track <= $count} {incr track} {
        set y1 [expr {$top_edge + 2 * $track * $slot}]
        rect m3 $top_left $y1 $top_right [expr {$y1 + $bus_width}]
        set y2 [expr {$bottom_edge - 2 * $track * $slot}]
        rect m4 $bottom_left [expr {$y2 - $bus_width}] $bottom_right $y2
    }

    # Shield straps at both ends, and links from the first shield down to
    # the corner dummies
    foreach x1 [list $top_left [expr {$top_right - $strap_width}]] {
        rect m3 $x1 $top_edge [expr {$x1 + $strap_width}] $shield_top
    }
    foreach x1 [list [expr {-$pitch_x + $px1}] [expr {$cols * $pitch_x + $px2 - $strap_width}]] {
        rect m3 $x1 [expr {$top_dummy_y + $py2 - 0.1}] [expr {$x1 + $strap_width}] [expr {$top_edge + $bus_width}]
    }
    foreach x1 [list $bottom_left [expr {$bottom_right - $strap_width}]] {
        rect m4 $x1 $shield_bottom [expr {$x1 + $strap_width}] $bottom_edge
    }
    foreach x1 [list [expr {-$pitch_x + $tx1}] [expr {$cols * $pitch_x + $tx2 - $strap_width}]] {
        rect m4 $x1 [expr {$bottom_edge - $bus_width}] [expr {$x1 + $strap_width}] [expr {$bottom_dummy_y + $ty1 + 0.1}]
    }

    # Track order outwards from the array. A quiet group takes the first
    # top track, so that its leads end there and cross no other bus.
    set order $letters
    if {$quiet ne ""} {
        set order [concat $quiet [lsearch -all -inline -not -exact $letters $quiet]]
    }
    set quiet_cols [expr {$quiet eq "" ? {} : [lsearch -all $columns $quiet]}]
    set quiet_y [expr {$top_edge + $slot + $bus_width / 2.0}]

    # Leads: top plate up in met4, bottom plate down in met3
    set pins {}
    set bottom_y [expr {$py1}]
    for {set col 0} {$col < $cols} {incr col} {
        set x [expr {$col * $pitch_x}]
        set lx [lindex $top_leads $col]
        set bridge_y [expr {$top_row_y + $ty2 - $bridge}]
        set lead_end [expr {$col in $quiet_cols ? $quiet_y + $pad / 2.0 : $top_end}]
        rect m4 [expr {$lx - $half_lead}] $bridge_y [expr {$x + $tx1 + 0.5}] [expr {$top_row_y + $ty2}]
        rect m4 [expr {$lx - $half_lead}] $bridge_y [expr {$lx + $half_lead}] $lead_end
        set bx [lindex $bottom_leads $col]
        rect m3 [expr {$bx - $half_lead}] $bottom_y [expr {$x + $px1 + 0.1}] [expr {$bottom_y + $bridge}]
        rect m3 [expr {$bx - $half_lead}] $bottom_end [expr {$bx + $half_lead}] [expr {$bottom_y + $bridge}]
    }

    # Buses, one track each, centred on the common centroid of the leads
    set track 0
    foreach letter $order {
        set half [lindex $half_bus [lsearch $letters $letter]]
        set where [lsearch -all $columns $letter]
        set y1 [expr {$top_edge + (2 * $track + 1) * $slot}]
        if {$letter ne $quiet} {
            rect m3 [expr {$top_centre - $half}] $y1 [expr {$top_centre + $half}] [expr {$y1 + $bus_width}]
        }
        set y2 [expr {$bottom_edge - (2 * $track + 1) * $slot}]
        rect m4 [expr {$bottom_centre - $half}] [expr {$y2 - $bus_width}] [expr {$bottom_centre + $half}] $y2
        foreach col $where {
            set lx [lindex $top_leads $col]
            set yc [expr {$y1 + $bus_width / 2.0}]
            if {$letter ne $quiet} {
                rect via3 [expr {$lx - $half_via}] [expr {$yc - $half_via}] [expr {$lx + $half_via}] [expr {$yc + $half_via}]
            }
            set bx [lindex $bottom_leads $col]
            set yc [expr {$y2 - $bus_width / 2.0}]
            rect via3 [expr {$bx - $half_via}] [expr {$yc - $half_via}] [expr {$bx + $half_via}] [expr {$yc + $half_via}]
        }
        set first [lindex $where 0]
        set lx [lindex $top_leads $first]
        set bx [lindex $bottom_leads $first]
        if {$letter ne $quiet} {
            dict set pins T$letter [list m4 [expr {$lx - $half_lead}] [expr {$top_end - $lead_width}] [expr {$lx + $half_lead}] $top_end]
        }
        dict set pins B$letter [list m3 [expr {$bx - $half_lead}] $bottom_end [expr {$bx + $half_lead}] [expr {$bottom_end + $lead_width}]]
        incr track
    }

    # Quiet bus in met2 under a met3 plate on DUMMY, which fills the first
    # top track and the space beside it, so that the other groups' leads
    # pass over ground. Met2 shields on DUMMY flank the bus, because without
    # them its fringe reaches the next top bus past the plate's edge. Its
    # pin leaves beside the bus on the left-hand side. The plate is over
    # 3 um wide, so met3 keeps the larger spacing of wide metal from it.
    if {$quiet ne ""} {
        set half_pad [expr {$pad / 2.0}]
        set hole [expr {$half_pad + $wide_space}]
        set half_bus_width [expr {$bus_width / 2.0}]
        rect m3 $top_left $top_edge $top_right [expr {$top_edge + 2 * $slot + $bus_width}]
        set pin_x [expr {min($top_left, $bottom_left) - $wide_space - $half_pad}]
        set quiet_right [expr {max($top_centre + [lindex $half_bus [lsearch $letters $quiet]],
                                   [lindex $top_leads [lindex $quiet_cols end]] + $half_pad)}]
        rect m2 [expr {$pin_x - $half_pad}] [expr {$quiet_y - $half_bus_width}] $quiet_right [expr {$quiet_y + $half_bus_width}]

        set ties [list [expr {$top_left + $strap_width / 2.0}] [expr {$top_right - $strap_width / 2.0}]]
        foreach col [lrange $quiet_cols 1 end] previous [lrange $quiet_cols 0 end-1] {
            lappend ties [expr {([lindex $top_leads $col] + [lindex $top_leads $previous]) / 2.0}]
        }
        foreach side {-1 1} {
            set yc [expr {$quiet_y + $side * ($bus_width + 0.3)}]
            rect m2 $top_left [expr {$yc - $half_bus_width}] $top_right [expr {$yc + $half_bus_width}]
            foreach tx $ties {
                rect via2 [expr {$tx - 0.14}] [expr {$yc - 0.14}] [expr {$tx + 0.14}] [expr {$yc + 0.14}]
            }
        }

        foreach col $quiet_cols {
            set lx [lindex $top_leads $col]
            setbox [expr {$lx - $hole}] [expr {$quiet_y - $hole}] [expr {$lx + $hole}] [expr {$quiet_y + $hole}]
            erase m3
        }

        # A cap on DUMMY over each landing, joined to the wall beside it,
        # because the extractor couples the pad's upper edge to met4 as far
        # as 8 um above, where a route over the array may run
        foreach col $quiet_cols {
            set lx [lindex $top_leads $col]
            set wall_x [expr {($col * $pitch_x - $pitch_x + $sx2 + $lx - $half_lead) / 2.0}]
            set cap_y [expr {$quiet_y + $half_pad + 0.3}]
            rect m4 [expr {$wall_x - $half_shield}] $cap_y [expr {$lx + $half_pad + 0.3}] [expr {$cap_y + $shield_width}]
        }
        foreach px [concat $pin_x [lmap col $quiet_cols {lindex $top_leads $col}]] {
            rect m3 [expr {$px - $half_pad}] [expr {$quiet_y - $half_pad}] [expr {$px + $half_pad}] [expr {$quiet_y + $half_pad}]
            rect m4 [expr {$px - $half_pad}] [expr {$quiet_y - $half_pad}] [expr {$px + $half_pad}] [expr {$quiet_y + $half_pad}]
            rect via2 [expr {$px - 0.14}] [expr {$quiet_y - 0.14}] [expr {$px + 0.14}] [expr {$quiet_y + 0.14}]
            rect via3 [expr {$px - $half_via}] [expr {$quiet_y - $half_via}] [expr {$px + $half_via}] [expr {$quiet_y + $half_via}]
        }
        dict set pins T$quiet [list m4 [expr {$pin_x - $half_pad}] [expr {$quiet_y - $half_pad}] \
                                    [expr {$pin_x + $half_pad}] [expr {$quiet_y + $half_pad}]]
    }

    # Dummy ring pin on the left dummy column, pins in subcircuit order
    set dx [expr {-$pitch_x + ($px1 + $px2) / 2.0}]
    dict set pins DUMMY [list m3 [expr {$dx - 0.5}] -0.5 [expr {$dx + 0.5}] 0.5]
    set ordered {}
    foreach name [concat {*}[lmap letter $letters {list T$letter B$letter}] DUMMY] {
        lappend ordered $name {*}[dict get $pins $name]
    }
    return $ordered
}

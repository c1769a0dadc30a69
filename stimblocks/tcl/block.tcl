# ----------------------------------------------------------------------------
# block.tcl    place library cells in rings and route them on met4
# ----------------------------------------------------------------------------

# A block is a set of groups, each one library cell (or a finished block)
# with the net on each of its pins. Groups stand in rows inside regions,
# regions are stacked in columns, and every pin is taken up a via stack to a
# met4 riser that ends in a band of met4 tracks above the cells, one track
# for each net. Cells in a region "above" stand over the band and reach it
# downwards.

proc stimlayout::block_defaults {} {
    return {groups {} regions {{ptap ptap 0} {own own 0} {nwell nwell 0}} ports {} ring 0.5 space 0.5 \
            gap 1.5 region_gap 3.0 well_surround 0.4 riser_pitch 0.7 riser_width 0.3 track_pitch 0.8 \
            track_width 0.4 band_gap 1.0 scan_step 0.05 quiet {} shield VSS quiet_space 2.1 order {} cell block flatten 0}
}

proc stimlayout::block_check {parameters} {
    foreach key {groups regions ports ring space gap cell} {
        if {![dict exists $parameters $key]} {error "block: $key is missing"}
    }
    set regions {}
    foreach region [dict get $parameters regions] {
        lassign $region name kind column
        if {$kind ni {ptap nwell own above}} {
            error "block: region $name is $kind, not ptap, nwell, own or above"
        }
        if {![string is integer -strict $column] || $column < 0} {error "block: region $name has no column"}
        lappend regions $name
    }
    set names {}
    foreach group [dict get $parameters groups] {
        foreach key {name primitive parameters region row nets} {
            if {![dict exists $group $key]} {error "block: a group has no $key"}
        }
        set name [dict get $group name]
        if {$name in $names} {error "block: group $name is given twice"}
        lappend names $name
        if {[dict get $group region] ni $regions} {
            error "block: group $name stands in region [dict get $group region], which is not listed"
        }
    }
    if {![llength $names]} {error "block: no groups to place"}
}

# ----------------------------------------------------------------------------
# Paint queries on a flat copy of a cell
# ----------------------------------------------------------------------------

# 1 where any of the layers has paint in the box of the loaded cell
proc stimlayout::block_has {layers x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    select clear
    foreach layer $layers {select more area $layer}
    set found [lindex [what -list] 0]
    select clear
    return [expr {[llength $found] > 0}]
}

# Keep-outs of a via stack from a pin of layer at x, yc, with the pin's own
# bar from bar_y1 to bar_y2. Stacks end on met4, which library cells leave free.
proc stimlayout::block_stack_fits {layer x yc bar_y1 bar_y2} {
    set m1 {m1 mcon via1}
    set m2 {m2 via1 via2}
    set m3 {m3 via2 via3}
    switch -- $layer {
        m1 {
            if {$yc + 0.13 > $bar_y2 && [block_has $m1 [expr {$x - 0.30}] [expr {$bar_y2 + 0.005}] [expr {$x + 0.30}] [expr {$yc + 0.27}]]} {
                return 0
            }
            if {$yc - 0.13 < $bar_y1 && [block_has $m1 [expr {$x - 0.30}] [expr {$yc - 0.27}] [expr {$x + 0.30}] [expr {$bar_y1 - 0.005}]]} {
                return 0
            }
            if {[block_has $m2 [expr {$x - 0.33}] [expr {$yc - 0.30}] [expr {$x + 0.33}] [expr {$yc + 0.30}]]} {return 0}
            if {[block_has $m3 [expr {$x - 0.68}] [expr {$yc - 0.46}] [expr {$x + 0.68}] [expr {$yc + 0.46}]]} {return 0}
        }
        m2 {
            if {[block_has $m3 [expr {$x - 0.68}] [expr {$yc - 0.46}] [expr {$x + 0.68}] [expr {$yc + 0.46}]]} {return 0}
        }
        m3 {}
        default {error "block: no via stack from $layer"}
    }
    return 1
}

# x positions on a pin's bar, walking out from its label, where a stack
# fits. A landing pad may hang over the bar's end, by less than 0.1 um of
# its half width, so that it always overlaps the bar.
proc stimlayout::block_pin_places {scan layer x y1 y2 step} {
    load $scan -silent
    set yc [expr {($y1 + $y2) / 2.0}]
    set carriers {m1 {m1 mcon via1} m2 {m2 via1 via2} m3 {m3 via2 via3}}
    set places {}
    foreach direction {1 -1} {
        for {set k [expr {$direction > 0 ? 0 : 1}]} {1} {incr k} {
            set px [on_grid [expr {$x + $direction * $k * $step}]]
            if {![block_has [dict get $carriers $layer] [expr {$px - 0.10}] [expr {$yc - 0.01}] [expr {$px + 0.10}] [expr {$yc + 0.01}]]} break
            if {[block_stack_fits $layer $px $yc $y1 $y2]} {lappend places $px}
        }
    }
    return [lsort -real -unique $places]
}

# ----------------------------------------------------------------------------
# Via stacks up to met4
# ----------------------------------------------------------------------------

proc stimlayout::block_via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc stimlayout::block_via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc stimlayout::block_via3 {x y} {
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# The met3 landing of a stack is widened along x to the least met3 area
proc stimlayout::block_stack {layer x y} {
    switch -- $layer {
        m1 {block_via1 $x $y; block_via2 $x $y; block_via3 $x $y}
        m2 {block_via2 $x $y; block_via3 $x $y}
        m3 {block_via3 $x $y}
    }
    if {$layer ne "m3"} {
        rect m3 [expr {$x - 0.38}] [expr {$y - 0.16}] [expr {$x + 0.38}] [expr {$y + 0.16}]
    }
}

# A run down from above the band to a net's track: met4 switches to met3 at
# the band's upper edge, because the tracks themselves are met4
proc stimlayout::block_drop {layer x y band_top track_y half} {
    if {$layer eq "m4"} {
        rect m4 [expr {$x - $half}] [expr {$band_top - 0.32}] [expr {$x + $half}] $y
        block_via3 $x [expr {$band_top - 0.16}]
    } else {
        rect m3 [expr {$x - $half}] $band_top [expr {$x + $half}] $y
    }
    rect m3 [expr {$x - $half}] [expr {$track_y - 0.16}] [expr {$x + $half}] $band_top
    block_via3 $x $track_y
}

# Height that two risers share: one that rises from y reaches the band
# above, one from a quiet net runs down from y to the quiet band below
proc stimlayout::block_spans_meet {y down oy odown} {
    if {$down == $odown} {return 1e9}
    set rising [expr {$down ? $oy : $y}]
    set falling [expr {$down ? $y : $oy}]
    return [expr {$falling + 0.5 - $rising}]
}

# Whether a riser at x would stand within a pitch of another net's riser
proc stimlayout::block_clashes {x net taken pitch} {
    foreach other $taken {
        lassign $other ox oy owide onet odown
        if {$onet ne $net && abs($ox - $x) < $pitch - 1e-6} {return 1}
    }
    return 0
}

# Lane for the quiet runs down the far left: at most base, and quiet_space
# clear of every lane of another net that runs down beside the cells above
proc stimlayout::block_far_lane {base lanes shield quiet_space} {
    set lane $base
    foreach {net x} $lanes {
        if {![string is double -strict $x]} {error "block: lane of net $net at {$x} is no position"}
        if {$net ne $shield} {set lane [expr {min($lane, $x - $quiet_space)}]}
    }
    return [on_grid $lane]
}

# Nets whose run over a cell above the band crosses x: each runs from its
# pin to the right-hand edge
proc stimlayout::block_runs_over {x runs} {
    set crossed {}
    foreach {net start} $runs {
        if {![string is double -strict $start]} {error "block: run of net $net from {$start} is no position"}
        if {$start < $x} {lappend crossed $net}
    }
    return $crossed
}

# Nets of the band from the bottom up: the ports, then the inner nets that
# order names in its order, then the other inner nets sorted
proc stimlayout::block_track_order {ports inner order} {
    foreach net $order {
        if {$net in $ports} {error "block: port $net stands in the order of inner nets"}
        if {$net ni $inner} {error "block: net $net of the track order reaches no pin"}
    }
    if {[llength [lsort -unique $order]] != [llength $order]} {error "block: the track order names a net twice"}
    set rest {}
    foreach net [lsort $inner] {
        if {$net ni $order} {lappend rest $net}
    }
    return [concat $ports $order $rest]
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

# Rows of one region, top row first: {group dx dy} for each cell, with the
# content's size, the cells' lower left corner at 0 0
proc stimlayout::block_rows {groups boxes gap} {
    set rows {}
    foreach group $groups {dict lappend rows [dict get $group row] $group}
    set heights {}
    set width 0
    foreach row [lsort -integer [dict keys $rows]] {
        set height 0
        set row_width 0
        foreach group [dict get $rows $row] {
            lassign [dict get $boxes [dict get $group name]] x1 y1 x2 y2
            set height [expr {max($height, $y2 - $y1)}]
            set row_width [expr {$row_width + ($row_width > 0 ? $gap : 0) + $x2 - $x1}]
        }
        lappend heights $row $height
        set width [expr {max($width, $row_width)}]
    }
    set total [expr {-$gap}]
    foreach {row height} $heights {set total [expr {$total + $height + $gap}]}

    set places {}
    set top $total
    foreach {row height} $heights {
        set x 0.0
        foreach group [dict get $rows $row] {
            lassign [dict get $boxes [dict get $group name]] x1 y1 x2 y2
            set dy [expr {$top - $height + ($height - ($y2 - $y1)) / 2.0 - $y1}]
            lappend places [list $group [on_grid [expr {$x - $x1}]] [on_grid $dy]]
            set x [expr {$x + $x2 - $x1 + $gap}]
        }
        set top [expr {$top - $height - $gap}]
    }
    return [list $places [on_grid $width] [on_grid $total]]
}

# ----------------------------------------------------------------------------
# Draw
# ----------------------------------------------------------------------------

proc stimlayout::block_draw {parameters} {
    set cell [dict get $parameters cell]
    foreach key {ring space gap region_gap well_surround riser_pitch riser_width track_pitch track_width \
                 band_gap scan_step quiet shield quiet_space} {
        set $key [dict get $parameters $key]
    }
    set half [expr {$riser_width / 2.0}]

    # Library cells, each made once, with a flat copy to scan
    set made {}
    set boxes {}
    foreach group [dict get $parameters groups] {
        set child [dict get $group parameters cell]
        if {![dict exists $made $child]} {
            dict set made $child [make_cell [dict get $group primitive] [dict get $group parameters]]
            load $child -silent
            select top cell
            flatten ${child}_scan
        }
        dict set boxes [dict get $group name] [cell_bbox $child]
    }

    # Regions, column by column from the left and from the bottom up. A
    # column whose cells have met4 pins on their right-hand edge keeps a
    # gap wide enough for one riser per pin.
    set placed {}
    set rings {}
    set above {}
    set x 0.0
    set columns {}
    foreach region [dict get $parameters regions] {dict lappend columns [lindex $region 2] $region}
    set column_tops {}
    foreach column [lsort -integer [dict keys $columns]] {
        set y 0.0
        set right $x
        set edge_pins 0
        set first_placed [llength $placed]
        set first_ring [llength $rings]
        foreach region [dict get $columns $column] {
            lassign $region name kind
            set members {}
            foreach group [dict get $parameters groups] {
                if {[dict get $group region] eq $name} {lappend members $group}
            }
            if {![llength $members]} continue
            foreach group $members {
                foreach {pin layer px1 py1 px2 py2} [dict get $made [dict get $group parameters cell]] {
                    if {$layer eq "m4" || $kind eq "above"} {incr edge_pins}
                }
            }
            lassign [block_rows $members $boxes $gap] places width height
            if {$kind eq "above"} {
                lappend above [list $name $x $places $width $height]
                set right [expr {max($right, $x + $width)}]
                continue
            }
            if {$kind eq "own"} {
                set margin 0.0
                set inset 0.0
            } else {
                set margin [expr {$ring + ($kind eq "nwell" ? $well_surround : 0.0)}]
                set inset $space
                set hole_w [on_grid [expr {$width + 2 * $space}]]
                set hole_h [on_grid [expr {$height + 2 * $space}]]
                set ring_cell ${cell}_${name}_ring
                set net [expr {$kind eq "nwell" ? "VDD" : "VSS"}]
                set primitive [expr {$kind eq "nwell" ? "nwell_ring" : "ptap_ring"}]
                dict set made $ring_cell [make_cell $primitive [list width $hole_w height $hole_h ring $ring net $net cell $ring_cell]]
                lassign [ring_hole $hole_w $hole_h] hx1 hy1 hx2 hy2
                load $ring_cell -silent
                select top cell
                flatten ${ring_cell}_scan
                lappend rings [list $ring_cell [on_grid [expr {$x + $margin - $hx1}]] [on_grid [expr {$y + $margin - $hy1}]] $net]
            }
            foreach place $places {
                lassign $place group dx dy
                lappend placed [list $group [on_grid [expr {$x + $margin + $inset + $dx}]] [on_grid [expr {$y + $margin + $inset + $dy}]]]
            }
            set y [expr {$y + $height + 2 * ($margin + $inset) + $region_gap}]
            set right [expr {max($right, $x + $width + 2 * ($margin + $inset))}]
        }
        set x [on_grid [expr {$right + max($region_gap, 1.0 + $riser_pitch * $edge_pins)}]]
        lappend column_tops [list $first_placed [llength $placed] $first_ring [llength $rings] $y]
    }

    # Every column stands up to the same height, so that its risers to the
    # band stay short
    set highest 0.0
    foreach top $column_tops {set highest [expr {max($highest, [lindex $top 4])}]}
    foreach top $column_tops {
        lassign $top placed1 placed2 ring1 ring2 y
        set lift [on_grid [expr {$highest - $y}]]
        for {set index $placed1} {$index < $placed2} {incr index} {
            set item [lindex $placed $index]
            lset placed $index 2 [on_grid [expr {[lindex $item 2] + $lift}]]
        }
        for {set index $ring1} {$index < $ring2} {incr index} {
            set item [lindex $rings $index]
            lset rings $index 2 [on_grid [expr {[lindex $item 2] + $lift}]]
        }
    }

    # Every pin that a net reaches, with the places where its stack fits.
    # A met4 pin on a cell's right-hand edge gets a stub to a riser beside it.
    set pins {}
    set edges {}
    foreach item $placed {
        lassign $item group dx dy
        set child [dict get $group parameters cell]
        foreach {name layer px1 py1 px2 py2} [dict get $made $child] {
            if {![dict exists $group nets $name]} {error "block: group [dict get $group name] leaves pin $name open"}
            set net [dict get $group nets $name]
            set where "[dict get $group name]/$name"
            if {$layer eq "m4"} {
                lappend edges [list $net [on_grid [expr {$dx + $px2}]] [on_grid [expr {$dy + ($py1 + $py2) / 2.0}]] \
                                    [expr {$py2 - $py1}] $where]
                continue
            }
            set places [block_pin_places ${child}_scan $layer $px1 $py1 $py2 $scan_step]
            lappend pins [list $net $layer $dx $dy $px1 $py1 $py2 $places $where]
        }
    }
    foreach item $rings {
        lassign $item ring_cell dx dy net
        foreach {name layer px1 py1 px2 py2} [dict get $made $ring_cell] {
            set py1 [expr {$py1 - $ring / 2.0}]
            set py2 [expr {$py2 + $ring / 2.0}]
            set places [block_pin_places ${ring_cell}_scan $layer $px1 $py1 $py2 $scan_step]
            lappend pins [list $net $layer $dx $dy $px1 $py1 $py2 $places "$ring_cell/$name"]
        }
    }

    # Pins of the cells above the band, by the side of the cell that each
    # faces: one facing the band drops straight into it, one facing left or
    # away from the band runs out to the side of the cell and down. Their
    # places in the band are kept from the risers.
    set taken {}
    set above_pins {}
    foreach region $above {
        lassign $region name ax places width height
        foreach place $places {
            lassign $place group dx dy
            set child [dict get $group parameters cell]
            lassign [dict get $boxes [dict get $group name]] cx1 cy1 cx2 cy2
            foreach {pin layer px1 py1 px2 py2} [dict get $made $child] {
                if {![dict exists $group nets $pin]} {error "block: group [dict get $group name] leaves pin $pin open"}
                set net [dict get $group nets $pin]
                set reach [list [expr {$py1 - $cy1}] bottom [expr {$px1 - $cx1}] left [expr {$cy2 - $py2}] top]
                set facing [lindex [lsort -real -stride 2 -index 0 $reach] 1]
                set x [on_grid [expr {$ax + $dx + ($px1 + $px2) / 2.0}]]
                lappend above_pins [list $facing $net $layer $x [expr {$dy + $py1}] [expr {$dy + $py2}] \
                                         [expr {$ax + $dx + $cx1}] [expr {$dy + $cy2}] $group $child $dx $dy]
                if {$facing eq "bottom" && $net in $quiet} {
                    error "block: quiet pin $pin of [dict get $group name] faces the band, which it must not cross"
                }
                if {$facing eq "bottom"} {lappend taken [list $x 1e9 0 $net 0]}
            }
        }
    }
    set left_index 0
    set lefts {}
    foreach entry [lsort -real -index 4 $above_pins] {
        if {[lindex $entry 0] ne "left" || [lindex $entry 1] in $quiet} continue
        set lx [on_grid [expr {[lindex $entry 6] - 1.0 - $left_index * $riser_pitch}]]
        incr left_index
        lappend lefts [concat $entry $lx]
        lappend taken [list $lx 1e9 0 [lindex $entry 1] 0]
    }

    # Pins on the far side of a cell above the band run over it and down
    # beside its right-hand edge, the rightmost pin lowest and nearest
    set wrap_x 0.0
    foreach region $above {
        set wrap_x [expr {max($wrap_x, [lindex $region 1] + [lindex $region 3] + 1.0)}]
    }
    set wraps {}
    foreach entry [lsort -real -decreasing -index 3 $above_pins] {
        if {[lindex $entry 0] ne "top" || [lindex $entry 1] in $quiet} continue
        set lane [on_grid [expr {$wrap_x + [llength $wraps] * $riser_pitch}]]
        lappend wraps [concat $entry $lane]
        lappend taken [list $lane 1e9 0 [lindex $entry 1] 0]
    }

    # Edge pins first, the highest nearest its cell, so that no stub crosses
    # a riser. Then one riser for each pin, the most constrained first. Pins
    # of one net may share a riser where their stacks stand apart.
    set risers {}
    set stubs {}
    set next_edge {}
    foreach entry [lsort -real -decreasing -index 2 $edges] {
        lassign $entry net edge_x y height where
        set key $edge_x
        if {![dict exists $next_edge $key]} {dict set next_edge $key [expr {$edge_x + 0.6 + $half}]}
        set rx [on_grid [dict get $next_edge $key]]

        # A pin of a cell above the band may drop into the gap, so the
        # riser steps past it
        while {[block_clashes $rx $net $taken $riser_pitch]} {set rx [on_grid [expr {$rx + $riser_pitch}]]}
        dict set next_edge $key [expr {$rx + $riser_pitch}]
        lappend taken [list $rx $y 0 $net 0]
        lappend risers [list $net m4 $rx $y 0]
        lappend stubs [list $edge_x $rx $y $height]
    }
    set order {}
    foreach pin $pins {lappend order [list [llength [lindex $pin 7]] $pin]}
    foreach entry [lsort -integer -index 0 $order] {
        lassign [lindex $entry 1] net layer dx dy px py1 py2 places where
        if {![llength $places]} {error "block: no via stack fits on pin $where"}
        set y [on_grid [expr {$dy + ($py1 + $py2) / 2.0}]]
        set wide [expr {$layer ne "m3"}]
        set down [expr {$net in $quiet}]
        set best {}
        foreach place $places {
            set x [on_grid [expr {$place + $dx}]]
            set free 1
            foreach other $taken {
                lassign $other ox oy owide onet odown
                set distance [expr {abs($ox - $x)}]
                if {$distance < 1e-6 && $onet eq $net && abs($oy - $y) >= 0.7} continue
                set shared [block_spans_meet $y $down $oy $odown]
                if {$shared <= 0} continue
                if {$distance < $riser_pitch - 1e-6} {set free 0; break}
                if {$wide && $owide && $distance < 1.06 && abs($oy - $y) < 0.62} {set free 0; break}

                # A quiet riser keeps its distance wherever it runs beside
                # another net for more than a short overlap
                if {($down || $odown) && !($down && $odown) && $onet ne $shield && $net ne $shield &&
                    $shared > 3.0 && $distance < $quiet_space - 1e-6} {set free 0; break}
            }
            if {!$free} continue
            set cost [expr {abs($place - $px)}]
            if {$best eq {} || $cost < [lindex $best 1]} {set best [list $x $cost]}
        }
        if {$best eq {}} {
            set near {}
            foreach other $taken {
                set ox [lindex $other 0]
                if {$ox > [lindex $places 0] + $dx - 1.5 && $ox < [lindex $places end] + $dx + 1.5} {lappend near $other}
            }
            error "block: no free riser track for pin $where, whose stack fits at [llength $places] places from [expr {[lindex $places 0] + $dx}] to [expr {[lindex $places end] + $dx}], beside risers $near"
        }
        set x [lindex $best 0]
        lappend taken [list $x $y $wide $net $down]
        lappend risers [list $net $layer $x $y $down]
    }

    # Place the cells below the band
    load ${cell}_draft -silent
    tech unlock *
    foreach item $placed {
        lassign $item group dx dy
        setbox $dx $dy $dx $dy
        getcell [dict get $group parameters cell] child 0 0
    }
    foreach item $rings {
        lassign $item ring_cell dx dy
        setbox $dx $dy $dx $dy
        getcell $ring_cell child 0 0
    }
    lassign [cell_bbox ${cell}_draft] all_x1 all_y1 all_x2 all_y2

    # Nets in the band, ports first
    set nets {}
    foreach riser $risers {
        set net [lindex $riser 0]
        if {$net ni $nets && $net ni $quiet} {lappend nets $net}
    }
    foreach entry $above_pins {
        set net [lindex $entry 1]
        if {$net ni $nets && $net ni $quiet} {lappend nets $net}
    }
    set ports [dict get $parameters ports]
    foreach port $ports {
        if {$port ni $nets} {error "block: port $port reaches no pin"}
    }
    set inner {}
    foreach net $nets {
        if {$net ni $ports} {lappend inner $net}
    }
    set nets [block_track_order $ports $inner [dict get $parameters order]]
    set band_y [on_grid [expr {$all_y2 + $band_gap}]]
    set first [expr {$band_y + 0.33 + 0.35 + $track_width / 2.0}]
    set index 0
    foreach net $nets {
        set track_y($net) [on_grid [expr {$first + $index * $track_pitch}]]
        incr index
    }
    set band_top [on_grid [expr {$first + ($index - 1) * $track_pitch + $track_width / 2.0 + 0.35 + 0.33}]]

    # Stubs from edge pins, stacks, met4 risers up to the band, met3 through
    # it to the net's track
    set quiet_risers {}
    foreach stub $stubs {
        lassign $stub edge_x rx y height
        set h [expr {max($height, 0.3) / 2.0}]
        rect m4 [expr {$edge_x - 0.1}] [expr {$y - $h}] [expr {$rx + $half}] [expr {$y + $h}]
    }
    foreach riser $risers {
        lassign $riser net layer x y down
        if {$layer ne "m4"} {block_stack $layer $x $y}
        if {$down} {
            lappend quiet_risers [list $net $x $y]
            continue
        }
        rect m4 [expr {$x - $half}] [expr {$y - 0.165}] [expr {$x + $half}] [expr {$band_y + 0.32}]
        block_via3 $x [expr {$band_y + 0.16}]
        rect m3 [expr {$x - $half}] $band_y [expr {$x + $half}] [expr {$track_y($net) + 0.16}]
        block_via3 $x $track_y($net)
        lappend ends($net) $x
    }

    # Cells above the band and the runs from their pins
    set y_above [on_grid [expr {$band_top + $region_gap}]]
    foreach region $above {
        lassign $region name ax places
        foreach place $places {
            lassign $place group dx dy
            setbox [expr {$ax + $dx}] [expr {$y_above + $dy}] [expr {$ax + $dx}] [expr {$y_above + $dy}]
            getcell [dict get $group parameters cell] child 0 0
        }
    }
    foreach entry $above_pins {
        lassign $entry facing net layer x y1 y2
        if {$facing ne "bottom" || $net in $quiet} continue
        block_drop $layer $x [expr {$y_above + $y2}] $band_top $track_y($net) $half
        lappend ends($net) $x
    }
    foreach entry $lefts {
        lassign $entry facing net layer x y1 y2
        set lx [lindex $entry end]
        set y [expr {$y_above + ($y1 + $y2) / 2.0}]
        rect $layer [expr {$lx - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        block_drop $layer $lx [expr {$y + $half}] $band_top $track_y($net) $half
        lappend ends($net) $lx
    }
    set top_index 0
    foreach entry $wraps {
        lassign $entry facing net layer x y1 y2 cx1 cy2
        set lane [lindex $entry end]
        set over [on_grid [expr {$y_above + $cy2 + 1.0 + $top_index * $riser_pitch}]]
        incr top_index
        rect $layer [expr {$x - $half}] [expr {$y_above + $y1}] [expr {$x + $half}] [expr {$over + $half}]
        rect $layer [expr {$x - $half}] [expr {$over - $half}] [expr {$lane + $half}] [expr {$over + $half}]
        block_drop $layer $lane [expr {$over + $half}] $band_top $track_y($net) $half
        lappend ends($net) $lane
    }

    # Quiet band below the cells: each quiet net's track between two tracks
    # of the shield net, joined at the left-hand end and run up the left side
    # to the shield's track in the band. A quiet pin above the band runs
    # out to the left, over its cell where it faces up, and down the far
    # left side, outside both bands and clear of other nets' lanes.
    if {[llength $quiet]} {
        set tw [expr {$track_width / 2.0}]
        set quiet_top [on_grid [expr {$all_y1 - $band_gap}]]
        set y [expr {$quiet_top - 0.33 - 0.35 - $tw}]
        set shields {}
        foreach net $quiet {
            lappend shields [on_grid $y]
            set quiet_y($net) [on_grid [expr {$y - $track_pitch}]]
            set y [expr {$y - 2 * $track_pitch}]
        }
        lappend shields [on_grid $y]
        set strap_x [on_grid [expr {$all_x1 - 3.0}]]
        set lanes {}
        foreach entry $lefts {lappend lanes [lindex $entry 1] [lindex $entry end]}
        set far_x [block_far_lane [expr {$all_x1 - 4.5}] $lanes $shield $quiet_space]
        set runs {}
        foreach entry $wraps {lappend runs [lindex $entry 1] [lindex $entry 3]}
        set quiet_right $strap_x
        foreach riser $quiet_risers {
            lassign $riser net x y
            if {![info exists quiet_y($net)]} {error "block: quiet net $net has no track"}
            rect m4 [expr {$x - $half}] [expr {$quiet_top + 0.32}] [expr {$x + $half}] [expr {$y + 0.165}]
            block_via3 $x [expr {$quiet_top + 0.16}]
            rect m3 [expr {$x - $half}] [expr {$quiet_y($net) - 0.16}] [expr {$x + $half}] $quiet_top
            block_via3 $x $quiet_y($net)
            lappend quiet_ends($net) $x
            set quiet_right [expr {max($quiet_right, $x)}]
        }
        set far_index 0
        foreach entry [lsort -real -index 3 $above_pins] {
            lassign $entry facing net layer x y1 y2 cx1 cy2
            if {$net ni $quiet} continue
            set lane [on_grid [expr {$far_x - $far_index * $riser_pitch}]]
            set over [on_grid [expr {$y_above + $cy2 + 1.0 + ($top_index + $far_index) * $riser_pitch}]]
            incr far_index
            if {$facing eq "top"} {
                set crossed [block_runs_over $x $runs]
                if {[llength $crossed]} {
                    error "block: quiet net $net leaves its cell upwards at $x, where the runs of $crossed pass over it"
                }
                rect $layer [expr {$x - $half}] [expr {$y_above + $y1}] [expr {$x + $half}] [expr {$over + $half}]
                rect $layer [expr {$lane - $half}] [expr {$over - $half}] [expr {$x + $half}] [expr {$over + $half}]
                set start [expr {$over + $half}]
            } else {
                set y [expr {$y_above + ($y1 + $y2) / 2.0}]
                rect $layer [expr {$lane - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
                set start [expr {$y + $half}]
            }
            if {$layer eq "m4"} {
                rect m4 [expr {$lane - $half}] [expr {$quiet_top + 0.32}] [expr {$lane + $half}] $start
                block_via3 $lane [expr {$quiet_top + 0.16}]
            } else {
                rect m3 [expr {$lane - $half}] $quiet_top [expr {$lane + $half}] $start
            }
            rect m3 [expr {$lane - $half}] [expr {$quiet_y($net) - 0.16}] [expr {$lane + $half}] $quiet_top
            block_via3 $lane $quiet_y($net)
            lappend quiet_ends($net) $lane
        }
        foreach net $quiet {
            if {![info exists quiet_ends($net)]} {error "block: quiet net $net reaches no pin"}
            set x1 [expr {[tcl::mathfunc::min {*}$quiet_ends($net)] - 0.2}]
            set x2 [expr {max([tcl::mathfunc::max {*}$quiet_ends($net)] + 0.2, $x1 + 1.0)}]
            rect m4 $x1 [expr {$quiet_y($net) - $tw}] $x2 [expr {$quiet_y($net) + $tw}]
            set quiet_right [expr {max($quiet_right, $x2)}]
        }
        foreach y $shields {
            rect m4 [expr {$strap_x - 0.2}] [expr {$y - $tw}] [expr {$quiet_right + 1.0}] [expr {$y + $tw}]
            block_via3 $strap_x $y
        }
        if {![info exists track_y($shield)]} {error "block: the shield net $shield has no track in the band"}
        rect m3 [expr {$strap_x - $half}] [expr {[lindex $shields end] - 0.16}] [expr {$strap_x + $half}] \
                [expr {$track_y($shield) + 0.16}]
        block_via3 $strap_x $track_y($shield)
        lappend ends($shield) $strap_x
    }

    # Tracks, the ports running to the right-hand edge
    set right [on_grid [expr {$all_x2 + 1.0}]]
    set tw [expr {$track_width / 2.0}]
    foreach net $nets {
        if {![info exists ends($net)]} {error "block: net $net reaches the band from no pin"}
        set x1 [expr {[tcl::mathfunc::min {*}$ends($net)] - 0.2}]
        set x2 [expr {$net in $ports ? $right : max([tcl::mathfunc::max {*}$ends($net)] + 0.2, $x1 + 1.0)}]
        rect m4 $x1 [expr {$track_y($net) - $tw}] $x2 [expr {$track_y($net) + $tw}]
    }

    # Port labels at the right-hand end of their tracks
    set labels {}
    foreach port $ports {
        lappend labels $port m4 [expr {$right - 0.4}] [expr {$track_y($port) - $tw}] $right [expr {$track_y($port) + $tw}]
    }
    return $labels
}

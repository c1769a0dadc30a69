# ----------------------------------------------------------------------------
# matched_pair.tcl    interdigitated matched pair with dummies
# ----------------------------------------------------------------------------

proc stimlayout::matched_pair_defaults {} {
    return {device sky130_fd_pr__nfet_g5v0d10v5 w 2 l 0.5 fingers 4 pattern ABBA \
            dummies 1 shared_source 1 lanes 0 cell matched_pair \
            diff_break 0.40 tap_space 0.38 tap_width 0.41 well_surround 0.40 \
            track_gap 0.20 track_width 0.40 source_gap 0.30 source_width 0.50 \
            lane_clear 0.88 lane_width 3.0 tie_height 1.0}
}

proc stimlayout::matched_pair_check {parameters} {
    foreach key {device w l fingers pattern dummies shared_source cell} {
        if {![dict exists $parameters $key]} {error "matched_pair: $key is missing"}
    }
    set device [dict get $parameters device]
    if {$device ni {sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5}} {
        error "matched_pair: device $device is not a 5 V MOSFET of the kit"
    }
    set w [dict get $parameters w]
    set l [dict get $parameters l]
    if {![string is double -strict $w] || $w < 0.42} {error "matched_pair: w $w is under 0.42 um"}
    if {![string is double -strict $l] || $l < 0.5} {error "matched_pair: l $l is under 0.5 um"}
    set fingers [dict get $parameters fingers]
    if {![string is integer -strict $fingers] || $fingers < 2 || $fingers % 2} {
        error "matched_pair: fingers $fingers is not an even count of two-finger units"
    }
    if {[dict get $parameters pattern] eq "ABBA" && $fingers % 4} {
        error "matched_pair: ABBA needs a multiple of 4 fingers, not $fingers"
    }
    if {[dict get $parameters pattern] ni {ABBA ABAB}} {
        error "matched_pair: pattern [dict get $parameters pattern] is not ABBA or ABAB"
    }
    set dummies [dict get $parameters dummies]
    if {![string is integer -strict $dummies] || $dummies < 0} {
        error "matched_pair: dummies $dummies is not a count"
    }
    if {[dict get $parameters lanes] ni {0 1}} {
        error "matched_pair: lanes [dict get $parameters lanes] is not 0 or 1"
    }
}

# ----------------------------------------------------------------------------
# Row plan
# ----------------------------------------------------------------------------

# Gates from left to right as {role left_net right_net}. Each letter of the
# pattern is a unit of two fingers around its drain, sources outside.
proc stimlayout::matched_pair_gates {parameters rail} {
    set fingers [dict get $parameters fingers]
    set units $fingers
    set word [expr {[dict get $parameters pattern] eq "ABBA" ? "ABBA" : "AB"}]
    set letters {}
    for {set index 0} {[llength $letters] < $units} {incr index} {
        lappend letters [string index $word [expr {$index % [string length $word]}]]
    }
    if {[dict get $parameters shared_source]} {
        set source [dict create A S B S]
    } else {
        set source [dict create A SA B SB]
    }
    set dummies [dict get $parameters dummies]

    set gates {}
    set first [dict get $source [lindex $letters 0]]
    for {set index 0} {$index < $dummies} {incr index} {
        set right [expr {$index == $dummies - 1 ? $first : $rail}]
        lappend gates [list dummy $rail $right]
    }
    foreach letter $letters {
        set drain D$letter
        set src [dict get $source $letter]
        lappend gates [list $letter $src $drain] [list $letter $drain $src]
    }
    set last [dict get $source [lindex $letters end]]
    for {set index 0} {$index < $dummies} {incr index} {
        set left [expr {$index == 0 ? $last : $rail}]
        lappend gates [list dummy $left $rail]
    }
    return $gates
}

# ----------------------------------------------------------------------------
# Draw
# ----------------------------------------------------------------------------

proc stimlayout::matched_pair_finger {cell device w l topc botc} {
    load $cell -silent
    tech unlock *
    set base [sky130::${device}_defaults]
    set finger [dict merge $base [list w $w l $l nf 1 m 1 guard 0 topc $topc botc $botc]]
    sky130::${device}_draw $finger
}

proc stimlayout::matched_pair_draw {parameters} {
    set device [dict get $parameters device]
    set w [dict get $parameters w]
    set l [dict get $parameters l]
    set cell [dict get $parameters cell]
    set pmos [string match *pfet* $device]
    set rail [expr {$pmos ? "VDD" : "VSS"}]
    set diff_type [expr {$pmos ? "mvpdiff" : "mvndiff"}]
    foreach key {diff_break tap_space tap_width well_surround track_gap track_width source_gap source_width \
                 lanes lane_clear lane_width tie_height} {
        set $key [dict get $parameters $key]
    }

    # Finger cells, A with its gate contact on top, B below, dummies both.
    # With lanes, the dummies on the right keep only their lower contact and
    # those on the left their upper one, so that the gate bars pass over them.
    set roles {A {1 0} B {0 1} dummy {1 1} dummy_left {1 0} dummy_right {0 1}}
    foreach {role contacts} $roles {
        matched_pair_finger ${cell}_$role $device $w $l {*}$contacts
        set diff [layer_bbox $diff_type -50 -50 50 50]
        set centre($role) [expr {([lindex $diff 1] + [lindex $diff 3]) / 2.0}]
        set half_width [expr {([lindex $diff 2] - [lindex $diff 0]) / 2.0}]
        set strip($role) [layer_bbox m1 [lindex $diff 0] [lindex $diff 1] [lindex $diff 2] [lindex $diff 3]]
        set top($role) [layer_bbox m1 -50 [expr {[lindex $diff 3] + 0.01}] 50 50]
        set bottom($role) [layer_bbox m1 -50 -50 50 [expr {[lindex $diff 1] - 0.01}]]
        set well($role) [layer_bbox nwell -50 -50 50 50]
    }
    set pitch [expr {2 * $half_width - 0.29}]
    set hw [expr {$w / 2.0}]

    # Strip ends and pads relative to the diffusion centre
    set strip_y1 [expr {[lindex $strip(A) 1] - $centre(A)}]
    set strip_y2 [expr {[lindex $strip(A) 3] - $centre(A)}]
    set pad_top [list [expr {[lindex $top(A) 1] - $centre(A)}] [expr {[lindex $top(A) 3] - $centre(A)}]]
    set pad_bottom [list [expr {[lindex $bottom(B) 1] - $centre(B)}] [expr {[lindex $bottom(B) 3] - $centre(B)}]]
    set pad_half [expr {([lindex $top(A) 2] - [lindex $top(A) 0]) / 2.0}]

    # Place the gates and collect the diffusion columns
    load ${cell}_draft -silent
    set gates [matched_pair_gates $parameters $rail]
    set x 0.0
    set columns {}
    set previous {}
    set places {}
    set seen_active 0
    foreach gate $gates {
        lassign $gate role left right
        if {$role ne "dummy"} {set seen_active 1}
        set finger $role
        if {$role eq "dummy" && $lanes} {set finger [expr {$seen_active ? "dummy_right" : "dummy_left"}]}
        if {$previous ne {}} {
            if {[lindex $previous 2] eq $left} {
                set x [expr {$x + $pitch}]
            } else {
                set x [expr {$x + 2 * $half_width + $diff_break}]
            }
        }
        if {$previous eq {} || [lindex $previous 2] ne $left} {
            lappend columns [list [expr {$x - $pitch / 2.0}] $left]
        }
        lappend columns [list [expr {$x + $pitch / 2.0}] $right]
        lappend places [list $role $x]
        setbox $x [expr {-$centre($finger)}] $x [expr {-$centre($finger)}]
        getcell ${cell}_$finger child 0 0
        set previous $gate
    }
    set row_x1 [expr {[lindex $places 0 1] - $half_width}]
    set row_x2 [expr {[lindex $places end 1] + $half_width}]

    # At short lengths no stack fits between the columns, so the gate and
    # drain bars of A run right, and those of B left, into a lane beyond the
    # outer source column. The lane starts lane_clear from that column's
    # centre and is wide enough for both stacks and a riser of another net.
    set active {}
    foreach place $places {
        if {[lindex $place 0] ne "dummy"} {lappend active [lindex $place 1]}
    }
    if {$lanes} {
        set right_near [on_grid [expr {[lindex $active end] + $pitch / 2.0 + $lane_clear}]]
        set right_far [on_grid [expr {$right_near + $lane_width}]]
        set left_near [on_grid [expr {[lindex $active 0] - $pitch / 2.0 - $lane_clear}]]
        set left_far [on_grid [expr {$left_near - $lane_width}]]
        set row_x2 [expr {max($row_x2, $right_far + 0.45 - $tap_space)}]
        set row_x1 [expr {min($row_x1, $left_far - 0.45 + $tap_space)}]
    }

    # Track heights above the row, mirrored below
    set gate_y1 [lindex $pad_top 0]
    set gate_y2 [lindex $pad_top 1]
    set drain_y1 [expr {$gate_y2 + $track_gap}]
    set drain_y2 [expr {$drain_y1 + $track_width}]
    set source_y1 [expr {$drain_y2 + $source_gap}]
    set source_y2 [expr {$source_y1 + $source_width}]

    # Gate bars over every active gate, and out to the lanes
    set bar_x1 [expr {[lindex $active 0] - $pad_half}]
    set bar_x2 [expr {[lindex $active end] + $pad_half}]
    rect m1 $bar_x1 $gate_y1 [expr {$lanes ? $right_far : $bar_x2}] $gate_y2
    rect m1 [expr {$lanes ? $left_far : $bar_x1}] [expr {-$gate_y2}] $bar_x2 [expr {-$gate_y1}]

    # Drain and source columns
    set drains {}
    set sources {}
    foreach column $columns {
        lassign $column cx net
        switch -glob -- $net {
            DA {
                via1_column $cx $strip_y1 $strip_y2
                rect m2 [expr {$cx - 0.13}] $strip_y1 [expr {$cx + 0.13}] $drain_y2
                lappend drains $cx
            }
            DB {
                via1_column $cx $strip_y1 $strip_y2
                rect m2 [expr {$cx - 0.13}] [expr {-$drain_y2}] [expr {$cx + 0.13}] $strip_y2
                lappend drains $cx
            }
            S* {
                via1_column $cx $strip_y1 $strip_y2
                via2_column $cx [expr {$strip_y1 + 0.02}] [expr {$strip_y2 - 0.02}]
                set up [expr {$net ne "SB" ? $source_y2 : 0}]
                set down [expr {$net ne "SA" ? -$source_y2 : 0}]
                rect m3 [expr {$cx - 0.19}] $down [expr {$cx + 0.19}] $up
                lappend sources $cx
            }
        }
    }
    set drain_x1 [expr {[tcl::mathfunc::min {*}$drains] - 0.13}]
    set drain_x2 [expr {[tcl::mathfunc::max {*}$drains] + 0.13}]
    rect m2 $drain_x1 $drain_y1 [expr {$lanes ? $right_far : $drain_x2}] $drain_y2
    rect m2 [expr {$lanes ? $left_far : $drain_x1}] [expr {-$drain_y2}] $drain_x2 [expr {-$drain_y1}]
    set source_x1 [expr {[tcl::mathfunc::min {*}$sources] - 0.19}]
    set source_x2 [expr {[tcl::mathfunc::max {*}$sources] + 0.19}]
    rect m3 $source_x1 $source_y1 $source_x2 $source_y2
    rect m3 $source_x1 [expr {-$source_y2}] $source_x2 [expr {-$source_y1}]

    # Body taps at both ends, joined by met1 bars above and below
    set tap_type [expr {$pmos ? "mvnsubdiff" : "mvpsubdiff"}]
    set tap_contact [expr {$pmos ? "mvnsc" : "mvpsc"}]
    set tap_left_x2 [expr {$row_x1 - $tap_space}]
    set tap_left_x1 [expr {$tap_left_x2 - $tap_width}]
    set tap_right_x1 [expr {$row_x2 + $tap_space}]
    set tap_right_x2 [expr {$tap_right_x1 + $tap_width}]
    foreach {x1 x2} [list $tap_left_x1 $tap_left_x2 $tap_right_x1 $tap_right_x2] {
        tap $tap_type $tap_contact $x1 [expr {-$hw}] $x2 $hw
        set xc [expr {($x1 + $x2) / 2.0}]
        rect m1 [expr {$xc - 0.115}] [expr {-$source_y2}] [expr {$xc + 0.115}] $source_y2
    }
    set rail_x1 [expr {($tap_left_x1 + $tap_left_x2) / 2.0 - 0.115}]
    set rail_x2 [expr {($tap_right_x1 + $tap_right_x2) / 2.0 + 0.115}]
    rect m1 $rail_x1 $source_y1 $rail_x2 $source_y2
    rect m1 $rail_x1 [expr {-$source_y2}] $rail_x2 [expr {-$source_y1}]

    # Taps under the rail bars keep a long row within the latch-up distance
    set strip_x1 [expr {$tap_left_x2 + $tap_space}]
    set strip_x2 [expr {$tap_right_x1 - $tap_space}]
    tap $tap_type $tap_contact $strip_x1 $source_y1 $strip_x2 $source_y2
    tap $tap_type $tap_contact $strip_x1 [expr {-$source_y2}] $strip_x2 [expr {-$source_y1}]

    # Dummies tied to the rail: gate pads and outer diffusion. Across a lane
    # the outer tie is at most tie_height tall, because a wider plate would
    # need the wide-metal space to the gate stack above it.
    set tie_y1 $strip_y1
    set tie_y2 $strip_y2
    if {$lanes} {
        set tie_y1 [expr {max($strip_y1, -$tie_height / 2.0)}]
        set tie_y2 [expr {min($strip_y2, $tie_height / 2.0)}]
    }
    set left_dummies {}
    set right_dummies {}
    set seen_active 0
    foreach place $places {
        if {[lindex $place 0] ne "dummy"} {set seen_active 1; continue}
        if {$seen_active} {lappend right_dummies [lindex $place 1]} else {lappend left_dummies [lindex $place 1]}
    }
    if {[llength $left_dummies]} {
        set inner [expr {[lindex $left_dummies end] + $pad_half}]
        set tap_x [expr {($tap_left_x1 + $tap_left_x2) / 2.0 - 0.115}]
        rect m1 $tap_x $gate_y1 $inner $gate_y2
        if {!$lanes} {rect m1 $tap_x [expr {-$gate_y2}] $inner [expr {-$gate_y1}]}
        set outer_rail [expr {[lindex $left_dummies end] - $pitch / 2.0 + 0.115}]
        rect m1 $tap_x $tie_y1 $outer_rail $tie_y2
    }
    if {[llength $right_dummies]} {
        set inner [expr {[lindex $right_dummies 0] - $pad_half}]
        set tap_x [expr {($tap_right_x1 + $tap_right_x2) / 2.0 + 0.115}]
        if {!$lanes} {rect m1 $inner $gate_y1 $tap_x $gate_y2}
        rect m1 $inner [expr {-$gate_y2}] $tap_x [expr {-$gate_y1}]
        set outer_rail [expr {[lindex $right_dummies 0] + $pitch / 2.0 - 0.115}]
        rect m1 $outer_rail $tie_y1 $tap_x $tie_y2
    }

    # Well of a PMOS pair, over the wells that the kit draws for each finger
    if {$pmos} {
        set well_y [expr {$source_y2 + $well_surround}]
        foreach role {A B dummy dummy_left dummy_right} {
            foreach edge [list [expr {[lindex $well($role) 3] - $centre($role)}] [expr {$centre($role) - [lindex $well($role) 1]}]] {
                if {$edge > $well_y} {set well_y $edge}
            }
        }
        rect nwell [expr {$tap_left_x1 - $well_surround}] [expr {-$well_y}] \
                   [expr {$tap_right_x2 + $well_surround}] $well_y
    }

    # Ports, in the subcircuit's order
    set mid_x [expr {($drain_x1 + $drain_x2) / 2.0}]
    if {$lanes} {
        set pin_x [list $right_far $left_far $right_near $left_near]
    } else {
        set pin_x [list $mid_x $mid_x $mid_x $mid_x]
    }
    lassign $pin_x da_x db_x ga_x gb_x
    set pins [list \
        DA m2 $da_x $drain_y1 $da_x $drain_y2 \
        DB m2 $db_x [expr {-$drain_y2}] $db_x [expr {-$drain_y1}] \
        GA m1 $ga_x $gate_y1 $ga_x $gate_y2 \
        GB m1 $gb_x [expr {-$gate_y2}] $gb_x [expr {-$gate_y1}]]
    if {[dict get $parameters shared_source]} {
        lappend pins S m3 $mid_x $source_y1 $mid_x $source_y2
    } else {
        lappend pins SA m3 $mid_x $source_y1 $mid_x $source_y2 \
                     SB m3 $mid_x [expr {-$source_y2}] $mid_x [expr {-$source_y1}]
    }
    set rail_x [expr {$rail_x1 + 0.115}]
    lappend pins $rail m1 $rail_x $source_y1 $rail_x $source_y2
    return $pins
}

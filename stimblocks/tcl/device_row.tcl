# ----------------------------------------------------------------------------
# device_row.tcl    row of single transistors of one polarity
# ----------------------------------------------------------------------------

# A via stack on a gate or drain bar keeps 0.33 um from met2 and 0.68 um from
# met3 (ota_stack_fits), so its place stands drain_clear from a drain riser
# and source_clear from a source riser, 0.01 um more than the stack needs.
# ota_pin_places also takes places up to 0.165 um past a bar's end, and
# bar_gap keeps a met3 pad there 0.3 um from the next bar. gate_gap is the
# least met1 space between the two gate bars of a pair.
proc stimlayout::device_row_defaults {} {
    return {device sky130_fd_pr__nfet_g5v0d10v5 devices {} cell device_row \
            tap_space 0.38 tap_width 0.41 well_surround 0.40 \
            gate_width 0.30 drain_gap 0.30 drain_width 0.40 source_gap 0.30 source_width 0.50 rail_gap 0.30 \
            drain_clear 0.47 source_clear 0.88 lane 1.50 bar_end 0.20 bar_gap 0.66 poly_space 0.075 gate_gap 0.14}
}

proc stimlayout::device_row_check {parameters} {
    foreach key {device devices cell} {
        if {![dict exists $parameters $key]} {error "device_row: $key is missing"}
    }
    set device [dict get $parameters device]
    if {$device ni {sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5}} {
        error "device_row: device $device is not a 5 V MOSFET of the kit"
    }
    set devices [dict get $parameters devices]
    if {![llength $devices]} {error "device_row: the row holds no device"}
    set names {}
    set before {}
    foreach entry $devices {
        if {[llength $entry] ni {4 5}} {error "device_row: {$entry} is not {name w l fingers ?shares?}"}
        lassign $entry name w l fingers shares
        if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $name]} {error "device_row: '$name' is not a plain word"}
        if {[string toupper $name] in $names} {error "device_row: $name is given twice"}
        lappend names [string toupper $name]
        if {![string is double -strict $w] || $w < 0.42} {error "device_row: $name w $w is under 0.42 um"}
        if {![string is double -strict $l] || $l < 0.5} {error "device_row: $name l $l is under 0.5 um"}
        foreach value [list $w $l] {
            if {abs($value / 0.005 - round($value / 0.005)) > 1e-6} {
                error "device_row: $name size $value is off the 5 nm grid"
            }
        }
        if {![string is integer -strict $fingers] || $fingers < 1} {
            error "device_row: $name fingers $fingers is not a count"
        }
        if {[llength $entry] == 5} {
            if {$shares ne [lindex $before 0]} {error "device_row: $name shares '$shares', not the device before it"}
            if {[llength $before] == 5} {error "device_row: $shares shares a column already"}
        }
        set before $entry
    }
}

# ----------------------------------------------------------------------------
# Draw
# ----------------------------------------------------------------------------

proc stimlayout::device_row_finger {cell device w l} {
    load $cell -silent
    tech unlock *
    set base [sky130::${device}_defaults]
    set finger [dict merge $base [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 0]]
    sky130::${device}_draw $finger
}

# Columns, finger centres, bars and pins of one device alone, its first
# finger at 0. Beyond its last column it keeps a lane where a stack fits on
# any of its bars, and the lane makes the bars of a one-finger device
# 2.35 um long at least.
proc stimlayout::device_row_single {name fingers pitch clear lane bar_end} {
    set columns {}
    set centres {}
    for {set index 0} {$index <= $fingers} {incr index} {
        set node [expr {$index % 2 ? "${name}_D" : "${name}_S"}]
        set kind [expr {$index % 2 ? "drain" : "source"}]
        lappend columns [list [expr {($index - 0.5) * $pitch}] $kind $name $node]
    }
    for {set index 0} {$index < $fingers} {incr index} {
        lappend centres [list $name [expr {$index * $pitch}]]
    }
    lassign [device_row_lanes $columns $clear $lane] left_lane right_lane
    set first [lindex $columns 0 0]
    set x1 [expr {$first - 0.19}]
    set x2 [expr {$right_lane + $bar_end}]
    set bars [list [list gate $x1 $x2] [list drain $x1 $x2] [list source $x1 $x2]]
    set pins [list ${name}_D drain $right_lane ${name}_G gate [expr {$right_lane - $lane}] ${name}_S source $first]
    return [list $columns $centres $bars $pins $x1 $x2 $right_lane]
}

# A pair: the first device's last column is the second's first, the
# second's source. The shared node and the first device's other node go up
# to met3 and met2 bars that run left to a lane of their own, and the
# second's drain and gate bars run right from its own columns, so that no
# column of the one device's outer nodes crosses a bar of the other's.
# Where the two widths differ, the narrower device's poly end stands beside
# the wider device's diffusion under the shared column, and the second
# device moves poly_space further off to keep the kit's poly to diffusion
# space there. The shared column's vias stop at the narrower strip, which
# keeps its metal shorter beside the second device's drain.
proc stimlayout::device_row_pair {first second fingers pitch width pads clear lane bar_end poly_space gate_gap} {
    set first_fingers [dict get $fingers $first]
    set second_fingers [dict get $fingers $second]
    set first_pitch [dict get $pitch $first]
    set second_pitch [dict get $pitch $second]
    set offset [expr {[dict get $width $first] == [dict get $width $second] ? 0.0 : $poly_space}]
    set shared [expr {$first_fingers % 2 ? "${first}_D" : "${first}_S"}]
    set other [expr {$first_fingers % 2 ? "${first}_S" : "${first}_D"}]

    # Columns as x, kind, devices whose strips it joins, node. Every finger
    # stands on the grid, the second device's first one rounded up.
    set columns {}
    set centres {}
    for {set index 0} {$index < $first_fingers} {incr index} {
        set node [expr {$index % 2 ? "${first}_D" : "${first}_S"}]
        set kind [expr {$node eq $shared ? "source" : "drain"}]
        lappend columns [list [expr {($index - 0.5) * $first_pitch}] $kind $first $node]
        lappend centres [list $first [expr {$index * $first_pitch}]]
    }
    set last [expr {($first_fingers - 0.5) * $first_pitch}]
    set start [expr {ceil(($last + $second_pitch / 2.0 + $offset) / 0.005 - 1e-6) * 0.005}]
    set joint [expr {($last + $start - $second_pitch / 2.0) / 2.0}]
    lappend columns [list $joint source [list $first $second] $shared]
    for {set index 1} {$index <= $second_fingers} {incr index} {
        set node [expr {$index % 2 ? "${second}_D" : $shared}]
        set kind [expr {$index % 2 ? "drain" : "source"}]
        lappend columns [list [expr {$start + ($index - 0.5) * $second_pitch}] $kind $second $node]
    }
    for {set index 0} {$index < $second_fingers} {incr index} {
        lappend centres [list $second [expr {$start + $index * $second_pitch}]]
    }
    lassign [device_row_lanes $columns $clear $lane] left_lane right_lane
    set x1 [expr {$left_lane - $lane - $bar_end}]
    set x2 [expr {$right_lane + $bar_end}]

    # Each bar reaches from its lane to the farthest column of its node
    set reach {}
    foreach column $columns {
        lassign $column x kind joined node
        dict lappend reach $node $x
    }
    set first_gate [expr {[lindex $centres $first_fingers-1 1] + [lindex [dict get $pads $first] 1]}]
    set second_gate [expr {$start + [lindex [dict get $pads $second] 0]}]
    if {$second_gate - $first_gate < $gate_gap - 1e-6} {
        error "device_row: the gate bars of $first and $second would stand [expr {$second_gate - $first_gate}] um apart"
    }
    set other_x2 [expr {[tcl::mathfunc::max {*}[dict get $reach $other]] + 0.19}]
    set shared_x2 [expr {[tcl::mathfunc::max {*}[dict get $reach $shared]] + 0.19}]
    set drain_x1 [expr {[tcl::mathfunc::min {*}[dict get $reach ${second}_D]] - 0.19}]
    set bars [list [list gate $x1 $first_gate] [list drain $x1 $other_x2] [list source $x1 $shared_x2] \
                   [list gate $second_gate $x2] [list drain $drain_x1 $x2]]
    set places [dict create ${first}_G [list gate $left_lane] $shared [list source [expr {$left_lane - $lane / 2.0}]] \
                            $other [list drain [expr {$left_lane - $lane}]] ${second}_D [list drain $right_lane] \
                            ${second}_G [list gate [expr {$right_lane - $lane}]]]
    set pins {}
    foreach pin [list ${first}_D ${first}_G ${first}_S ${second}_D ${second}_G] {
        lappend pins $pin {*}[dict get $places $pin]
    }
    return [list $columns $centres $bars $pins $x1 $x2 $right_lane]
}

# Inner edges of the lanes left and right of a set of columns, where a gate
# stack keeps its distance from every column
proc stimlayout::device_row_lanes {columns clear lane} {
    set left 1e9
    set right -1e9
    foreach column $columns {
        lassign $column x kind
        set left [expr {min($left, $x - [dict get $clear $kind])}]
        set right [expr {max($right, $x + [dict get $clear $kind])}]
    }
    return [list $left [expr {$right + $lane}]]
}

proc stimlayout::device_row_draw {parameters} {
    set device [dict get $parameters device]
    set cell [dict get $parameters cell]
    set pmos [string match *pfet* $device]
    set rail [expr {$pmos ? "VDD" : "VSS"}]
    set diff_type [expr {$pmos ? "mvpdiff" : "mvndiff"}]
    foreach key {tap_space tap_width well_surround gate_width drain_gap drain_width source_gap source_width \
                 rail_gap drain_clear source_clear lane bar_end bar_gap poly_space gate_gap} {
        set $key [dict get $parameters $key]
    }
    set devices [dict get $parameters devices]
    set clear [dict create drain $drain_clear source $source_clear]

    # Finger cells, gate contact on top. Heights are taken from the top of
    # the diffusion, where every device of the row is aligned.
    set depth 0.0
    set pad_y1 {}
    set pad_y2 {}
    set fingers {}
    set pitch {}
    set width {}
    set pads {}
    set units {}
    foreach entry $devices {
        lassign $entry name w l count shares
        device_row_finger ${cell}_$name $device $w $l
        set diff [layer_bbox $diff_type -50 -50 50 50]
        set top($name) [lindex $diff 3]
        set half [expr {([lindex $diff 2] - [lindex $diff 0]) / 2.0}]
        set centre [expr {([lindex $diff 0] + [lindex $diff 2]) / 2.0}]
        dict set pitch $name [expr {2 * $half - 0.29}]
        dict set fingers $name $count
        dict set width $name $w
        set edge($name) [expr {$half - [dict get $pitch $name] / 2.0}]
        set strip [layer_bbox m1 {*}$diff]
        set strip_y1($name) [expr {[lindex $strip 1] - $top($name)}]
        set strip_y2($name) [expr {[lindex $strip 3] - $top($name)}]
        set pad [layer_bbox m1 -50 [expr {[lindex $diff 3] + 0.01}] 50 50]
        dict set pads $name [list [expr {[lindex $pad 0] - $centre}] [expr {[lindex $pad 2] - $centre}]]
        lappend pad_y1 [expr {[lindex $pad 1] - $top($name)}]
        lappend pad_y2 [expr {[lindex $pad 3] - $top($name)}]
        set depth [expr {max($depth, $top($name) - [lindex $diff 1])}]
        if {$shares ne {}} {
            lset units end 1 $name
        } else {
            lappend units [list $name {}]
        }
    }

    # Bar heights above the row
    set gate_y1 [tcl::mathfunc::min {*}$pad_y1]
    set gate_y2 [expr {max([tcl::mathfunc::max {*}$pad_y2], $gate_y1 + $gate_width)}]
    set drain_y1 [expr {$gate_y2 + $drain_gap}]
    set drain_y2 [expr {$drain_y1 + $drain_width}]
    set source_y1 [expr {$drain_y2 + $source_gap}]
    set source_y2 [expr {$source_y1 + $source_width}]
    set bar_y [dict create gate [list m1 $gate_y1 $gate_y2] drain [list m2 $drain_y1 $drain_y2] \
                           source [list m3 $source_y1 $source_y2]]

    # Units from left to right. The next unit's first source stands
    # source_clear beyond the last lane, and its bars bar_gap beyond the
    # last bars.
    load ${cell}_draft -silent
    set column_limit 0.0
    set bar_limit -0.19
    set pins {}
    set hole_x1 1e9
    set hole_x2 -1e9
    foreach unit $units {
        lassign $unit first second
        if {$second eq {}} {
            set drawn [device_row_single $first [dict get $fingers $first] [dict get $pitch $first] $clear $lane \
                                         $bar_end]
        } else {
            set drawn [device_row_pair $first $second $fingers $pitch $width $pads $clear $lane $bar_end \
                                       $poly_space $gate_gap]
        }
        lassign $drawn columns centres bars unit_pins x1 x2 lane_x2
        set dx [on_grid [expr {max($column_limit - [lindex $columns 0 0], $bar_limit - $x1)}]]

        foreach centre $centres {
            lassign $centre name x
            set gx [expr {$dx + $x}]
            setbox $gx [expr {-$top($name)}] $gx [expr {-$top($name)}]
            getcell ${cell}_$name child 0 0
        }
        foreach column $columns {
            lassign $column x kind joined node
            set cx [on_grid [expr {$dx + $x}]]
            set y1 -1e9
            set y2 1e9
            foreach name $joined {
                set y1 [expr {max($y1, $strip_y1($name))}]
                set y2 [expr {min($y2, $strip_y2($name))}]
            }
            via1_column $cx $y1 $y2
            if {$kind eq "drain"} {
                rect m2 [expr {$cx - 0.13}] $y1 [expr {$cx + 0.13}] $drain_y2
            } else {
                via2_column $cx [expr {$y1 + 0.02}] [expr {$y2 - 0.02}]
                rect m3 [expr {$cx - 0.19}] $y1 [expr {$cx + 0.19}] $source_y2
            }
        }
        foreach bar $bars {
            lassign $bar kind bx1 bx2
            lassign [dict get $bar_y $kind] layer y1 y2
            rect $layer [expr {$dx + $bx1}] $y1 [expr {$dx + $bx2}] $y2
        }
        foreach {name kind x} $unit_pins {
            lassign [dict get $bar_y $kind] layer y1 y2
            set px [on_grid [expr {$dx + $x}]]
            lappend pins $name $layer $px $y1 $px $y2
        }

        set first_column [lindex $columns 0 0]
        set last_column [lindex $columns end 0]
        set last_device [expr {$second eq {} ? $first : $second}]
        set hole_x1 [expr {min($hole_x1, $dx + $first_column - $edge($first) - $tap_space, $dx + $x1 - $bar_gap)}]
        set hole_x2 [expr {max($hole_x2, $dx + $last_column + $edge($last_device) + $tap_space, $dx + $x2 + $bar_gap)}]
        set column_limit [expr {$dx + $lane_x2 + $source_clear}]
        set bar_limit [expr {$dx + $x2 + $bar_gap}]
    }

    # Tap loop round the row, its top side the rail bar
    set hole_y1 [expr {-$depth - $tap_space}]
    set hole_y2 [expr {$source_y2 + $rail_gap}]
    set tap_type [expr {$pmos ? "mvnsubdiff" : "mvpsubdiff"}]
    set tap_contact [expr {$pmos ? "mvnsc" : "mvpsc"}]
    tap_loop $tap_type $tap_contact [on_grid $hole_x1] [on_grid $hole_y1] [on_grid $hole_x2] [on_grid $hole_y2] $tap_width

    # Well of a PMOS row, over the wells that the kit draws for each finger
    if {$pmos} {
        set margin [expr {$tap_width + $well_surround}]
        rect nwell [expr {$hole_x1 - $margin}] [expr {$hole_y1 - $margin}] \
                   [expr {$hole_x2 + $margin}] [expr {$hole_y2 + $margin}]
    }

    set rail_x [expr {($hole_x1 + $hole_x2) / 2.0}]
    lappend pins $rail m1 $rail_x $hole_y2 $rail_x [expr {$hole_y2 + $tap_width}]
    return $pins
}

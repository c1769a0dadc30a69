# ----------------------------------------------------------------------------
# cascoded_mirror.tcl    wide-swing cascoded current mirror, 1:N
# ----------------------------------------------------------------------------

proc stimlayout::cascoded_mirror_defaults {} {
    return {device sky130_fd_pr__nfet_g5v0d10v5 w 4 l 4 cascode_w 4 cascode_l 1 \
            ratio 1 fingers 4 cell cascoded_mirror \
            diff_break 0.40 tap_space 0.38 tap_width 0.41 well_surround 0.40 \
            track_gap 0.30 track_width 0.40 rail_gap 0.50 rail_width 0.50 link_space 0.60}
}

proc stimlayout::cascoded_mirror_check {parameters} {
    foreach key {device w l cascode_w cascode_l ratio fingers cell} {
        if {![dict exists $parameters $key]} {error "cascoded_mirror: $key is missing"}
    }
    set device [dict get $parameters device]
    if {$device ni {sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5}} {
        error "cascoded_mirror: device $device is not a 5 V MOSFET of the kit"
    }
    foreach key {w cascode_w} {
        set value [dict get $parameters $key]
        if {![string is double -strict $value] || $value < 0.42} {error "cascoded_mirror: $key $value is under 0.42 um"}
    }
    foreach key {l cascode_l} {
        set value [dict get $parameters $key]
        if {![string is double -strict $value] || $value < 0.5} {error "cascoded_mirror: $key $value is under 0.5 um"}
    }
    set ratio [dict get $parameters ratio]
    if {![string is integer -strict $ratio] || $ratio < 1} {
        error "cascoded_mirror: ratio $ratio is not a whole number of 1 or more"
    }
    set fingers [dict get $parameters fingers]
    if {![string is integer -strict $fingers] || $fingers < 2 || $fingers % 2} {
        error "cascoded_mirror: fingers $fingers is not an even count of two-finger units"
    }
    if {$ratio % 2 && $fingers % 4} {
        error "cascoded_mirror: fingers $fingers cannot be shared out evenly at ratio 1:$ratio, which needs a multiple of 4"
    }
}

# ----------------------------------------------------------------------------
# Row plan
# ----------------------------------------------------------------------------

# Letters of a row, R for the reference and O for the output, one for each
# two-finger unit, with the reference units placed symmetrically.
proc stimlayout::cascoded_mirror_units {ratio fingers} {
    set count [expr {$fingers / 2}]
    if {$ratio % 2} {
        set side [string repeat O $ratio]
        return [string repeat "${side}RR${side}" [expr {$count / 2}]]
    }
    set side [string repeat O [expr {$ratio / 2}]]
    return [string repeat "${side}R${side}" $count]
}

# Gates of both rows from left to right as {finger role left_net right_net}.
# The mirror units have the rail outside and the cascode source inside. The
# cascode units have their source outside and the port inside, so units of
# different letters in the cascode row need a diffusion break.
proc stimlayout::cascoded_mirror_gates {letters rail} {
    set node {R XR O XO}
    set port {R IREF O IOUT}
    set mirror [list [list mirror_dummy dummy $rail $rail]]
    set first [dict get $node [string index $letters 0]]
    set last [dict get $node [string index $letters end]]
    set cascode [list [list cascode dummy $rail $first]]
    foreach letter [split $letters {}] {
        set inner [dict get $node $letter]
        set drain [dict get $port $letter]
        lappend mirror [list mirror $letter $rail $inner] [list mirror $letter $inner $rail]
        lappend cascode [list cascode $letter $inner $drain] [list cascode $letter $drain $inner]
    }
    lappend mirror [list mirror_dummy dummy $rail $rail]
    lappend cascode [list cascode dummy $last $rail]
    return [list $mirror $cascode]
}

# Gate positions of one row, starting at 0, and its diffusion columns as
# {x net}. Neighbours on one net share their diffusion.
proc stimlayout::cascoded_mirror_row {gates pitch half_width diff_break} {
    set x 0.0
    set places {}
    set columns {}
    set previous {}
    foreach gate $gates {
        lassign $gate finger role left right
        if {$previous ne {}} {
            set x [expr {$x + ($previous eq $left ? $pitch : 2 * $half_width + $diff_break)}]
        }
        if {$previous ne $left} {
            lappend columns [list [expr {$x - $pitch / 2.0}] $left]
        }
        lappend columns [list [expr {$x + $pitch / 2.0}] $right]
        lappend places [list $finger $role $x]
        set previous $right
    }
    return [list $places $columns]
}

# Shift a row's places and columns so that its gates are centred on x = 0.
proc stimlayout::cascoded_mirror_centre {row} {
    lassign $row places columns
    set shift [expr {-([lindex $places 0 2] + [lindex $places end 2]) / 2.0}]
    set moved_places {}
    foreach place $places {
        lassign $place finger role x
        lappend moved_places [list $finger $role [expr {$x + $shift}]]
    }
    set moved_columns {}
    foreach column $columns {
        lassign $column x net
        lappend moved_columns [list [expr {$x + $shift}] $net]
    }
    return [list $moved_places $moved_columns]
}

# ----------------------------------------------------------------------------
# Draw
# ----------------------------------------------------------------------------

proc stimlayout::cascoded_mirror_finger {cell device w l topc botc} {
    load $cell -silent
    tech unlock *
    set base [sky130::${device}_defaults]
    set finger [dict merge $base [list w $w l $l nf 1 m 1 guard 0 topc $topc botc $botc]]
    sky130::${device}_draw $finger
}

# Track of one net: an m3 bar over y1..y2 from x1 to x2, with a via2 stack
# to every column in xs.
proc stimlayout::cascoded_mirror_track {xs x1 x2 y1 y2} {
    rect m3 $x1 $y1 $x2 $y2
    foreach x $xs {
        via2_column $x [expr {$y1 + 0.06}] [expr {$y2 - 0.06}]
    }
}

proc stimlayout::cascoded_mirror_draw {parameters} {
    set device [dict get $parameters device]
    set cell [dict get $parameters cell]
    set pmos [string match *pfet* $device]
    set rail [expr {$pmos ? "VDD" : "VSS"}]
    set diff_type [expr {$pmos ? "mvpdiff" : "mvndiff"}]
    foreach key {w l cascode_w cascode_l ratio fingers diff_break tap_space tap_width well_surround \
                 track_gap track_width rail_gap rail_width link_space} {
        set $key [dict get $parameters $key]
    }

    # Finger cells: mirror gates contacted above the row, mirror dummies
    # below it, cascodes and their dummies above theirs
    set kinds [list \
        mirror       $w         $l         1 0 \
        mirror_dummy $w         $l         0 1 \
        cascode      $cascode_w $cascode_l 1 0]
    foreach {finger fw fl topc botc} $kinds {
        cascoded_mirror_finger ${cell}_$finger $device $fw $fl $topc $botc
        lassign [layer_bbox $diff_type -50 -50 50 50] dx1 dy1 dx2 dy2
        set centre($finger) [expr {($dy1 + $dy2) / 2.0}]
        set half_width($finger) [expr {($dx2 - $dx1) / 2.0}]
        set gate_half [expr {$fl / 2.0}]
        set strip [layer_bbox m1 -50 -50 [expr {-$gate_half}] 50]
        set strip_y1($finger) [expr {[lindex $strip 1] - $centre($finger)}]
        set strip_y2($finger) [expr {[lindex $strip 3] - $centre($finger)}]
        if {$topc} {
            set pad [layer_bbox m1 [expr {-$gate_half}] [expr {$dy2 + 0.01}] $gate_half 50]
        } else {
            set pad [layer_bbox m1 [expr {-$gate_half}] -50 $gate_half [expr {$dy1 - 0.01}]]
        }
        set pad_half($finger) [expr {([lindex $pad 2] - [lindex $pad 0]) / 2.0}]
        set pad_y1($finger) [expr {[lindex $pad 1] - $centre($finger)}]
        set pad_y2($finger) [expr {[lindex $pad 3] - $centre($finger)}]
        lassign [layer_bbox poly -50 -50 50 50] px1 py1 px2 py2
        set low($finger) [expr {min($py1, [lindex $pad 1], $dy1) - $centre($finger)}]
        set high($finger) [expr {max($py2, [lindex $pad 3], $dy2) - $centre($finger)}]
    }
    set pitch(mirror) [expr {2 * $half_width(mirror) - 0.29}]
    set pitch(cascode) [expr {2 * $half_width(cascode) - 0.29}]

    # Row plans, both centred on x = 0
    set letters [cascoded_mirror_units $ratio $fingers]
    lassign [cascoded_mirror_gates $letters $rail] mirror_gates cascode_gates
    lassign [cascoded_mirror_centre [cascoded_mirror_row $mirror_gates $pitch(mirror) $half_width(mirror) $diff_break]] \
        mirror_places mirror_columns
    lassign [cascoded_mirror_centre [cascoded_mirror_row $cascode_gates $pitch(cascode) $half_width(cascode) $diff_break]] \
        cascode_places cascode_columns

    # Heights: mirror row on y = 0, then the IREF gate bar, the XR, XO and XR
    # tracks, the cascode row, the VCASC gate bar and the IOUT and IREF tracks
    set gate_y1 $pad_y1(mirror)
    set gate_y2 $pad_y2(mirror)
    set xr_low_y1 [expr {$gate_y2 + $track_gap}]
    set xr_low_y2 [expr {$xr_low_y1 + $track_width}]
    set xo_y1 [expr {$xr_low_y2 + $track_gap}]
    set xo_y2 [expr {$xo_y1 + $track_width}]
    set xr_high_y1 [expr {$xo_y2 + $track_gap}]
    set xr_high_y2 [expr {$xr_high_y1 + $track_width}]
    set cascode_y [expr {$xr_high_y2 + $track_gap - $low(cascode)}]
    set vcasc_y1 [expr {$cascode_y + $pad_y1(cascode)}]
    set vcasc_y2 [expr {$cascode_y + $pad_y2(cascode)}]
    set iout_y1 [expr {$cascode_y + $high(cascode) + $track_gap}]
    set iout_y2 [expr {$iout_y1 + $track_width}]
    set iref_y1 [expr {$iout_y2 + $track_gap}]
    set iref_y2 [expr {$iref_y1 + $track_width}]
    set top_rail_y1 [expr {$iref_y2 + $rail_gap}]
    set top_rail_y2 [expr {$top_rail_y1 + $rail_width}]
    set bottom_rail_y2 [expr {min($low(mirror), $low(mirror_dummy)) - $rail_gap}]
    set bottom_rail_y1 [expr {$bottom_rail_y2 - $rail_width}]

    # Place the fingers
    load ${cell}_draft -silent
    foreach {places row_y} [list $mirror_places 0.0 $cascode_places $cascode_y] {
        foreach place $places {
            lassign $place finger role x
            set y [expr {$row_y - $centre($finger)}]
            setbox $x $y $x $y
            getcell ${cell}_$finger child 0 0
        }
    }

    # Columns by net, in um from the left
    foreach net {XR XO IREF IOUT} {
        set mirror_x($net) {}
        set cascode_x($net) {}
    }
    set mirror_x($rail) {}
    set cascode_x($rail) {}
    foreach column $mirror_columns {
        lassign $column x net
        lappend mirror_x($net) $x
    }
    foreach column $cascode_columns {
        lassign $column x net
        lappend cascode_x($net) $x
    }
    set wired [concat $mirror_x(XR) $mirror_x(XO) $cascode_x(XR) $cascode_x(XO) $cascode_x(IREF) $cascode_x(IOUT)]
    set wired_x1 [tcl::mathfunc::min {*}$wired]
    set wired_x2 [tcl::mathfunc::max {*}$wired]
    set xr_link [expr {$wired_x1 - $link_space}]
    set iref_link [expr {$wired_x2 + $link_space}]

    # Mirror drains up to the XR and XO tracks
    foreach net {XR XO} top [list $xr_low_y2 $xo_y2] {
        foreach x $mirror_x($net) {
            via1_column $x $strip_y1(mirror) $strip_y2(mirror)
            rect m2 [expr {$x - 0.13}] $strip_y1(mirror) [expr {$x + 0.13}] $top
        }
    }

    # Mirror sources down to the bottom rail
    foreach x $mirror_x($rail) {
        rect m1 [expr {$x - 0.115}] $bottom_rail_y1 [expr {$x + 0.115}] $strip_y2(mirror)
    }

    # Mirror dummies: gate, drain and source all on the rail, so the metal
    # below them is filled down to the bottom rail
    foreach place $mirror_places {
        lassign $place finger role x
        if {$role ne "dummy"} continue
        rect m1 [expr {$x - $pitch(mirror) / 2.0 - 0.115}] $bottom_rail_y1 \
                [expr {$x + $pitch(mirror) / 2.0 + 0.115}] $strip_y1(mirror_dummy)
    }

    # Cascode sources down to the XR and XO tracks, drains up to IOUT and IREF
    set cascode_strip_y1 [expr {$cascode_y + $strip_y1(cascode)}]
    set cascode_strip_y2 [expr {$cascode_y + $strip_y2(cascode)}]
    foreach net {XR XO} bottom [list $xr_high_y1 $xo_y1] {
        foreach x $cascode_x($net) {
            via1_column $x $cascode_strip_y1 $cascode_strip_y2
            rect m2 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $cascode_strip_y2
        }
    }
    foreach net {IOUT IREF} top [list $iout_y2 $iref_y2] {
        foreach x $cascode_x($net) {
            via1_column $x $cascode_strip_y1 $cascode_strip_y2
            rect m2 [expr {$x - 0.13}] $cascode_strip_y1 [expr {$x + 0.13}] $top
        }
    }

    # Tracks. Each XR track reaches the link on the left, and the IREF track
    # the link on the right.
    cascoded_mirror_track $mirror_x(XR) [expr {$xr_link - 0.19}] [expr {[tcl::mathfunc::max {*}$mirror_x(XR)] + 0.19}] \
        $xr_low_y1 $xr_low_y2
    cascoded_mirror_track $cascode_x(XR) [expr {$xr_link - 0.19}] [expr {[tcl::mathfunc::max {*}$cascode_x(XR)] + 0.19}] \
        $xr_high_y1 $xr_high_y2
    set xo_all [concat $mirror_x(XO) $cascode_x(XO)]
    cascoded_mirror_track $xo_all [expr {[tcl::mathfunc::min {*}$xo_all] - 0.19}] \
        [expr {[tcl::mathfunc::max {*}$xo_all] + 0.19}] $xo_y1 $xo_y2
    cascoded_mirror_track $cascode_x(IOUT) [expr {[tcl::mathfunc::min {*}$cascode_x(IOUT)] - 0.19}] \
        [expr {[tcl::mathfunc::max {*}$cascode_x(IOUT)] + 0.19}] $iout_y1 $iout_y2
    cascoded_mirror_track $cascode_x(IREF) [expr {[tcl::mathfunc::min {*}$cascode_x(IREF)] - 0.19}] \
        [expr {$iref_link + 0.19}] $iref_y1 $iref_y2

    # XR link between its two tracks, left of every column
    foreach {y1 y2} [list $xr_low_y1 $xr_low_y2 $xr_high_y1 $xr_high_y2] {
        via2_column $xr_link [expr {$y1 + 0.06}] [expr {$y2 - 0.06}]
    }
    rect m2 [expr {$xr_link - 0.14}] [expr {$xr_low_y1 + 0.01}] [expr {$xr_link + 0.14}] [expr {$xr_high_y2 - 0.01}]

    # Gate bars. The IREF bar runs on over the right dummy, whose gate is
    # contacted below, to meet the IREF link.
    set mirror_active {}
    foreach place $mirror_places {
        if {[lindex $place 1] ne "dummy"} {lappend mirror_active [lindex $place 2]}
    }
    set cascode_active {}
    foreach place $cascode_places {
        if {[lindex $place 1] ne "dummy"} {lappend cascode_active [lindex $place 2]}
    }
    rect m1 [expr {[lindex $mirror_active 0] - $pad_half(mirror)}] $gate_y1 [expr {$iref_link + 0.16}] $gate_y2
    rect m1 [expr {[lindex $cascode_active 0] - $pad_half(cascode)}] $vcasc_y1 \
            [expr {[lindex $cascode_active end] + $pad_half(cascode)}] $vcasc_y2

    # IREF link from its track down to the mirror gate bar, on a pad that
    # grows upwards only, away from the dummy's diffusion
    set via_y2 [expr {$gate_y2 + 0.10}]
    rect m1 [expr {$iref_link - 0.16}] $gate_y1 [expr {$iref_link + 0.16}] $via_y2
    via1_column $iref_link [expr {$via_y2 - 0.26}] $via_y2
    via2_column $iref_link [expr {$iref_y1 + 0.06}] [expr {$iref_y2 - 0.06}]
    rect m2 [expr {$iref_link - 0.14}] [expr {$via_y2 - 0.26}] [expr {$iref_link + 0.14}] [expr {$iref_y2 - 0.01}]

    # Body taps at both ends, full height, joined by the two rail bars
    set tap_type [expr {$pmos ? "mvnsubdiff" : "mvpsubdiff"}]
    set tap_contact [expr {$pmos ? "mvnsc" : "mvpsc"}]
    set rows_x1 [expr {min([lindex $mirror_places 0 2] - $half_width(mirror), \
                           [lindex $cascode_places 0 2] - $half_width(cascode), $xr_link - 0.2)}]
    set rows_x2 [expr {max([lindex $mirror_places end 2] + $half_width(mirror), \
                           [lindex $cascode_places end 2] + $half_width(cascode), $iref_link + 0.2)}]
    set tap_left_x2 [expr {$rows_x1 - $tap_space}]
    set tap_left_x1 [expr {$tap_left_x2 - $tap_width}]
    set tap_right_x1 [expr {$rows_x2 + $tap_space}]
    set tap_right_x2 [expr {$tap_right_x1 + $tap_width}]
    set tap_left_x [expr {($tap_left_x1 + $tap_left_x2) / 2.0}]
    set tap_right_x [expr {($tap_right_x1 + $tap_right_x2) / 2.0}]
    foreach {x1 x2} [list $tap_left_x1 $tap_left_x2 $tap_right_x1 $tap_right_x2] {
        tap $tap_type $tap_contact $x1 $bottom_rail_y1 $x2 $top_rail_y2
        set xc [expr {($x1 + $x2) / 2.0}]
        rect m1 [expr {$xc - 0.115}] $bottom_rail_y1 [expr {$xc + 0.115}] $top_rail_y2
    }
    foreach {y1 y2} [list $bottom_rail_y1 $bottom_rail_y2 $top_rail_y1 $top_rail_y2] {
        rect m1 [expr {$tap_left_x - 0.115}] $y1 [expr {$tap_right_x + 0.115}] $y2
        tap $tap_type $tap_contact [expr {$tap_left_x2 + $tap_space}] $y1 [expr {$tap_right_x1 - $tap_space}] $y2
    }

    # Cascode dummies tied to the end taps: gate pads and outer diffusion
    set left [lindex $cascode_places 0 2]
    set right [lindex $cascode_places end 2]
    rect m1 [expr {$tap_left_x - 0.115}] $vcasc_y1 [expr {$left + $pad_half(cascode)}] $vcasc_y2
    rect m1 [expr {$right - $pad_half(cascode)}] $vcasc_y1 [expr {$tap_right_x + 0.115}] $vcasc_y2
    set bar_y1 [expr {max($cascode_strip_y1, $cascode_y - $rail_width / 2.0)}]
    set bar_y2 [expr {min($cascode_strip_y2, $cascode_y + $rail_width / 2.0)}]
    rect m1 [expr {$tap_left_x - 0.115}] $bar_y1 [expr {$left - $pitch(cascode) / 2.0 + 0.115}] $bar_y2
    rect m1 [expr {$right + $pitch(cascode) / 2.0 - 0.115}] $bar_y1 [expr {$tap_right_x + 0.115}] $bar_y2

    # Well of a PMOS mirror, over the wells that the kit draws for each finger
    if {$pmos} {
        rect nwell [expr {$tap_left_x1 - $well_surround}] [expr {$bottom_rail_y1 - $well_surround}] \
                   [expr {$tap_right_x2 + $well_surround}] [expr {$top_rail_y2 + $well_surround}]
    }

    # Ports, in the subcircuit's order
    set pins [list \
        IREF  m3 0 $iref_y1 0 $iref_y2 \
        IOUT  m3 0 $iout_y1 0 $iout_y2 \
        VCASC m1 0 $vcasc_y1 0 $vcasc_y2 \
        $rail m1 0 $bottom_rail_y1 0 $bottom_rail_y2]
    return $pins
}

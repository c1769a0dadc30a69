# ----------------------------------------------------------------------------
# common.tcl    painting helpers shared by the Magic generators
# ----------------------------------------------------------------------------

namespace eval stimlayout {
    variable grid 0.005
}

# ----------------------------------------------------------------------------
# Units and boxes
# ----------------------------------------------------------------------------

proc stimlayout::on_grid {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc stimlayout::setbox {x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
}

proc stimlayout::rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# Bounding box in um of one layer of the edit cell, or {} where it has none.
proc stimlayout::layer_bbox {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    select clear
    select area $layer
    set found [select bbox]
    select clear
    if {$found == {} || [lindex $found 0] >= [lindex $found 2]} {return {}}
    set scale [cif scale out]
    set result {}
    foreach value $found {lappend result [expr {$value * $scale}]}
    return $result
}

# ----------------------------------------------------------------------------
# Contacts and vias, centred on a rectangle in um
# ----------------------------------------------------------------------------

# Tap strip: diffusion, licon, li, mcon and met1 over x1..x2, y1..y2, with
# the contacts along its longer side.
proc stimlayout::tap {tap_type contact_type x1 y1 x2 y2} {
    rect $tap_type $x1 $y1 $x2 $y2
    if {$y2 - $y1 >= $x2 - $x1} {
        set xc [expr {($x1 + $x2) / 2.0}]
        set cut [list [expr {$xc - 0.085}] [expr {$y1 + 0.12}] [expr {$xc + 0.085}] [expr {$y2 - 0.12}]]
        set li_grow {0 0.08}
        set m1_grow {0.03 0.06}
    } else {
        set yc [expr {($y1 + $y2) / 2.0}]
        set cut [list [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]]
        set li_grow {0.08 0}
        set m1_grow {0.06 0.03}
    }
    lassign $cut cx1 cy1 cx2 cy2
    rect $contact_type $cx1 $cy1 $cx2 $cy2
    lassign $li_grow gx gy
    rect li [expr {$cx1 - $gx}] [expr {$cy1 - $gy}] [expr {$cx2 + $gx}] [expr {$cy2 + $gy}]
    rect mcon $cx1 $cy1 $cx2 $cy2
    lassign $m1_grow gx gy
    rect m1 [expr {$cx1 - $gx}] [expr {$cy1 - $gy}] [expr {$cx2 + $gx}] [expr {$cy2 + $gy}]
}

# Via1 stack column: via1 over y1..y2 at x, met1 and met2 around it.
proc stimlayout::via1_column {x y1 y2} {
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    rect m1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
    rect m2 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
}

# Via2 column: via2 over y1..y2 at x, met2 and met3 around it.
proc stimlayout::via2_column {x y1 y2} {
    rect via2 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
    rect m2 [expr {$x - 0.14}] [expr {$y1 - 0.05}] [expr {$x + 0.14}] [expr {$y2 + 0.05}]
    rect m3 [expr {$x - 0.19}] [expr {$y1 - 0.025}] [expr {$x + 0.19}] [expr {$y2 + 0.025}]
}

# ----------------------------------------------------------------------------
# Guard-ring loop
# ----------------------------------------------------------------------------

# Parameters shared by both ring generators.
proc stimlayout::ring_check {primitive parameters} {
    variable grid
    foreach key {width height ring net cell} {
        if {![dict exists $parameters $key]} {error "$primitive: $key is missing"}
    }
    foreach key {width height} {
        set value [dict get $parameters $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "$primitive: $key $value of the inner box is not a positive size"
        }
        if {abs($value / $grid - round($value / $grid)) > 1e-6} {
            error "$primitive: $key $value of the inner box is off the 5 nm grid"
        }
    }
    set ring [dict get $parameters ring]
    if {![string is double -strict $ring] || $ring < 0.29} {
        error "$primitive: ring $ring is under the 0.29 um that a tap with one row of contacts needs"
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [dict get $parameters net]]} {
        error "$primitive: net '[dict get $parameters net]' is not a net name"
    }
}

# Inner box of a ring as {x1 y1 x2 y2} in um, about the origin. A side of an
# odd number of grid steps puts its extra step right of or above the origin,
# because centring it would leave both edges half a step off the grid.
proc stimlayout::ring_hole {width height} {
    variable grid
    set box {}
    foreach size [list $width $height] {
        set steps [expr {round($size / $grid)}]
        lappend box [expr {-($steps / 2) * $grid}] [expr {($steps - $steps / 2) * $grid}]
    }
    lassign $box x1 x2 y1 y2
    return [list [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]]
}

# Ring of either type around the inner box, with its net label on the middle
# of the top side.
proc stimlayout::ring_draw {parameters tap_type contact_type} {
    lassign [ring_hole [dict get $parameters width] [dict get $parameters height]] x1 y1 x2 y2
    set ring [dict get $parameters ring]
    tap_loop $tap_type $contact_type $x1 $y1 $x2 $y2 $ring
    set top [expr {$y2 + $ring / 2.0}]
    return [list [dict get $parameters net] m1 0 $top 0 $top]
}

# Closed tap loop of the given width around the hole x1..x2, y1..y2: diffusion,
# li and met1 all round, with licon and mcon along each straight side.
proc stimlayout::tap_loop {tap_type contact_type x1 y1 x2 y2 width} {
    set ox1 [expr {$x1 - $width}]
    set oy1 [expr {$y1 - $width}]
    set ox2 [expr {$x2 + $width}]
    set oy2 [expr {$y2 + $width}]
    set sides [list \
        [list $ox1 $oy1 $ox2 $y1] \
        [list $ox1 $y2 $ox2 $oy2] \
        [list $ox1 $oy1 $x1 $oy2] \
        [list $x2 $oy1 $ox2 $oy2]]
    foreach side $sides {
        foreach layer [list $tap_type li m1] {rect $layer {*}$side}
    }
    set half [expr {$width / 2.0}]
    set runs [list \
        [list $x1 [expr {$y1 - $half - 0.085}] $x2 [expr {$y1 - $half + 0.085}]] \
        [list $x1 [expr {$y2 + $half - 0.085}] $x2 [expr {$y2 + $half + 0.085}]] \
        [list [expr {$x1 - $half - 0.085}] [expr {$y1 + 0.25}] [expr {$x1 - $half + 0.085}] [expr {$y2 - 0.25}]] \
        [list [expr {$x2 + $half - 0.085}] [expr {$y1 + 0.25}] [expr {$x2 + $half + 0.085}] [expr {$y2 - 0.25}]]]

    # The side runs stop short of the corners to keep the cuts apart
    foreach run $runs {
        lassign $run rx1 ry1 rx2 ry2
        if {$rx2 - $rx1 < 0.1699 || $ry2 - $ry1 < 0.1699} continue
        rect $contact_type {*}$run
        rect mcon {*}$run
    }
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

proc stimlayout::pin {name layer x1 y1 x2 y2 index} {
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    port use [expr {$name in {VDD VSS} ? ($name eq "VDD" ? "power" : "ground") : "signal"}]
    port class inout
}

# ----------------------------------------------------------------------------
# Build one instance and write its GDS
# ----------------------------------------------------------------------------

# Draw one primitive into its own flat cell with its pin labels, and return
# the pins as {name layer x1 y1 x2 y2 ...} in um.
proc stimlayout::make_cell {primitive parameters} {
    set parameters [dict merge [stimlayout::${primitive}_defaults] $parameters]
    stimlayout::${primitive}_check $parameters
    set cell [dict get $parameters cell]
    load ${cell}_draft -silent
    tech unlock *
    snap internal
    set pins [stimlayout::${primitive}_draw $parameters]
    load ${cell}_draft -silent
    if {[dict exists $parameters flatten] && ![dict get $parameters flatten]} {
        cellname rename ${cell}_draft $cell
    } else {
        select top cell
        flatten $cell
        load $cell -silent
        cellname delete ${cell}_draft
    }
    set index 0
    foreach {name layer x1 y1 x2 y2} $pins {
        pin $name $layer $x1 $y1 $x2 $y2 [incr index]
    }
    return $pins
}

# Bounding box in um of a cell's geometry.
proc stimlayout::cell_bbox {cell} {
    load $cell -silent
    select top cell
    set scale [cif scale out]
    set result {}
    foreach value [select bbox] {lappend result [expr {$value * $scale}]}
    select clear
    return $result
}

proc stimlayout::build {primitive parameters gds} {
    set parameters [dict merge [stimlayout::${primitive}_defaults] $parameters]
    make_cell $primitive $parameters
    load [dict get $parameters cell] -silent
    gds write $gds
    puts stdout "STIMLAYOUT-GDS $gds"
}

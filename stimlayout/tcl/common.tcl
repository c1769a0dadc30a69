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

# Tap strip: diffusion, licon, li, mcon and met1 over x1..x2, y1..y2.
proc stimlayout::tap {tap_type contact_type x1 y1 x2 y2} {
    rect $tap_type $x1 $y1 $x2 $y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set yb [expr {$y1 + 0.12}]
    set yt [expr {$y2 - 0.12}]
    rect $contact_type [expr {$xc - 0.085}] $yb [expr {$xc + 0.085}] $yt
    rect li [expr {$xc - 0.085}] [expr {$yb - 0.08}] [expr {$xc + 0.085}] [expr {$yt + 0.08}]
    rect mcon [expr {$xc - 0.085}] $yb [expr {$xc + 0.085}] $yt
    rect m1 [expr {$xc - 0.115}] [expr {$yb - 0.06}] [expr {$xc + 0.115}] [expr {$yt + 0.06}]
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

proc stimlayout::build {primitive parameters gds} {
    set defaults [stimlayout::${primitive}_defaults]
    set parameters [dict merge $defaults $parameters]
    stimlayout::${primitive}_check $parameters
    set cell [dict get $parameters cell]
    load ${cell}_draft -silent
    tech unlock *
    snap internal
    set pins [stimlayout::${primitive}_draw $parameters]
    select top cell
    flatten $cell
    load $cell -silent
    cellname delete ${cell}_draft
    set index 0
    foreach {name layer x1 y1 x2 y2} $pins {
        pin $name $layer $x1 $y1 $x2 $y2 [incr index]
    }
    gds write $gds
    puts stdout "STIMLAYOUT-GDS $gds"
}

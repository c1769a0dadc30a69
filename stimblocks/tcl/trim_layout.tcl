# ----------------------------------------------------------------------------
# trim_layout.tcl    trim read path placed and routed from library cells
# ----------------------------------------------------------------------------

proc stimlayout::trim_layout_defaults {} {
    return [dict merge [block_defaults] {ports {VDD VSS RD F0 F1 F2 F3 Q0 Q1 Q2 Q3} cell trim}]
}

proc stimlayout::trim_layout_check {parameters} {
    block_check $parameters
}

proc stimlayout::trim_layout_draw {parameters} {
    return [block_draw $parameters]
}

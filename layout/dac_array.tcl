# hostim unit array layout

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cd $out
file delete {*}[glob -nocomplain *.mag]

# Cell pitch and array size
set cell_width 10.8
set cell_height 9.2
set lines 16

# Row and column order
# Line k of the rows (from the bottom) and of the columns (from the left) sits at slot k of this
# list. It is the best order that layout/line_order.py finds against linear and radial gradients.
set line_order {11 2 13 3 8 12 0 9 6 15 7 1 10 5 14 4}
set row_slot $line_order
set column_slot $line_order

# Vertical lanes in a cell column
# A VSS shield runs beside IOUT and beside DUMP, at the same pitch, so both lanes see the same
# neighbours and CTJ does not couple into IOUT.
set lane_pitch 0.65
set lane(IOUT) 3.745
set lane(DUMP) 5.805
set lane(IOUT_SHIELD) [expr {$lane(IOUT) - $lane_pitch}]
set lane(DUMP_SHIELD) [expr {$lane(DUMP) + $lane_pitch}]
set lane(CTJ) [expr {$lane(IOUT_SHIELD) - $lane_pitch}]

# Drawing helpers
proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc mark {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# Contact stacks, centred on (x, y)
proc poly_contact {x y length} {
    set half [expr {max($length / 2.0, 0.135)}]
    rect poly [expr {$x - $half}] [expr {$y - 0.165}] [expr {$x + $half}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

proc li_m1 {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc m1_m2 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc m2_m3 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.37}] [expr {$x + 0.165}] [expr {$y + 0.37}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc li_m2 {x y} { li_m1 $x $y; m1_m2 $x $y }
proc li_m3 {x y} { li_m1 $x $y; m1_m2 $x $y; m2_m3 $x $y }

# Draw a diffusion strip
# Gates cross a strip of width w at y; a contact column sits at each end and between gates.
# Returns the centres of the contact columns and of the gates.
proc strip {kind x y w lengths {tie ""}} {
    if {$kind eq "p"} {
        set diff pdiff; set fet pfet; set contact pdc
    } else {
        set diff ndiff; set fet nfet; set contact ndc
    }
    set contacts {}
    set gates {}
    set cx [expr {$x + 0.06}]
    set columns [list $cx]
    foreach length $lengths {
        set cx [expr {$cx + 0.53 + $length}]
        lappend columns $cx
    }
    rect $diff $x $y [expr {$cx + 0.23}] [expr {$y + $w}]
    foreach cx $columns length [concat $lengths [list {}]] {
        rect $contact $cx [expr {$y + 0.04}] [expr {$cx + 0.17}] [expr {$y + $w - 0.04}]
        rect li $cx [expr {$y - 0.04}] [expr {$cx + 0.17}] [expr {$y + $w + 0.04}]
        lappend contacts [expr {$cx + 0.085}]
        if {$length eq ""} break
        set left [expr {$cx + 0.35}]
        set right [expr {$left + $length}]
        rect poly $left [expr {$y - 0.13}] $right [expr {$y + $w + 0.13}]
        rect $fet $left $y $right [expr {$y + $w}]
        lappend gates [expr {($left + $right) / 2.0}]
    }

    # Short a dummy strip to its rail
    if {$tie ne ""} {
        rect li $x [expr {$y - 0.04}] [expr {$cx + 0.23}] [expr {$y + $w + 0.04}]
    }
    return [list $contacts $gates]
}

# Draw the rails and taps
proc rails {width height} {
    rect m1 0 0.1 $width 0.58
    rect psd 0.2 0.13 [expr {$width - 0.2}] 0.55
    rect psc 0.4 0.255 [expr {$width - 0.4}] 0.425
    rect li 0.32 0.255 [expr {$width - 0.32}] 0.425
    rect mcon 0.4 0.255 [expr {$width - 0.4}] 0.425

    set top [expr {$height - 0.7}]
    rect m1 0 $top $width [expr {$height - 0.2}]
    rect nsd 0.2 [expr {$height - 0.66}] [expr {$width - 0.2}] [expr {$height - 0.24}]
    rect nsc 0.4 [expr {$height - 0.535}] [expr {$width - 0.4}] [expr {$height - 0.365}]
    rect li 0.32 [expr {$height - 0.535}] [expr {$width - 0.32}] [expr {$height - 0.365}]
    rect mcon 0.4 [expr {$height - 0.535}] [expr {$width - 0.4}] [expr {$height - 0.365}]
}

# Connect contact columns to the rails
proc to_vss {x bottom} { rect li [expr {$x - 0.085}] 0.255 [expr {$x + 0.085}] $bottom }
proc to_vdd {x top height} { rect li [expr {$x - 0.085}] $top [expr {$x + 0.085}] [expr {$height - 0.365}] }

# Draw the unit cell or its dummy
proc unit_cell {name dummy} {
    global cell_width cell_height lane
    load $name -force
    set tie [expr {$dummy ? "rail" : ""}]

    rails $cell_width $cell_height
    rect nwell 0 2.0 $cell_width [expr {$cell_height - 0.05}]

    # Decoder and inverter
    lassign [strip n 0.3 1.0 0.42 {0.15 0.15 0.15 0.15} $tie] ncontacts gates
    lassign [strip p 0.3 3.2 0.84 {0.15 0.15 0.15 0.15} $tie] pcontacts -
    lassign $ncontacts off_n vss_n on_n stack_n vss2_n
    lassign $pcontacts off_p vdd_p pull_p on_p pull2_p
    lassign $gates g_inv g_rtn g_rti g_ctj
    to_vss $vss_n 0.96
    to_vss $vss2_n 0.96
    to_vdd $vdd_p 4.08 $cell_height

    # Current source, cascode and switches
    lassign [strip p 3.6 3.2 1.0 {0.5 0.5} $tie] ccontacts cgates
    lassign [strip p 6.25 3.2 2.0 {0.5} $tie] bcontacts bgates
    lassign [strip p 3.6 6.1 1.5 {6.0} $tie] acontacts agates
    lassign $ccontacts iout_c common_c dump_c
    lassign $cgates g_out g_dump
    lassign $bcontacts common_b tail_b
    lassign $acontacts vdd_a tail_a
    to_vdd $vdd_a 7.64 $cell_height

    # Analog gate contacts
    poly_contact $g_out 4.53 0.5
    poly_contact $g_dump 4.53 0.5
    poly_contact [lindex $bgates 0] 5.53 0.5
    poly_contact [lindex $agates 0] 7.93 0.15
    foreach g [list $g_out $g_dump] { rect poly [expr {$g - 0.25}] 4.2 [expr {$g + 0.25}] 4.53 }
    rect poly [expr {[lindex $bgates 0] - 0.25}] 5.2 [expr {[lindex $bgates 0] + 0.25}] 5.53
    rect poly 4.01 7.6 10.01 7.93

    # Tie every dummy device to its rail
    # Signoff drops a device only when gate, source and drain share one net,
    # so the dummy splits the shared gate lines and ties each half to its own rail.
    if {$dummy} {
        foreach g $gates {
            rect poly [expr {$g - 0.075}] 1.55 [expr {$g + 0.075}] 1.75
            rect poly [expr {$g - 0.075}] 2.87 [expr {$g + 0.075}] 3.07
            poly_contact $g 1.75 0.15
            poly_contact $g 2.87 0.15
        }
        rect li 0.3 0.96 3.31 1.915
        rect li 0.3 2.705 10.42 8.1
        save $name
        return
    }

    # Decoder gate contacts
    # Both strips share their gate lines: inverter input, RTN, RTI, CTJ.
    foreach g $gates { rect poly [expr {$g - 0.075}] 1.55 [expr {$g + 0.075}] 3.07 }
    poly_contact $g_inv 2.87 0.15
    poly_contact $g_rtn 1.75 0.15
    poly_contact $g_rti 2.35 0.15
    poly_contact $g_ctj 2.87 0.15

    # Inverter input and output
    rect li [expr {$g_inv - 0.085}] 2.785 [expr {$on_p + 0.085}] 2.955
    rect li [expr {$on_n - 0.085}] 1.46 [expr {$on_n + 0.085}] 2.955
    rect li [expr {$on_p - 0.085}] 2.785 [expr {$on_p + 0.085}] 3.16
    rect li [expr {$off_n - 0.085}] 1.46 [expr {$off_n + 0.085}] 4.615

    # Pull node jumper
    li_m1 $pull_p 3.62
    li_m1 $pull2_p 3.62
    rect m1 [expr {$pull_p - 0.13}] 3.475 [expr {$pull2_p + 0.13}] 3.765

    # Switch gates
    rect li [expr {$on_p - 0.085}] 4.08 [expr {$on_p + 0.085}] 4.615
    rect li [expr {$on_p - 0.085}] 4.445 [expr {$g_out + 0.085}] 4.615
    li_m1 $off_n 4.53
    li_m1 $g_dump 4.53
    rect m1 [expr {$off_n - 0.13}] 4.385 [expr {$g_dump + 0.13}] 4.675

    # Common and tail nodes
    rect li [expr {$common_c - 0.085}] 2.815 [expr {$common_c + 0.085}] 3.16
    rect li [expr {$common_c - 0.085}] 2.815 [expr {$common_b + 0.085}] 2.985
    rect li [expr {$common_b - 0.085}] 2.815 [expr {$common_b + 0.085}] 3.16
    rect li [expr {$tail_b - 0.085}] 5.24 [expr {$tail_b + 0.085}] 5.6
    rect li [expr {$tail_b - 0.085}] 5.43 [expr {$tail_a + 0.085}] 5.6
    rect li [expr {$tail_a - 0.085}] 5.43 [expr {$tail_a + 0.085}] 6.06

    # Line and bias taps up to metal2
    li_m2 $g_rtn 1.75
    li_m2 $g_rti 2.35
    li_m2 [lindex $bgates 0] 5.53
    li_m2 [lindex $agates 0] 7.93

    # Column line and outputs up to metal3
    # CTJ jogs left of its gate on metal2 to leave room for the IOUT shield.
    li_m2 $g_ctj 2.87
    rect m2 [expr {$lane(CTJ) - 0.14}] 2.685 [expr {$g_ctj + 0.14}] 3.055
    m2_m3 $lane(CTJ) 2.87
    li_m3 $iout_c 3.6
    li_m3 $dump_c 3.6
    save $name
}

# Draw the line buffer
# An inverter into a driver, each with one gate line shared by its nfet and pfet.
proc line_buffer {} {
    global cell_height
    load line_buffer -force
    set width 3.0
    rails $width $cell_height
    rect nwell 0 2.25 $width [expr {$cell_height - 0.05}]

    lassign [strip n 0.3 1.0 0.42 {0.15}] input_n input_gate
    lassign [strip p 0.3 3.2 0.84 {0.15}] input_p -
    lassign [strip n 1.6 0.85 1.0 {0.15}] drive_n drive_gate
    lassign [strip p 1.6 3.2 2.0 {0.15}] drive_p -
    foreach g [concat $input_gate $drive_gate] {
        rect poly [expr {$g - 0.075}] 1.3 [expr {$g + 0.075}] 3.07
        poly_contact $g 2.6 0.15
    }

    # Supplies
    to_vss [lindex $input_n 0] 0.96
    to_vss [lindex $drive_n 0] 0.81
    to_vdd [lindex $input_p 0] 4.08 $cell_height
    to_vdd [lindex $drive_p 0] 5.24 $cell_height

    # Input, middle node and output
    set mid [lindex $input_n 1]
    rect li [expr {$mid - 0.085}] 1.46 [expr {$mid + 0.085}] 3.16
    rect li [expr {$mid - 0.085}] 2.515 [expr {$drive_gate + 0.085}] 2.685
    set output [lindex $drive_n 1]
    rect li [expr {$output - 0.085}] 1.89 [expr {$output + 0.085}] 8.015
    li_m1 $input_gate 2.6
    li_m2 $output 7.93
    save line_buffer
    return [list $input_gate $output]
}

# Build the cells
unit_cell unit_cell 0
unit_cell unit_dummy 1
lassign [line_buffer] buffer_input buffer_output
puts "drew unit_cell, unit_dummy and line_buffer"

# Place a cell with its origin at (x, y)
proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

load dac_array -force
set x0 0.0
set y0 0.0
set slots [expr {$lines + 2}]

# Place the array and its dummy ring
for {set row 0} {$row < $slots} {incr row} {
    for {set column 0} {$column < $slots} {incr column} {
        set edge [expr {$row == 0 || $column == 0 || $row == $slots - 1 || $column == $slots - 1}]
        place [expr {$edge ? "unit_dummy" : "unit_cell"}] [expr {$x0 + $column * $cell_width}] [expr {$y0 + $row * $cell_height}]
    }
}
puts "placed [expr {$slots * $slots}] cells"

# Track positions within a cell row and column
set track(RTN) 1.75
set track(RTI) 2.35
set track(VBPC) 5.53
set track(VBP) 7.93

# Left side: row trunks, supply buses, row buffers
set trunk_pitch 0.8
proc trunk_x {line} { global x0 trunk_pitch; return [expr {$x0 - 1.0 - $line * $trunk_pitch}] }
set vss_bus [expr {[trunk_x $lines] - 0.6}]
set vdd_bus [expr {$vss_bus - 2.0}]
set buffer_x [expr {$vdd_bus - 1.5 - 3.0}]
set array_right [expr {$x0 + $slots * $cell_width}]
set array_top [expr {$y0 + $slots * $cell_height}]
set bottom [expr {$y0 - $cell_height}]

# Join a rail to a supply bus with three via stacks
proc bus_stack {x y} {
    rect m1 [expr {$x - 0.55}] [expr {$y - 0.16}] [expr {$x + 0.55}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.55}] [expr {$y - 0.185}] [expr {$x + 0.55}] [expr {$y + 0.185}]
    foreach dx {-0.4 0.0 0.4} {
        m1_m2 [expr {$x + $dx}] $y
        m2_m3 [expr {$x + $dx}] $y
    }
}

# Supply buses on metal3 and rails on metal1
rect m3 [expr {$vss_bus - 0.5}] [expr {$bottom - 0.1}] [expr {$vss_bus + 0.5}] $array_top
rect m3 [expr {$vdd_bus - 0.5}] [expr {$bottom - 0.1}] [expr {$vdd_bus + 0.5}] $array_top
for {set row -1} {$row < $slots} {incr row} {
    set y [expr {$y0 + $row * $cell_height}]
    rect m1 $buffer_x [expr {$y + 0.1}] $x0 [expr {$y + 0.58}]
    rect m1 $buffer_x [expr {$y + $cell_height - 0.7}] $x0 [expr {$y + $cell_height - 0.2}]
    bus_stack $vss_bus [expr {$y + 0.34}]
    bus_stack $vdd_bus [expr {$y + $cell_height - 0.45}]
}

# Row buffers and trunks
set taps {}
set vss_taps {}
for {set line 0} {$line < $lines} {incr line} {
    set y [expr {$y0 + ([lindex $row_slot $line] + 1) * $cell_height}]
    place line_buffer $buffer_x $y
    set x [trunk_x $line]
    set input [expr {$buffer_x + $buffer_input}]
    set output [expr {$buffer_x + $buffer_output}]
    rect m1 [expr {$input - 0.13}] [expr {$y + 2.44}] [expr {$input + 0.13}] [expr {$y + 2.76}]
    mark RT$line m1 [expr {$input - 0.13}] [expr {$y + 2.44}] [expr {$input + 0.13}] [expr {$y + 2.76}]
    rect m2 $output [expr {$y + $track(VBP) - 0.15}] $x [expr {$y + $track(VBP) + 0.15}]
    m2_m3 $x [expr {$y + $track(VBP)}]

    # Tap RTI of the line's own slot, and RTN of that slot from the next line
    set slot [lindex $row_slot $line]
    lappend taps [list $line RTI $slot]
    if {$line < $lines - 1} {
        lappend taps [list [expr {$line + 1}] RTN $slot]
    } else {
        lappend vss_taps $slot
    }
}

# Row taps
foreach tap $taps {
    lassign $tap line name slot
    set x [trunk_x $line]
    set y [expr {$y0 + ($slot + 1) * $cell_height + $track($name)}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.15}] [expr {$x0 + ($slots - 1) * $cell_width}] [expr {$y + 0.15}]
    m2_m3 $x $y
    lappend reach($line) $y [expr {$y0 + ([lindex $row_slot $line] + 1) * $cell_height + $track(VBP)}]
}
for {set line 0} {$line < $lines} {incr line} {
    set x [trunk_x $line]
    set ys [lsort -real $reach($line)]
    rect m3 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.165}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.165}]
}

# Tie RTN of the last line's slot to VSS, because no row follows it
foreach slot $vss_taps {
    set y [expr {$y0 + ($slot + 1) * $cell_height + $track(RTN)}]
    rect m2 [expr {$vss_bus - 0.14}] [expr {$y - 0.15}] [expr {$x0 + ($slots - 1) * $cell_width}] [expr {$y + 0.15}]
    m2_m3 $vss_bus $y
}

# Bias buses on the right
set vbp_bus [expr {$array_right + 1.0}]
set vbpc_bus [expr {$array_right + 2.0}]
set low [expr {$y0 + $cell_height}]
set high [expr {$y0 + ($slots - 1) * $cell_height}]
rect m3 [expr {$vbp_bus - 0.25}] $low [expr {$vbp_bus + 0.25}] $high
rect m3 [expr {$vbpc_bus - 0.25}] $low [expr {$vbpc_bus + 0.25}] $high
for {set slot 0} {$slot < $lines} {incr slot} {
    set y [expr {$y0 + ($slot + 1) * $cell_height}]
    rect m2 [expr {$x0 + $cell_width}] [expr {$y + $track(VBP) - 0.15}] $vbp_bus [expr {$y + $track(VBP) + 0.15}]
    m2_m3 $vbp_bus [expr {$y + $track(VBP)}]
    rect m2 [expr {$x0 + $cell_width}] [expr {$y + $track(VBPC) - 0.15}] $vbpc_bus [expr {$y + $track(VBPC) + 0.15}]
    m2_m3 $vbpc_bus [expr {$y + $track(VBPC)}]
}

# Column lines, outputs and column buffers
set iout_bus [expr {$array_top + 1.0}]
set dump_bus [expr {$array_top + 2.0}]
rect m2 [expr {$x0 + $cell_width}] [expr {$iout_bus - 0.25}] [expr {$x0 + ($slots - 1) * $cell_width}] [expr {$iout_bus + 0.25}]
rect m2 [expr {$x0 + $cell_width}] [expr {$dump_bus - 0.25}] [expr {$x0 + ($slots - 1) * $cell_width}] [expr {$dump_bus + 0.25}]
set buffer_y $bottom
rect m1 [expr {$x0}] [expr {$buffer_y + 0.1}] $array_right [expr {$buffer_y + 0.58}]
rect m1 [expr {$x0}] [expr {$buffer_y + $cell_height - 0.7}] $array_right [expr {$buffer_y + $cell_height - 0.2}]
set line_of_slot [lrepeat $lines 0]
for {set line 0} {$line < $lines} {incr line} { lset line_of_slot [lindex $column_slot $line] $line }
for {set slot 0} {$slot < $lines} {incr slot} {
    set line [lindex $line_of_slot $slot]
    set x [expr {$x0 + ($slot + 1) * $cell_width}]
    rect m3 [expr {$x + $lane(IOUT) - 0.15}] $low [expr {$x + $lane(IOUT) + 0.15}] [expr {$iout_bus + 0.165}]
    rect m3 [expr {$x + $lane(DUMP) - 0.15}] $low [expr {$x + $lane(DUMP) + 0.15}] [expr {$dump_bus + 0.165}]
    m2_m3 [expr {$x + $lane(IOUT)}] $iout_bus
    m2_m3 [expr {$x + $lane(DUMP)}] $dump_bus

    # Shield IOUT and DUMP, tied to the VSS rail of every cell row
    foreach name {IOUT_SHIELD DUMP_SHIELD} {
        set shield [expr {$x + $lane($name)}]
        rect m3 [expr {$shield - 0.15}] $low [expr {$shield + 0.15}] $high
        for {set row 1} {$row <= $lines} {incr row} {
            set y [expr {$y0 + $row * $cell_height + 0.34}]
            m1_m2 $shield $y
            m2_m3 $shield $y
        }
    }

    # Column 15 has no line, so its lane goes to VSS
    if {$line == $lines - 1} {
        set y [expr {$buffer_y + 0.34}]
        rect m3 [expr {$x + $lane(CTJ) - 0.15}] [expr {$y - 0.165}] [expr {$x + $lane(CTJ) + 0.15}] $high
        m1_m2 [expr {$x + $lane(CTJ)}] $y
        m2_m3 [expr {$x + $lane(CTJ)}] $y
        continue
    }

    set bx [expr {$x + 3.5}]
    place line_buffer $bx $buffer_y
    set y [expr {$buffer_y + $track(VBP)}]
    rect m3 [expr {$x + $lane(CTJ) - 0.15}] [expr {$y - 0.165}] [expr {$x + $lane(CTJ) + 0.15}] $high
    rect m2 [expr {$x + $lane(CTJ) - 0.14}] [expr {$y - 0.15}] [expr {$bx + $buffer_output}] [expr {$y + 0.15}]
    m2_m3 [expr {$x + $lane(CTJ)}] $y
    set input [expr {$bx + $buffer_input}]
    mark CT$line m1 [expr {$input - 0.13}] [expr {$buffer_y + 2.44}] [expr {$input + 0.13}] [expr {$buffer_y + 2.76}]
}
puts "routed rows, columns, bias and outputs"

# Label the supplies, bias and outputs
mark VDD m3 [expr {$vdd_bus - 0.5}] $bottom [expr {$vdd_bus + 0.5}] [expr {$bottom + 1.0}]
mark VSS m3 [expr {$vss_bus - 0.5}] $bottom [expr {$vss_bus + 0.5}] [expr {$bottom + 1.0}]
mark VBP m3 [expr {$vbp_bus - 0.25}] [expr {$high - 1.0}] [expr {$vbp_bus + 0.25}] $high
mark VBPC m3 [expr {$vbpc_bus - 0.25}] [expr {$high - 1.0}] [expr {$vbpc_bus + 0.25}] $high
mark IOUT m2 [expr {$x0 + $cell_width}] [expr {$iout_bus - 0.25}] [expr {$x0 + $cell_width + 1.0}] [expr {$iout_bus + 0.25}]
mark DUMP m2 [expr {$x0 + $cell_width}] [expr {$dump_bus - 0.25}] [expr {$x0 + $cell_width + 1.0}] [expr {$dump_bus + 0.25}]

# Write the layout
save dac_array
select top cell
puts "bounding box [box values]"
gds write dac_array.gds
puts "wrote $out/dac_array.gds"
quit -noprompt

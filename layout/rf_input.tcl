# rf_input: MIM input coupling and gate bias resistors

source [file join [file dirname [info script]] draw.tcl]

proc via3 {x y} {
    box values [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    sky130::via3_draw
}

set cap_side 28.75
set rg_w 1.41
set rg_l 85.64

# Each Cin is six units, because the generator stops at 30 um a side
device rf_input_cin sky130_fd_pr__cap_mim_m3_1 [list w $cap_side l $cap_side]
device rf_input_rg sky130_fd_pr__res_high_po_1p41 [list w $rg_w l $rg_l guard 0]

load rf_input

# Unit geometry as the generator draws it, about the unit's origin: the m3
# plate, the m4 top plate and the m4 strip that contacts the bottom plate
set plate_x 15.305
set plate_y 14.575
set top_left -14.91
set top_right 13.45

# Two columns of three units a side. The p side is flipped, so that both
# sides keep their bottom plate contacts on the outer edge and their top
# plates facing the resistors in the middle.
set row_pitch 30.0
set column_pitch 31.2
set inner_x [expr {5.0 + $plate_x}]
set rows {-1 0 1}
set array_top [expr {$row_pitch + $plate_y}]
set bar_y1 [expr {$array_top + 0.425}]
set bar_y2 [expr {$bar_y1 + 2.0}]
set via_y [expr {($bar_y1 + $bar_y2) / 2}]
set rg_x 2.5
set ring_x [expr {$inner_x + $column_pitch + $plate_x + 1.7}]
set ring_y [expr {$array_top + 5.0}]
set edge_y [expr {$ring_y + 1.4}]
set vcm_y [expr {-$array_top - 2.4}]

foreach {side gate rf} {-1 gate_p rf_p 1 gate_n rf_n} {
    set columns [list [expr {$side * $inner_x}] [expr {$side * ($inner_x + $column_pitch)}]]
    foreach x0 $columns {
        foreach row $rows {
            box values [um $x0] [um [expr {$row * $row_pitch}]] [um $x0] [um [expr {$row * $row_pitch}]]
            if {$side < 0} {
                getcell rf_input_cin h child 0 0
            } else {
                getcell rf_input_cin child 0 0
            }
        }

        # Top plates of a column joined up to the gate bar
        set x1 [expr {$x0 + ($side < 0 ? -$top_right : $top_left)}]
        set x2 [expr {$x0 + ($side < 0 ? -$top_left : $top_right)}]
        rect m4 $x1 [expr {-$row_pitch - 14.18}] $x2 $bar_y2
    }

    # Bottom plates as one m3 sheet, the RF lead leaving it downwards
    set outer [lindex $columns 1]
    set sheet_x1 [expr {min($side * ($inner_x - $plate_x), $outer + $side * $plate_x)}]
    set sheet_x2 [expr {max($side * ($inner_x - $plate_x), $outer + $side * $plate_x)}]
    rect m3 $sheet_x1 -$array_top $sheet_x2 $array_top
    set lead_x [lindex $columns 0]
    rect m3 [expr {$lead_x - 1.0}] -$edge_y [expr {$lead_x + 1.0}] -$array_top
    pin $rf m3 [expr {$lead_x - 1.0}] -$edge_y [expr {$lead_x + 1.0}] [expr {-$edge_y + 0.6}]

    # Gate bar above the array, down to the Rg head in the middle
    set x [expr {$side * $rg_x}]
    set bar_end [expr {$outer + ($side < 0 ? -$top_right : $top_right)}]
    rect m4 [expr {min($bar_end, $x - 0.3)}] $bar_y1 [expr {max($bar_end, $x + 0.3)}] $bar_y2
    place rf_input_rg $x 0
    set head [expr {$rg_l / 2 + 1.0}]
    rect m1 [expr {$x - 0.3}] [expr {$head - 0.5}] [expr {$x + 0.3}] [expr {$via_y + 0.3}]
    via1 $x $via_y
    via2 $x $via_y
    rect m3 [expr {$x - 0.3}] [expr {$via_y - 0.3}] [expr {$x + 0.3}] [expr {$via_y + 0.3}]
    via3 $x $via_y
    rect m2 [expr {$x - 0.3}] $via_y [expr {$x + 0.3}] $edge_y
    pin $gate m2 [expr {$x - 0.3}] [expr {$edge_y - 0.6}] [expr {$x + 0.3}] $edge_y
}

# vcm joins the lower Rg heads and runs to the right edge
set head [expr {$rg_l / 2 + 1.0}]
rect m1 [expr {-$rg_x - 0.655}] [expr {$vcm_y - 0.3}] [expr {$rg_x + 0.655}] [expr {-$head + 0.5}]
via1 0 $vcm_y
rect m2 -$ring_x [expr {$vcm_y - 0.25}] $ring_x [expr {$vcm_y + 0.25}]
pin vcm m2 [expr {$ring_x - 0.6}] [expr {$vcm_y - 0.25}] $ring_x [expr {$vcm_y + 0.25}]

tap_ring psd -$ring_x -$ring_y $ring_x $ring_y
pin vss m1 -$ring_x -$ring_y [expr {-$ring_x + 0.6}] [expr {-$ring_y + 0.6}]

gds write $outdir/rf_input.gds

quit -noprompt

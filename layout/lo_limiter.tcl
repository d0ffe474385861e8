# lo_limiter: two mirrored chains, LO in on the left, quad gate drive on the right

source [file join [file dirname [info script]] draw.tcl]

set mos_l 0.15
set cc_side 16
set rf_w 0.35
set rf_l 50

# Stages: name, pfet W, pfet nf, nfet W, nfet nf; the last pair is the latch
set stages {
    {1 3.5 1 2 1}
    {2 5 1 2 1}
    {3 18 3 6 1}
    {4 96 16 12 2}
    {x 2 1 5 1}
}

# Power-down devices of each chain: pd_b inverter, header and footer of stage 1,
# and the pull device that parks the first output
set pd_devices {
    {lo_limiter_pb sky130_fd_pr__pfet_01v8 1.5 1}
    {lo_limiter_nb sky130_fd_pr__nfet_01v8 1.1 1}
    {lo_limiter_head sky130_fd_pr__pfet_01v8 3.5 4}
    {lo_limiter_foot sky130_fd_pr__nfet_01v8 2 4}
    {lo_limiter_pull_n sky130_fd_pr__nfet_01v8 1.1 1}
    {lo_limiter_pull_p sky130_fd_pr__pfet_01v8 1.1 1}
}

foreach stage $stages {
    lassign $stage name pw pnf nw nnf
    device lo_limiter_p$name sky130_fd_pr__pfet_01v8 [list w [expr {double($pw) / $pnf}] l $mos_l nf $pnf guard 0]
    device lo_limiter_n$name sky130_fd_pr__nfet_01v8 [list w [expr {double($nw) / $nnf}] l $mos_l nf $nnf guard 0]
}
foreach pd_device $pd_devices {
    lassign $pd_device cell generator finger nf
    device $cell $generator [list w $finger l $mos_l nf $nf guard 0]
}
device lo_limiter_rf sky130_fd_pr__res_high_po_0p35 [list w $rf_w l $rf_l guard 0]
device lo_limiter_cc sky130_fd_pr__cap_mim_m3_1 [list w $cc_side l $cc_side]

load lo_limiter

# Place a device cell with an orientation, its origin at x y
proc place_as {cell orient x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orient child 0 0
}

proc via3 {x y} {
    box values [um [expr {$x - 0.16}]] [um [expr {$y - 0.16}]] [um [expr {$x + 0.16}]] [um [expr {$y + 0.16}]]
    sky130::via3_draw
}

# Stacked vias from metal1 up to metal4, with a metal3 pad of the least area
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# Horizontal and vertical wires of width w, given in the upper half (y > 0)
# and mirrored by side (1 for the p chain, -1 for the n chain)
proc hwire {layer side x1 x2 y w} {
    set y [expr {$side * $y}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $w / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $w / 2.0}]
}
proc vwire {layer side x y1 y2 w} {
    set y1 [expr {$side * $y1}]
    set y2 [expr {$side * $y2}]
    rect $layer [expr {$x - $w / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $w / 2.0}] [expr {max($y1, $y2)}]
}

# Rows of the upper half, from the vdd strap on the axis outwards
set pmos_y 4.5
set nmos_y 13.5
set input_y 8.6
set output_y 9.4
set vss_y 18.15
set rf_y 20.3
set return_y 21.6

# Cap and its top plate exit
set cc_x 9.5
set cc_y 9.2
set first_x 35.5
set g1_x [expr {$first_x - 2.2}]
set gap 1.85
set pitch 0.48
set rf_x 29.2
set tap_left 19.9

# Power-down column left of stage 1: pd on metal3, the pd_b inverter, header and
# footer, and the pull device next to stage 1
set pd_x 21.6
set pd_top 22.2
set inverter_x 23.6
set switch_x 27.4
set pull_x 32.2
set gate_via_x 31.1
set head_y 2.9
set foot_y 16.05
set jumper_x 34.7
set head_jumper_y 3.3
set foot_jumper_y 15.7

# Source and drain tracks sit a quarter finger from the centre, at most 1 um
proc track {w} {
    return [expr {min(1.0, $w / 4.0)}]
}

# One device of a stage: strips on the supply side go to the supply plate,
# the others to the output track; returns the x of the last strip
proc mos {cell side row_y xl w nf supply_y} {
    set strip_x [strips $nf 0.15]
    set x0 [expr {$xl - [lindex $strip_x 0]}]
    set wf [expr {double($w) / $nf}]
    set t [track $wf]
    set y0 [expr {$side * $row_y}]
    place_as $cell [expr {$side > 0 ? 0 : "v"}] $x0 $y0
    gate_ring $x0 $y0 $strip_x $wf 0.16

    # toward the strap is the supply side
    set away [expr {$supply_y > $row_y ? 1 : -1}]
    set supply_track [expr {$row_y + $away * $t}]
    set out_track [expr {$row_y - $away * $t}]
    set index 0
    set supply_strips {}
    set out_strips {}
    foreach sx $strip_x {
        set x [expr {$x0 + $sx}]
        if {$index % 2} {
            via1 $x [expr {$side * $out_track}]
            lappend out_strips $x
        } else {
            via1 $x [expr {$side * $supply_track}]
            lappend supply_strips $x
        }
        incr index
    }
    set x1 [expr {[lindex $supply_strips 0] - 0.2}]
    set x2 [expr {[lindex $supply_strips end] + 0.2}]
    vwire m2 $side [expr {($x1 + $x2) / 2}] [expr {$supply_track - $away * 0.2}] $supply_y [expr {$x2 - $x1}]
    hwire m2 $side [expr {[lindex $out_strips 0] - 0.2}] [expr {[lindex $out_strips end] + 0.2}] $out_track 0.4
    return [list [expr {$x0 + [lindex $strip_x end]}] $out_track]
}

# Gate and drain columns of one inverter between its two rows
proc inverter {name side xl pw pnf nw nnf {psupply 0.6} {nsupply ""}} {
    global pmos_y nmos_y input_y vss_y pitch
    if {$nsupply eq ""} {
        set nsupply [expr {$vss_y - 0.55}]
    }
    lassign [mos lo_limiter_p$name $side $pmos_y $xl $pw $pnf $psupply] pend ptrack
    lassign [mos lo_limiter_n$name $side $nmos_y $xl $nw $nnf $nsupply] nend ntrack
    set pwf [expr {double($pw) / $pnf}]
    set nwf [expr {double($nw) / $nnf}]
    vwire m1 $side [expr {$xl - 0.55}] [expr {$pmos_y + $pwf / 2 + 0.16}] [expr {$nmos_y - $nwf / 2 - 0.16}] 0.3
    set out_x [expr {$xl + $pitch}]
    vwire m2 $side $out_x [expr {$ptrack - 0.2}] [expr {$ntrack + 0.2}] 0.4
    return [list [expr {max($pend, $nend)}] $out_x]
}

set cell_right 0
foreach side {1 -1} {
    set chain [expr {$side > 0 ? "p" : "n"}]

    # Coupling cap, bottom plate strip toward the LO pin
    place_as lo_limiter_cc [expr {$side > 0 ? "h" : "180"}] $cc_x [expr {$side * $cc_y}]
    hwire m4 $side [expr {$cc_x + 8.3}] [expr {$g1_x + 0.25}] $input_y 0.5
    stack $g1_x [expr {$side * $input_y}]

    # Inverter chain
    set xl $first_x
    set previous $g1_x
    set outputs {}
    foreach stage $stages {
        lassign $stage name pw pnf nw nnf
        if {$name eq "1"} {
            # stage 1 takes its supplies from the header and the footer
            lassign [inverter $name $side $xl $pw $pnf $nw $nnf $head_y $foot_y] end out_x
        } else {
            lassign [inverter $name $side $xl $pw $pnf $nw $nnf] end out_x
        }
        if {$name ne "x"} {
            set layer [expr {$name eq "1" ? "m1" : "m2"}]
            hwire $layer $side $previous [expr {$xl - 0.55}] $input_y 0.4
            if {$name ne "1"} {
                via1 [expr {$xl - 0.55}] [expr {$side * $input_y}]
            }
            lappend outputs $out_x
        } else {
            set latch_gate [expr {$xl - 0.55}]
            via1 $latch_gate [expr {$side * $input_y}]
            set latch_out $out_x
        }
        if {$name eq "4"} {
            set stage4_out $out_x
        }
        set previous $out_x
        set xl [expr {$end + $gap}]
    }
    set right [expr {$latch_out + 1.5}]
    set cell_right [expr {max($cell_right, $right)}]
    set out1_$chain [lindex $outputs 0]
}


# Gate stub on metal1 from the left bar of a device's gate ring out to a via stack
proc gate_stub {side ring_x ring_y via_x via_y layers} {
    vwire m1 $side $via_x [expr {min($via_y, $ring_y) - 0.15}] [expr {max($via_y, $ring_y) + 0.15}] 0.3
    hwire m1 $side $via_x [expr {$ring_x + 0.3}] $ring_y 0.3
    rect m1 [expr {$via_x - 0.2}] [expr {$side * $via_y - 0.2}] [expr {$via_x + 0.2}] [expr {$side * $via_y + 0.2}]
    via1 $via_x [expr {$side * $via_y}]
    if {$layers > 2} {
        rect m2 [expr {$via_x - 0.2}] [expr {$side * $via_y - 0.2}] [expr {$via_x + 0.2}] [expr {$side * $via_y + 0.2}]
        via2 $via_x [expr {$side * $via_y}]
    }
}

foreach side {1 -1} {
    # pd_b inverter
    lassign [inverter b $side $inverter_x 1.5 1 1.1 1] end pd_b_x
    hwire m1 $side $pd_x [expr {$inverter_x - 0.55}] $input_y 0.3
    rect m1 [expr {$pd_x - 0.2}] [expr {$side * $input_y - 0.2}] [expr {$pd_x + 0.2}] [expr {$side * $input_y + 0.2}]
    via1 $pd_x [expr {$side * $input_y}]
    via2 $pd_x [expr {$side * $input_y}]

    # Header and footer; their free ends jump on metal3 to the supply plates of stage 1
    set ring_x [expr {$switch_x - 0.7}]
    lassign [mos lo_limiter_head $side $pmos_y $switch_x 14 4 0.6] head_end head_track
    lassign [mos lo_limiter_foot $side $nmos_y $switch_x 8 4 [expr {$vss_y - 0.55}]] foot_end foot_track
    set jump_x [expr {$switch_x + 3 * $pitch}]
    set head_ring [expr {$pmos_y - 1.75 - 0.16 - 0.15}]
    set foot_ring [expr {$nmos_y - 1.0 - 0.16 - 0.15}]
    gate_stub $side $ring_x $head_ring 26.3 $head_ring 3
    hwire m3 $side $pd_x 26.3 $head_ring 0.4
    gate_stub $side $ring_x $foot_ring 26.3 $foot_ring 2
    hwire m2 $side $pd_b_x 26.3 $foot_ring 0.4

    foreach {track level} [list $head_track $head_jumper_y $foot_track $foot_jumper_y] {
        via2 $jump_x [expr {$side * $track}]
        vwire m3 $side $jump_x $track [expr {$level + ($level > $track ? 0.2 : -0.2)}] 0.4
        hwire m3 $side $jump_x $jumper_x $level 0.4
        hwire m2 $side [expr {$jumper_x - 0.25}] $first_x $level 0.7
        via2 $jumper_x [expr {$side * $level}]
    }

    # Pull device beside stage 1, its drain on the first output's track
    if {$side > 0} {
        lassign [mos lo_limiter_pull_n $side $nmos_y $pull_x 1.1 1 [expr {$vss_y - 0.55}]] pull_end pull_track
        set pull_ring [expr {$nmos_y - 0.55 - 0.16 - 0.15}]
        set stage_track [expr {$nmos_y - 0.5}]
        gate_stub $side [expr {$pull_x - 0.7}] $pull_ring $gate_via_x 11.9 3
        hwire m3 $side $pd_x $gate_via_x 11.9 0.4
    } else {
        lassign [mos lo_limiter_pull_p $side $pmos_y $pull_x 1.1 1 0.6] pull_end pull_track
        set pull_ring [expr {$pmos_y + 0.55 + 0.16 + 0.15}]
        set stage_track [expr {$pmos_y + 0.875}]
        gate_stub $side [expr {$pull_x - 0.7}] $pull_ring $gate_via_x 6.3 3
        via2 $pd_b_x [expr {$side * 6.3}]
        hwire m3 $side $pd_b_x $gate_via_x 6.3 0.4
    }
    set low [expr {min($pull_track, $stage_track) - 0.2}]
    set high [expr {max($pull_track, $stage_track) + 0.2}]
    rect m2 [expr {$pull_end - 0.2}] [expr {$side > 0 ? $low : -$high}] [expr {$first_x + $pitch + 0.2}] [expr {$side > 0 ? $high : -$low}]
}

# pd on metal3 down the left of the power-down column, its pin on the top edge
rect m3 [expr {$pd_x - 0.2}] [expr {-$input_y - 0.3}] [expr {$pd_x + 0.2}] $pd_top
pin pd m3 [expr {$pd_x - 0.2}] [expr {$pd_top - 0.6}] [expr {$pd_x + 0.2}] $pd_top

set cell_right [expr {ceil(max($cell_right, $rf_x + 27.8))}]
set cross_p [expr {$stage4_out + 1.6}]
set cross_n [expr {$stage4_out + 0.8}]

foreach side {1 -1} {
    set chain [expr {$side > 0 ? "p" : "n"}]
    set own [expr {$side > 0 ? $cross_p : $cross_n}]
    set other [expr {$side > 0 ? $cross_n : $cross_p}]

    # Output track to the pin, and the crossing column that feeds the other latch
    hwire m2 $side $stage4_out $cell_right $output_y 0.4
    via2 $own [expr {$side * $output_y}]
    vwire m3 $side $own $output_y [expr {-$input_y}] 0.4
    via2 $other [expr {$side * $input_y}]
    hwire m2 $side $other $latch_gate $input_y 0.4

    # Feedback resistor: g1 head up to the top plate, o1 head back to stage 1.
    # Its head contacts sit 26.3 um either side of the body's centre.
    place_as lo_limiter_rf [expr {$side > 0 ? "90" : "90v"}] $rf_x [expr {$side * $rf_y}]
    set g1_head [expr {$rf_x - 26.3}]
    set o1_head [expr {$rf_x + 26.3}]
    stack $g1_head [expr {$side * $rf_y}]
    vwire m4 $side $g1_head [expr {$cc_y + 7.5}] $rf_y 0.4
    via1 $o1_head [expr {$side * $rf_y}]
    vwire m2 $side $o1_head $rf_y $return_y 0.4
    set out1 [set out1_$chain]
    hwire m2 $side $out1 $o1_head $return_y 0.4
    via2 $out1 [expr {$side * $return_y}]
    vwire m3 $side $out1 $return_y $output_y 0.4
    via2 $out1 [expr {$side * $output_y}]

    # vss strap over its tap bar
    tap psd $tap_left [expr {$side * ($vss_y - 0.5)}] [expr {$cell_right - 0.2}] [expr {$side * ($vss_y + 0.5)}]
    hwire m2 $side $tap_left $cell_right $vss_y 1.1
    for {set x [expr {$tap_left + 0.6}]} {$x < $cell_right - 0.4} {set x [expr {$x + 2.0}]} {
        via1 $x [expr {$side * $vss_y}]
    }

    # LO pin on the bottom plate
    set lo_pin [expr {$side > 0 ? "in_p" : "in_n"}]
    hwire m3 $side 0 1.0 $cc_y 1.0
    pin $lo_pin m3 0 [expr {$side * $cc_y - 0.5}] 0.6 [expr {$side * $cc_y + 0.5}]
}

# vdd strap on the axis over the n-well tap, and the n-well of both pfet rows
set well_left [expr {$inverter_x - 1.6}]
tap nsd $well_left -0.5 [expr {$cell_right - 0.2}] 0.5
rect m2 $well_left -0.6 $cell_right 0.6
for {set x [expr {$well_left + 0.6}]} {$x < $cell_right - 0.4} {set x [expr {$x + 2.0}]} {
    via1 $x 0
}
rect nwell [expr {$well_left - 0.4}] -8.1 $cell_right 8.1

# The two vss straps joined on metal3 ahead of the first stage
rect m3 $tap_left [expr {-$vss_y - 0.5}] [expr {$tap_left + 0.6}] [expr {$vss_y + 0.5}]
foreach side {1 -1} {
    via2 [expr {$tap_left + 0.3}] [expr {$side * $vss_y}]
}

pin vdd m2 [expr {$cell_right - 1.0}] -0.6 $cell_right 0.6
pin vss m2 [expr {$cell_right - 1.0}] [expr {$vss_y - 0.55}] $cell_right [expr {$vss_y + 0.55}]
pin out_p m2 [expr {$cell_right - 0.5}] [expr {$output_y - 0.2}] $cell_right [expr {$output_y + 0.2}]
pin out_n m2 [expr {$cell_right - 0.5}] [expr {-$output_y - 0.2}] $cell_right [expr {-$output_y + 0.2}]

gds write $outdir/lo_limiter.gds

quit -noprompt

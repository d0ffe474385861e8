# quad: four switches and two loads

source [file join [file dirname [info script]] draw.tcl]

set quad_w 40
set quad_l 0.15
set quad_nf 8
set rl_w 5.73
set rl_l 6.66

# Each switch is split into two halves of half the fingers, and the halves
# sit on the diagonals of a 2 x 4 array so that all four share one centroid.
set half_nf [expr {$quad_nf / 2}]
set finger_w [expr {double($quad_w) / $quad_nf}]
device quad_switch sky130_fd_pr__nfet_01v8 [list w $finger_w l $quad_l nf $half_nf guard 0]
device quad_load sky130_fd_pr__res_high_po_5p73 [list w $rl_w l $rl_l guard 0]

load quad

# Halves: device, row, column, gate, source, drain
set quad_halves {
    {M1 top 0 lo_p in_p out_p}
    {M2 top 1 lo_n in_p out_n}
    {M3 top 2 lo_p in_n out_n}
    {M4 top 3 lo_n in_n out_p}
    {M4 bottom 0 lo_n in_n out_p}
    {M3 bottom 1 lo_p in_n out_n}
    {M2 bottom 2 lo_n in_p out_n}
    {M1 bottom 3 lo_p in_p out_p}
}

set pitch 3.2
set row_y {top 4.0 bottom -4.0}
set track_y {out_p 1.8 out_n 0.6 in_p -0.6 in_n -1.8}
set lo_y {lo_p 0.5 lo_n -0.5}
set column_x {in_p -8.4 out_p -7.4 out_n 7.4 in_n 8.4}
set strip_x [strips $half_nf $quad_l]

foreach half $quad_halves {
    lassign $half name row column gate source drain
    set x0 [expr {($column - 1.5) * $pitch}]
    set y0 [dict get $row_y $row]
    place quad_switch $x0 $y0

    gate_ring $x0 $y0 $strip_x $finger_w 0.16

    # Gate stub down or up to its LO track
    set ly [dict get $lo_y $gate]
    if {$row eq "top"} {
        set sx [expr {$x0 - 1.1}]
        rect m1 [expr {$sx - 0.2}] [expr {$ly - 0.2}] [expr {$sx + 0.2}] [expr {$y0 - 2.66}]
    } else {
        set sx [expr {$x0 + 0.5}]
        rect m1 [expr {$sx - 0.2}] [expr {$y0 + 2.66}] [expr {$sx + 0.2}] [expr {$ly + 0.2}]
    }
    via1 $sx $ly

    # Outer strips are the drain, inner strips the source
    set index 0
    foreach sxl $strip_x {
        set net [expr {$index % 2 ? $source : $drain}]
        via1 [expr {$x0 + $sxl}] [expr {$y0 + [dict get $track_y $net]}]
        incr index
    }
}

# Source and drain tracks of both rows, joined by metal3 columns
foreach {row y0} $row_y {
    foreach {net dy} $track_y {
        set y [expr {$y0 + $dy}]
        rect m2 -8.8 [expr {$y - 0.25}] 8.8 [expr {$y + 0.25}]
        via2 [dict get $column_x $net] $y
    }
}
foreach net {in_p in_n} {
    set x [dict get $column_x $net]
    rect m3 [expr {$x - 0.3}] -7.6 [expr {$x + 0.3}] [expr {4.0 + [dict get $track_y $net] + 0.3}]
}

# LO tracks between the rows
foreach {net y} $lo_y {
    rect m2 -10.2 [expr {$y - 0.2}] 5.6 [expr {$y + 0.2}]
}

# Loads: D A B B A D, with out_p's units on A and out_n's on B
set res_y 14.5
set res_pitch 6.5
set res_units {dummy R2 R4 R3 R1 dummy}
foreach unit $res_units position {0 1 2 3 4 5} {
    place quad_load [expr {($position - 2.5) * $res_pitch}] $res_y
}
set head_top [expr {$res_y + 4.3}]
set head_bottom [expr {$res_y - 4.3}]

# load_n joins R4 and R3 at the top, load_p joins R2 and R1 above them
rect m1 -3.25 [expr {$res_y + 3.6}] 3.25 [expr {$res_y + 5.0}]
foreach x {-9.75 9.75} {
    via1 $x $head_top
    rect m2 [expr {$x - 0.3}] [expr {$head_top - 0.2}] [expr {$x + 0.3}] [expr {$res_y + 6.3}]
}
rect m2 -10.05 [expr {$res_y + 5.8}] 10.05 [expr {$res_y + 6.3}]

# vdd joins R3 and R1 at the bottom
rect m1 3.25 [expr {$res_y - 5.0}] 9.75 [expr {$res_y - 3.6}]

# Outputs from the bottom heads of R2 and R4 down to the quad columns
set jog_y 8.2
foreach {net x} {out_p -9.75 out_n -3.25} {
    via1 $x $head_bottom
    via2 $x $head_bottom
    set cx [dict get $column_x $net]
    rect m3 [expr {$x - 0.3}] [expr {$jog_y - 0.3}] [expr {$x + 0.3}] [expr {$head_bottom + 0.2}]
    rect m3 [expr {min($x, $cx) - 0.3}] [expr {$jog_y - 0.3}] [expr {max($x, $cx) + 0.3}] [expr {$jog_y + 0.3}]
    rect m3 [expr {$cx - 0.3}] [expr {-4.0 + [dict get $track_y $net] - 0.3}] [expr {$cx + 0.3}] [expr {$jog_y + 0.3}]
}

# Dummy loads tied to the ring
set ring_x 21.5
foreach side {-1 1} {
    set x [expr {$side * 2.5 * $res_pitch}]
    foreach y [list $head_top $head_bottom] {
        rect m1 [expr {min($x, $side * $ring_x)}] [expr {$y - 0.7}] [expr {max($x, $side * $ring_x)}] [expr {$y + 0.7}]
    }
}

tap_ring psd -$ring_x -9.0 $ring_x [expr {$res_y + 7.5}]

# Tap bar above the switches, which would otherwise sit just over 15 um from the ring (LU.2)
tap psd -$ring_x 7.3 $ring_x 7.9

pin vss m1 -$ring_x -9.0 [expr {-$ring_x + 0.6}] -8.4
pin vdd m1 4.0 [expr {$res_y - 5.0}] 9.0 [expr {$res_y - 3.6}]
pin in_p m3 -8.7 -7.6 -8.1 -7.0
pin in_n m3 8.1 -7.6 8.7 -7.0
pin lo_p m2 -10.2 0.3 -9.6 0.7
pin lo_n m2 -10.2 -0.7 -9.6 -0.3
pin out_p m3 -7.7 7.9 -7.1 8.5
pin out_n m3 7.1 7.9 7.7 8.5

gds write $outdir/quad.gds

quit -noprompt

# Mixer core layout (quad and gm_pair), drawn from the kit's device generators

# Device sizes (um)
set quad_w 40
set quad_l 0.15
set quad_nf 8
set rl_w 5.73
set rl_l 6.66
set gm_w 200
set gm_l 0.25
set gm_nf 20
set re_w 5.73
set re_l 2.24
set tail_w 400
set tail_l 0.5
set tail_nf 40
set bleed_w 64
set bleed_l 0.5
set bleed_nf 16

set outdir build/layout
file mkdir $outdir

# Drawing helpers
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    box values [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc via2 {x y} {
    box values [um [expr {$x - 0.15}]] [um [expr {$y - 0.15}]] [um [expr {$x + 0.15}]] [um [expr {$y + 0.15}]]
    sky130::via2_draw
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# Centres of the source and drain strips that the generator draws for nf fingers
proc strips {nf l} {
    set pitch [expr {ceil(max($l, 0.185) * 100 - 1e-6) / 100.0 + 0.29}]
    set centres {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend centres [expr {($i - $nf / 2.0) * $pitch}]
    }
    return $centres
}

# Metal1 ring over the top and bottom poly contacts of a finger group, closed
# on the left. Contacts sit offset beyond the diffusion edge of a finger of width w.
proc gate_ring {x0 y0 centres w offset} {
    set x1 [expr {$x0 + [lindex $centres 0] - 0.7}]
    set x2 [expr {$x0 + [lindex $centres end] + 0.115}]
    set inner [expr {$w / 2.0 + $offset}]
    set outer [expr {$inner + 0.3}]
    rect m1 $x1 [expr {$y0 + $inner}] $x2 [expr {$y0 + $outer}]
    rect m1 $x1 [expr {$y0 - $outer}] $x2 [expr {$y0 - $inner}]
    rect m1 $x1 [expr {$y0 - $outer}] [expr {$x1 + 0.3}] [expr {$y0 + $outer}]
}

# Device cells, each drawn at its own origin
proc device {cell generator parameters} {
    load $cell
    set defaults [sky130::${generator}_defaults]
    sky130::${generator}_draw [dict merge $defaults $parameters]
}

# Tap bar of diffusion type tap (psd or nsd) with its contacts up to metal1
proc tap {tap x1 y1 x2 y2} {
    set contact [dict get {psd psc nsd nsc} $tap]
    set inset 0.215
    rect $tap $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    rect mcon [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

proc tap_ring {tap x1 y1 x2 y2} {
    set width 0.6
    tap $tap $x1 $y1 $x2 [expr {$y1 + $width}]
    tap $tap $x1 [expr {$y2 - $width}] $x2 $y2
    tap $tap $x1 $y1 [expr {$x1 + $width}] $y2
    tap $tap [expr {$x2 - $width}] $y1 $x2 $y2
}

# ---------------------------------------------------------------- quad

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

# ---------------------------------------------------------------- gm_pair

# M1 and M2 are each split into two groups of half the fingers, placed
# A B B A between end dummies; the bleeders repeat the pattern in their n-well.
set gm_fw [expr {double($gm_w) / $gm_nf}]
set gm_group_nf [expr {$gm_nf / 2}]
set tail_fw [expr {double($tail_w) / $tail_nf}]
set bleed_fw [expr {double($bleed_w) / $bleed_nf}]
set bleed_group_nf [expr {$bleed_nf / 2}]
device gm_group sky130_fd_pr__nfet_01v8 [list w $gm_fw l $gm_l nf $gm_group_nf guard 0]
device gm_dummy sky130_fd_pr__nfet_01v8 [list w $gm_fw l $gm_l nf 2 guard 0]
device gm_tail sky130_fd_pr__nfet_01v8 [list w $tail_fw l $tail_l nf $tail_nf guard 0]
device gm_bleeder sky130_fd_pr__pfet_01v8 [list w $bleed_fw l $bleed_l nf $bleed_group_nf guard 0]
device gm_degeneration sky130_fd_pr__res_high_po_5p73 [list w $re_w l $re_l guard 0]

load gm_pair

# Groups: device, gate, source, drain
set gm_groups {
    {dummy}
    {M1 gate_p src_p out_p}
    {M2 gate_n src_n out_n}
    {M2 gate_n src_n out_n}
    {M1 gate_p src_p out_p}
    {dummy}
}

set gm_strips [strips $gm_group_nf $gm_l]
set dummy_strips [strips 2 $gm_l]
set gm_half [expr {[lindex $gm_strips end] + 0.145}]
set gm_pitch [expr {2 * $gm_half + 1.2}]
set gm_track_y [dict create out_p [expr {0.3 * $gm_fw}] out_n [expr {0.15 * $gm_fw}] \
        src_p [expr {-0.15 * $gm_fw}] src_n [expr {-0.3 * $gm_fw}]]
set gate_y [dict create gate_p [expr {$gm_fw / 2 + 1.4}] gate_n [expr {$gm_fw / 2 + 2.2}]]
set bleed_strips [strips $bleed_group_nf $bleed_l]
set bleed_half [expr {[lindex $bleed_strips end] + 0.145}]
set bleed_pitch [expr {2 * $bleed_half + 0.6}]
set row_end [expr {1.5 * $bleed_pitch + [lindex $bleed_strips end]}]
set track_end [expr {1.5 * $gm_pitch + $gm_half + 0.3}]

# The output columns must land on the pair's tracks and on the bleeders' tracks
set out_x [expr {min($track_end, $row_end) - 0.6}]
set gm_column_x [dict create out_p -$out_x src_p -2.0 src_n 2.0 out_n $out_x]
set gm_tap_y [expr {-$gm_fw / 2 - 1.0}]

set position 0
foreach group $gm_groups {
    lassign $group name gate source drain
    set x0 [expr {($position - 2.5) * $gm_pitch}]
    incr position
    if {$name eq "dummy"} {
        # Dummy with gate, source and drain on the tap bar below
        place gm_dummy $x0 0
        gate_ring $x0 0 $dummy_strips $gm_fw 0.16
        set x1 [expr {$x0 + [lindex $dummy_strips 0] - 0.7}]
        rect m2 $x1 -0.25 [expr {$x0 + [lindex $dummy_strips end] + 0.15}] 0.25
        via1 [expr {$x1 + 0.15}] 0
        foreach sx $dummy_strips {
            via1 [expr {$x0 + $sx}] 0
        }
        rect m1 [expr {$x0 - 0.3}] $gm_tap_y [expr {$x0 + 0.3}] [expr {-$gm_fw / 2 - 0.16}]
        continue
    }
    place gm_group $x0 0
    gate_ring $x0 0 $gm_strips $gm_fw 0.16

    # Gate stub up to its track
    set sx [expr {$x0 + [lindex $gm_strips 0] - 0.5}]
    set gy [dict get $gate_y $gate]
    rect m1 [expr {$sx - 0.2}] [expr {$gm_fw / 2}] [expr {$sx + 0.2}] [expr {$gy + 0.2}]
    via1 $sx $gy

    # Outer strips are the source, inner strips the drain
    set index 0
    foreach sx $gm_strips {
        set net [expr {$index % 2 ? $drain : $source}]
        via1 [expr {$x0 + $sx}] [dict get $gm_track_y $net]
        incr index
    }
}

dict for {net y} $gm_track_y {
    rect m2 -$track_end [expr {$y - 0.25}] $track_end [expr {$y + 0.25}]
    via2 [dict get $gm_column_x $net] $y
}
set ring_x [expr {max(2.5 * $gm_pitch + 2.3, 1.5 * $bleed_pitch + $bleed_half + 4.0)}]
dict for {net y} $gate_y {
    rect m2 [expr {-$ring_x + 0.8}] [expr {$y - 0.2}] [expr {1.5 * $gm_pitch}] [expr {$y + 0.2}]
}

# Bleeders in their n-well above, sources on vdd
set bleed_groups {
    {MB1 out_p}
    {MB2 out_n}
    {MB2 out_n}
    {MB1 out_p}
}
set well_bottom [expr {$gm_fw / 2 + 4.0}]
set bleed_y [expr {$well_bottom + 2.2 + $bleed_fw / 2}]
set bleed_track_y [dict create vdd [expr {$bleed_y + 0.3 * $bleed_fw}] out_p $bleed_y out_n [expr {$bleed_y - 0.3 * $bleed_fw}]]
set bar_inner [expr {$bleed_fw / 2 + 0.205}]
set bar_outer [expr {$bar_inner + 0.3}]

set position 0
foreach group $bleed_groups {
    lassign $group name drain
    set x0 [expr {($position - 1.5) * $bleed_pitch}]
    incr position
    place gm_bleeder $x0 $bleed_y
    set index 0
    foreach sx $bleed_strips {
        set net [expr {$index % 2 ? $drain : "vdd"}]
        via1 [expr {$x0 + $sx}] [dict get $bleed_track_y $net]
        incr index
    }
}

# One gate bar above and one below all bleeder fingers, closed at both ends
set bar_x [expr {$row_end + 0.7}]
rect m1 -$bar_x [expr {$bleed_y + $bar_inner}] $bar_x [expr {$bleed_y + $bar_outer}]
rect m1 -$bar_x [expr {$bleed_y - $bar_outer}] $bar_x [expr {$bleed_y - $bar_inner}]
foreach x [list -$bar_x [expr {$bar_x - 0.3}]] {
    rect m1 $x [expr {$bleed_y - $bar_outer}] [expr {$x + 0.3}] [expr {$bleed_y + $bar_outer}]
}

# N-well and its vdd tap ring
set nring_x [expr {$bar_x + 0.4}]
set nring_y [expr {$bar_outer + 0.6}]
set well_top [expr {2 * $bleed_y - $well_bottom}]
rect nwell [expr {-$nring_x - 1.0}] $well_bottom [expr {$nring_x + 1.0}] $well_top
tap_ring nsd [expr {-$nring_x - 0.6}] [expr {$bleed_y - $nring_y - 0.6}] [expr {$nring_x + 0.6}] [expr {$bleed_y + $nring_y + 0.6}]
dict for {net y} $bleed_track_y {
    if {$net eq "vdd"} {
        rect m2 [expr {-$nring_x - 0.6}] [expr {$y - 0.25}] [expr {$nring_x + 0.6}] [expr {$y + 0.25}]
        via1 [expr {-$nring_x - 0.3}] $y
        via1 [expr {$nring_x + 0.3}] $y
    } else {
        rect m2 -$row_end [expr {$y - 0.25}] $row_end [expr {$y + 0.25}]
        via2 [dict get $gm_column_x $net] $y
    }
}
foreach net {out_p out_n} {
    set x [dict get $gm_column_x $net]
    rect m3 [expr {$x - 0.3}] [expr {[dict get $gm_track_y $net] - 0.3}] [expr {$x + 0.3}] [expr {$well_top + 0.5}]
}

# Degeneration units R1 R3 R4 R2 below the pair, tail under them
set re_half [expr {($re_l - 0.16) / 2 + 2.16}]
set re_head [expr {($re_l - 0.16) / 2 + 1.08}]
set re_y [expr {-$gm_fw / 2 - 3.5 - $re_half}]
set re_pitch 6.5
foreach unit {R1 R3 R4 R2} position {0 1 2 3} {
    place gm_degeneration [expr {($position - 1.5) * $re_pitch}] $re_y
}

# src_n joins R3 and R4, src_p joins R1 and R2 over them
set re_top [expr {$re_y + $re_head}]
rect m1 [expr {-0.5 * $re_pitch}] [expr {$re_top - 0.6}] [expr {0.5 * $re_pitch}] [expr {$re_top + 0.6}]
set src_p_y [expr {$re_y + $re_half + 0.8}]
foreach x [list [expr {-1.5 * $re_pitch}] [expr {1.5 * $re_pitch}]] {
    via1 $x $re_top
    rect m2 [expr {$x - 0.3}] [expr {$re_top - 0.2}] [expr {$x + 0.3}] [expr {$src_p_y + 0.25}]
}
rect m2 [expr {-1.5 * $re_pitch - 0.3}] [expr {$src_p_y - 0.25}] [expr {1.5 * $re_pitch + 0.3}] [expr {$src_p_y + 0.25}]
set x [dict get $gm_column_x src_p]
via2 $x $src_p_y
rect m3 [expr {$x - 0.3}] [expr {$src_p_y - 0.3}] [expr {$x + 0.3}] [expr {[dict get $gm_track_y src_p] + 0.3}]
set x [dict get $gm_column_x src_n]
via1 $x $re_top
via2 $x $re_top
rect m3 [expr {$x - 0.3}] [expr {$re_top - 0.3}] [expr {$x + 0.3}] [expr {[dict get $gm_track_y src_n] + 0.3}]

# Tail: drain on the inner strips, source on the outer ones
set tail_strips [strips $tail_nf $tail_l]
set tail_y [expr {$re_y - $re_half - 3.5 - $tail_fw / 2}]
set tail_track_y [dict create tail [expr {$tail_y + 0.2 * $tail_fw}] vss [expr {$tail_y - 0.2 * $tail_fw}]]
place gm_tail 0 $tail_y
gate_ring 0 $tail_y $tail_strips $tail_fw 0.16
set index 0
foreach sx $tail_strips {
    set net [expr {$index % 2 ? "tail" : "vss"}]
    via1 $sx [dict get $tail_track_y $net]
    incr index
}
set tail_end [expr {[lindex $tail_strips end] + 0.3}]
rect m2 -$tail_end [expr {[dict get $tail_track_y tail] - 0.25}] $tail_end [expr {[dict get $tail_track_y tail] + 0.25}]
set y [dict get $tail_track_y vss]
rect m2 [expr {-$ring_x + 0.3}] [expr {$y - 0.25}] [expr {$ring_x - 0.3}] [expr {$y + 0.25}]
via1 [expr {-$ring_x + 0.3}] $y
via1 [expr {$ring_x - 0.3}] $y

# RE bottoms to the tail drain
set re_bottom [expr {$re_y - $re_head}]
rect m1 [expr {-1.5 * $re_pitch}] [expr {$re_bottom - 0.6}] [expr {1.5 * $re_pitch}] [expr {$re_bottom + 0.6}]
foreach x [list [expr {-$re_pitch}] $re_pitch] {
    via1 $x $re_bottom
    rect m2 [expr {$x - 0.3}] [expr {[dict get $tail_track_y tail] - 0.25}] [expr {$x + 0.3}] [expr {$re_bottom + 0.2}]
}

# Substrate ring, with a tap bar under the pair for LU.2
set ring_bottom [expr {$tail_y - $tail_fw / 2 - 2.1}]
set ring_top [expr {$well_top + 1.6}]
tap_ring psd -$ring_x $ring_bottom $ring_x $ring_top
tap psd -$ring_x [expr {$gm_tap_y - 0.6}] $ring_x $gm_tap_y

set tail_x1 [expr {[lindex $tail_strips 0] - 0.7}]
pin vss m1 -$ring_x $ring_bottom [expr {-$ring_x + 0.6}] [expr {$ring_bottom + 0.6}]
pin vdd m1 [expr {-$nring_x - 0.6}] [expr {$bleed_y - 0.3}] -$nring_x [expr {$bleed_y + 0.3}]
pin gate_p m2 [expr {-$ring_x + 0.8}] [expr {[dict get $gate_y gate_p] - 0.2}] [expr {-$ring_x + 1.2}] [expr {[dict get $gate_y gate_p] + 0.2}]
pin gate_n m2 [expr {-$ring_x + 0.8}] [expr {[dict get $gate_y gate_n] - 0.2}] [expr {-$ring_x + 1.2}] [expr {[dict get $gate_y gate_n] + 0.2}]
pin vbn m1 $tail_x1 [expr {$tail_y - 0.3}] [expr {$tail_x1 + 0.3}] [expr {$tail_y + 0.3}]
pin vbp m1 -$bar_x [expr {$bleed_y - 0.3}] [expr {-$bar_x + 0.3}] [expr {$bleed_y + 0.3}]
foreach net {out_p out_n} {
    set x [dict get $gm_column_x $net]
    pin $net m3 [expr {$x - 0.3}] $well_top [expr {$x + 0.3}] [expr {$well_top + 0.5}]
}

gds write $outdir/gm_pair.gds

quit -noprompt

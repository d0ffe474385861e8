# gm_pair: degenerated pair, tail and bleeders

source [file join [file dirname [info script]] draw.tcl]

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

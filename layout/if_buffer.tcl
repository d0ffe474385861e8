# if_buffer: deep n-well followers, their sinks, coupling and bias

source [file join [file dirname [info script]] draw.tcl]

proc via3 {x y} {
    box values [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    sky130::via3_draw
}

# Gate bars over the top and bottom poly contacts, closed on the side given
# by side (-1 left, 1 right)
proc gate_bars {x1 x2 y0 w side} {
    set inner [expr {$w / 2.0 + 0.16}]
    set outer [expr {$inner + 0.3}]
    rect m1 $x1 [expr {$y0 + $inner}] $x2 [expr {$y0 + $outer}]
    rect m1 $x1 [expr {$y0 - $outer}] $x2 [expr {$y0 - $inner}]
    set x [expr {$side < 0 ? $x1 : $x2 - 0.3}]
    rect m1 $x [expr {$y0 - $outer}] [expr {$x + 0.3}] [expr {$y0 + $outer}]
}

set follower_w 300
set follower_nf 10
set sink_w 200
set sink_nf 10
set mos_l 0.5
set cc_side 24.9
set cf_side 15.5
set rb_w 0.35
set rb_l 51.03

# Wake hold: transmission gates onto the follower gates, power-down inverter,
# timer and the two inverters that make hold_b and hold. The keys stand for
# MSW1P and MSW2P (switch_p), MPI, MTP, MHP and MKP (pd_p to hold_p), their
# nfets, and CT.
set wake_sizes {
    switch_p {w 8 l 0.15}
    switch_n {w 4 l 0.15}
    pd_p {w 1 l 0.15}
    pd_n {w 0.5 l 0.15}
    timer_p {w 1 l 0.15}
    timer_n {w 1 l 4}
    hold_b_p {w 0.42 l 1}
    hold_b_n {w 0.42 l 1}
    hold_p {w 1 l 0.15}
    hold_n {w 0.5 l 0.15}
    timer_cap {side 22.4}
}

# The followers stay whole; the sinks are split into halves for A B B A
set follower_fw [expr {double($follower_w) / $follower_nf}]
set sink_fw [expr {double($sink_w) / $sink_nf}]
set sink_group_nf [expr {$sink_nf / 2}]
device if_buffer_follower sky130_fd_pr__nfet_01v8 [list w $follower_fw l $mos_l nf $follower_nf guard 0]
device if_buffer_sink sky130_fd_pr__nfet_01v8 [list w $sink_fw l $mos_l nf $sink_group_nf guard 0]
device if_buffer_cc sky130_fd_pr__cap_mim_m3_1 [list w $cc_side l $cc_side]
device if_buffer_cf sky130_fd_pr__cap_mim_m3_1 [list w $cf_side l $cf_side]
device if_buffer_rb sky130_fd_pr__res_high_po_0p35 [list w $rb_w l $rb_l guard 0]

# Gate contacts only on the side that faces the gate wiring: the switches and
# the logic nfets on top, the logic pfets and the timer sink below
dict for {name size} $wake_sizes {
    if {$name eq "timer_cap"} {
        set ct_side [dict get $size side]
        device if_buffer_timer_cap sky130_fd_pr__cap_mim_m3_1 [list w $ct_side l $ct_side]
        continue
    }
    set type [string index $name end]
    set top [expr {($type eq "n" || [string match switch_* $name]) && $name ne "timer_n"}]
    set generator [expr {$type eq "p" ? "sky130_fd_pr__pfet_01v8" : "sky130_fd_pr__nfet_01v8"}]
    device if_buffer_$name $generator [list w [dict get $size w] l [dict get $size l] nf 1 guard 0 \
            topc $top botc [expr {!$top}]]
}

load if_buffer

# MIM unit geometry about its origin, unflipped: m3 plate, m4 top plate
# and the m4 strip that contacts the bottom plate on the right
proc mim_box {side} {
    set half [expr {$side / 2.0}]
    return [dict create m3_x [expr {$half + 0.93}] m3_y [expr {$half + 0.2}] \
            top_left [expr {-$half - 0.535}] top_right [expr {$half - 0.925}] top_y [expr {$half - 0.195}] \
            strip_y [expr {$half + 0.14}]]
}

# Coupling caps: 2 x 2 units a side, the p side flipped so that both keep
# their bottom plate contacts on the outer edge
set cc [mim_box $cc_side]
set cc_pitch_x [expr {$cc_side + 2.45}]
set cc_pitch_y [expr {$cc_side + 1.25}]
set margin_x 10.0
set cc_inner [expr {$margin_x + 3.0 + [dict get $cc m3_x]}]
set cc_top [expr {$cc_pitch_y / 2 + [dict get $cc m3_y]}]
set bar_y1 [expr {$cc_pitch_y / 2 + [dict get $cc strip_y] + 0.55}]
set bar_y2 [expr {$bar_y1 + 2.0}]
set bar_via_y [expr {($bar_y1 + $bar_y2) / 2}]
set outer_x [expr {$cc_inner + $cc_pitch_x + [dict get $cc m3_x] + 1.5}]

# Rows above the caps: bias tracks, then the followers and sinks
set vbuf_y [expr {$bar_y2 + 1.5}]
set vbn_y [expr {$vbuf_y + 1.0}]
set row_y [expr {$vbn_y + 20.75}]

# Follower well, about the follower's centre: device, p-tap ring on the
# source, then the n-well ring on vdd over the deep n-well edge
set strip_x [strips $follower_nf $mos_l]
set diff_half [expr {[lindex $strip_x end] + 0.145}]
set ptap_in_x 5.0
set ptap_in_y [expr {$follower_fw / 2 + 0.86}]
set dnw_x [expr {$ptap_in_x + 0.6 + 1.0 + 1.6}]
set dnw_y [expr {$ptap_in_y + 0.6 + 1.0 + 1.6}]
set follower_x [expr {-(12.0 + 2.2 + $dnw_x + 0.4)}]
set out_y [expr {$row_y - 5.0}]
set drain_y [expr {$row_y + 8.0}]
set vdd_y [expr {$row_y + $dnw_y - 0.6}]

# Bias resistors beside the wells, two series units a side
set rb_x1 [expr {$follower_x - $dnw_x - 0.4 - 6.3}]
set rb_x2 [expr {$rb_x1 + 3.0}]
set rb_y [expr {$vbn_y + 0.6 + $rb_l / 2 + 2.05}]
set rb_head [expr {$rb_l / 2 + 1.0}]
set ring_top [expr {$rb_y + $rb_l / 2 + 2.05 + 1.4}]
set ring_bottom [expr {-$cc_top - 2.8}]

foreach {side gate input output} {-1 gate_p in_p out_p 1 gate_n in_n out_n} {
    set flip [expr {$side < 0 ? "h" : ""}]
    set columns [list [expr {$side * $cc_inner}] [expr {$side * ($cc_inner + $cc_pitch_x)}]]

    # Top plate edges of an unflipped unit, mirrored on the p side
    set top_in [expr {$side < 0 ? -[dict get $cc top_right] : [dict get $cc top_left]}]
    set top_out [expr {$side < 0 ? -[dict get $cc top_left] : [dict get $cc top_right]}]
    foreach x0 $columns {
        foreach y0 [list [expr {-$cc_pitch_y / 2}] [expr {$cc_pitch_y / 2}]] {
            box values [um $x0] [um $y0] [um $x0] [um $y0]
            getcell if_buffer_cc {*}$flip child 0 0
        }
        rect m4 [expr {$x0 + min($top_in, $top_out)}] [expr {-$cc_pitch_y / 2 - [dict get $cc top_y]}] \
                [expr {$x0 + max($top_in, $top_out)}] $bar_y2
    }

    # Bottom plates as one m3 sheet with a margin towards CF, the input lead below
    set sheet_inner [expr {$side * $margin_x}]
    set sheet_outer [expr {[lindex $columns 1] + $side * [dict get $cc m3_x]}]
    rect m3 [expr {min($sheet_inner, $sheet_outer)}] -$cc_top [expr {max($sheet_inner, $sheet_outer)}] $cc_top
    set lead_x [expr {$side * ($margin_x + 1.0)}]
    rect m3 [expr {$lead_x - 1.0}] $ring_bottom [expr {$lead_x + 1.0}] -$cc_top
    pin $input m3 [expr {$lead_x - 1.0}] $ring_bottom [expr {$lead_x + 1.0}] [expr {$ring_bottom + 0.6}]

    # Gate bar over the tops of both columns
    set bar_outer [expr {[lindex $columns 1] + $side * [dict get $cc top_right]}]
    set bar_inner [expr {[lindex $columns 0] + $side * [dict get $cc top_left]}]
    rect m4 [expr {min($bar_inner, $bar_outer)}] $bar_y1 [expr {max($bar_inner, $bar_outer)}] $bar_y2

    # Follower in its own deep n-well
    set x0 [expr {$side * -$follower_x}]
    box values [um $x0] [um $row_y] [um $x0] [um $row_y]
    getcell if_buffer_follower {*}$flip child 0 0
    set gate_x1 [expr {$x0 - $diff_half - 0.555}]
    set gate_x2 [expr {$x0 + $diff_half + 0.555}]
    gate_bars $gate_x1 $gate_x2 $row_y $follower_fw $side
    set index 0
    foreach sx $strip_x {
        set y [expr {$index % 2 ? $drain_y : $out_y}]
        via1 [expr {$x0 + $sx}] $y
        incr index
    }
    rect dnwell [expr {$x0 - $dnw_x}] [expr {$row_y - $dnw_y}] [expr {$x0 + $dnw_x}] [expr {$row_y + $dnw_y}]
    rect nwell [expr {$x0 - $dnw_x - 0.4}] [expr {$row_y - $dnw_y - 0.4}] [expr {$x0 + $dnw_x + 0.4}] [expr {$row_y + $dnw_y + 0.4}]
    box values [um [expr {$x0 - $dnw_x + 1.6}]] [um [expr {$row_y - $dnw_y + 1.6}]] \
            [um [expr {$x0 + $dnw_x - 1.6}]] [um [expr {$row_y + $dnw_y - 1.6}]]
    erase nwell

    # Taps after the wells, because painting nwell over a p-tap turns it into an n-tap
    tap_ring psd [expr {$x0 - $ptap_in_x - 0.6}] [expr {$row_y - $ptap_in_y - 0.6}] \
            [expr {$x0 + $ptap_in_x + 0.6}] [expr {$row_y + $ptap_in_y + 0.6}]
    tap_ring nsd [expr {$x0 - $dnw_x + 0.3}] [expr {$row_y - $dnw_y + 0.3}] \
            [expr {$x0 + $dnw_x - 0.3}] [expr {$row_y + $dnw_y - 0.3}]

    # Drain track onto the n-tap ring, source track onto the p-tap ring
    set ntap_x [expr {$dnw_x - 0.6}]
    rect m2 [expr {$x0 - $ntap_x - 0.3}] [expr {$drain_y - 0.25}] [expr {$x0 + $ntap_x + 0.3}] [expr {$drain_y + 0.25}]
    via1 [expr {$x0 - $ntap_x}] $drain_y
    via1 [expr {$x0 + $ntap_x}] $drain_y
    set ptap_x [expr {$ptap_in_x + 0.3}]
    via1 [expr {$x0 - $ptap_x}] $out_y
    via1 [expr {$x0 + $ptap_x}] $out_y
    foreach x [list [expr {$x0 - $ntap_x}] $x0 [expr {$x0 + $ntap_x}]] {
        via1 $x $vdd_y
    }

    # Output column to the top edge
    via2 $x0 $out_y
    rect m3 [expr {$x0 - 0.3}] [expr {$out_y - 0.3}] [expr {$x0 + 0.3}] $ring_top
    pin $output m3 [expr {$x0 - 0.3}] [expr {$ring_top - 0.6}] [expr {$x0 + 0.3}] $ring_top

    # Gate: from the bar up to the bottom gate bar of the follower
    set gx [expr {$x0 - $side * 4.0}]
    set gy [expr {$row_y - $follower_fw / 2 - 0.31}]
    via3 $gx $bar_via_y
    rect m3 [expr {$gx - 0.3}] [expr {$bar_via_y - 0.3}] [expr {$gx + 0.3}] [expr {$gy + 0.3}]
    via2 $gx $gy
    via1 $gx $gy

    # Bias units: vbuf into the outer one, joined at the top, the inner one onto the gate bar
    set rx1 [expr {$side * -$rb_x1}]
    set rx2 [expr {$side * -$rb_x2}]
    place if_buffer_rb $rx1 $rb_y
    place if_buffer_rb $rx2 $rb_y
    set head_top [expr {$rb_y + $rb_head}]
    rect m1 [expr {min($rx1, $rx2) - 0.3}] [expr {$head_top - 0.6}] [expr {max($rx1, $rx2) + 0.3}] [expr {$head_top + 0.6}]
    set head_bottom [expr {$rb_y - $rb_head}]
    rect m1 [expr {$rx1 - 0.3}] [expr {$vbuf_y - 0.3}] [expr {$rx1 + 0.3}] $head_bottom
    via1 $rx1 $vbuf_y
    rect m1 [expr {$rx2 - 0.3}] [expr {$bar_via_y - 0.3}] [expr {$rx2 + 0.3}] $head_bottom
    via1 $rx2 $bar_via_y
    via2 $rx2 $bar_via_y
    rect m3 [expr {$rx2 - 0.3}] [expr {$bar_via_y - 0.3}] [expr {$rx2 + 0.3}] [expr {$bar_via_y + 0.3}]
    via3 $rx2 $bar_via_y
}

# CF as two anti-parallel halves, so that each load node holds one bottom
# plate: the upper half has its bottom plate on in_p, the lower on in_n
set cf [mim_box $cf_side]
set cf_y [expr {$cf_side / 2 + 0.2 + 0.625}]
box values 0 [um $cf_y] 0 [um $cf_y]
getcell if_buffer_cf h child 0 0
box values 0 [um -$cf_y] 0 [um -$cf_y]
getcell if_buffer_cf child 0 0
set cf_m3_x [dict get $cf m3_x]
set cf_m3_y [dict get $cf m3_y]
rect m3 -$margin_x [expr {$cf_y - $cf_m3_y}] -$cf_m3_x [expr {$cf_y + $cf_m3_y}]
rect m3 $cf_m3_x [expr {-$cf_y - $cf_m3_y}] $margin_x [expr {-$cf_y + $cf_m3_y}]
set cf_top [expr {-[dict get $cf top_left]}]
rect m4 [expr {$cf_top - 0.5}] [expr {$cf_y - 1.5}] [expr {$margin_x + 1.3}] [expr {$cf_y + 1.5}]
rect m4 [expr {-$margin_x - 1.3}] [expr {-$cf_y - 1.5}] [expr {-$cf_top + 0.5}] [expr {-$cf_y + 1.5}]
foreach dy {-0.8 0.8} {
    via3 [expr {$margin_x + 1.0}] [expr {$cf_y + $dy}]
    via3 [expr {-$margin_x - 1.0}] [expr {-$cf_y + $dy}]
}

# Sinks A B B A, drains on their own tracks, sources on vss
set sink_strips [strips $sink_group_nf $mos_l]
set sink_half [expr {[lindex $sink_strips end] + 0.145}]
set sink_pitch [expr {2 * $sink_half + 1.2}]
set sink_track_y [dict create out_p $out_y out_n [expr {$row_y - 2.0}] vss [expr {$row_y + 5.0}]]
set sink_groups {out_p out_n out_n out_p}
set position 0
foreach drain $sink_groups {
    set x0 [expr {($position - 1.5) * $sink_pitch}]
    incr position
    place if_buffer_sink $x0 $row_y
    set x1 [expr {$x0 + [lindex $sink_strips 0] - 0.7}]
    rect m1 $x1 [expr {$row_y - $sink_fw / 2 - 0.46}] [expr {$x1 + 0.3}] [expr {$row_y + $sink_fw / 2 + 0.46}]
    set index 0
    foreach sx $sink_strips {
        set net [expr {$index % 2 ? $drain : "vss"}]
        via1 [expr {$x0 + $sx}] [dict get $sink_track_y $net]
        incr index
    }
}
set sink_x1 [expr {-1.5 * $sink_pitch + [lindex $sink_strips 0] - 0.7}]
set sink_x2 [expr {1.5 * $sink_pitch + [lindex $sink_strips end] + 0.115}]
gate_bars $sink_x1 $sink_x2 $row_y $sink_fw -1
set sink_ring_x 12.0
set sink_ring_y [expr {$sink_fw / 2 + 2.2}]
tap_ring psd -$sink_ring_x [expr {$row_y - $sink_ring_y}] $sink_ring_x [expr {$row_y + $sink_ring_y}]

# Sink tracks: out_p runs on into the p well, out_n jogs down to the n well's track
set ptap_x [expr {$ptap_in_x + 0.3}]
rect m2 [expr {$follower_x - $ptap_x - 0.3}] [expr {$out_y - 0.25}] [expr {$sink_x2 + 0.2}] [expr {$out_y + 0.25}]
set jog_x [expr {$sink_ring_x + 1.1}]
set y [dict get $sink_track_y out_n]
rect m2 [expr {$sink_x1 - 0.2}] [expr {$y - 0.25}] [expr {$jog_x + 0.3}] [expr {$y + 0.25}]
via2 $jog_x $y
rect m3 [expr {$jog_x - 0.3}] [expr {$out_y - 0.3}] [expr {$jog_x + 0.3}] [expr {$y + 0.3}]
via2 $jog_x $out_y
rect m2 [expr {$jog_x - 0.3}] [expr {$out_y - 0.25}] [expr {-$follower_x + $ptap_x + 0.3}] [expr {$out_y + 0.25}]
set y [dict get $sink_track_y vss]
rect m2 [expr {-$sink_ring_x + 0.3}] [expr {$y - 0.25}] [expr {$sink_ring_x - 0.3}] [expr {$y + 0.25}]
via1 [expr {-$sink_ring_x + 0.3}] $y
via1 [expr {$sink_ring_x - 0.3}] $y

# vbn from the right edge up to the bottom gate bar of the sinks
set gy [expr {$row_y - $sink_fw / 2 - 0.31}]
rect m2 0 [expr {$vbn_y - 0.25}] $outer_x [expr {$vbn_y + 0.25}]
rect m2 -0.3 [expr {$vbn_y - 0.25}] 0.3 $gy
via1 0 $gy

# vbuf across both bias resistor pairs, vdd over the two wells
rect m2 -$outer_x [expr {$vbuf_y - 0.25}] $outer_x [expr {$vbuf_y + 0.25}]
set ntap_x [expr {$dnw_x - 0.6}]
rect m2 [expr {$follower_x - $ntap_x - 0.3}] [expr {$vdd_y - 0.25}] $outer_x [expr {$vdd_y + 0.25}]

# Wake switches, mirrored about the axis. Positions are given as u, the
# distance from the axis, outside the bias resistors and over the gate bar.
proc size_of {name key} {
    global wake_sizes
    return [dict get $wake_sizes $name $key]
}

# Strip centre offset of a one-finger device of length l
proc strip_offset {l} {
    return [expr {$l / 2.0 + 0.145}]
}

set sw_y0 [expr {$vbn_y + 2.8}]
set u_gate [expr {$rb_x1 * -1 + 1.3}]
set u_vdd [expr {$u_gate - 0.4}]
set u_hold [expr {$u_gate + 0.6}]
set u_hold_b [expr {$u_hold + 0.9}]
set u_sw_n [expr {$u_gate + 2.0}]
set u_sw_p [expr {$u_sw_n + 2.8}]
set u_ntap [expr {$u_sw_p + 1.4}]
set u_vbuf [expr {$u_ntap + 1.8}]
set sw_gate_y [expr {$sw_y0 + 1.0}]
set sw_vbuf_y [expr {$sw_y0 + 3.0}]
set sw_n_w [size_of switch_n w]
set sw_p_w [size_of switch_p w]
set sw_n_c [strip_offset [size_of switch_n l]]
set sw_p_c [strip_offset [size_of switch_p l]]
set hold_stub_y [expr {$sw_y0 + $sw_n_w + 0.95}]
set hold_b_stub_y [expr {$sw_y0 + $sw_p_w + 0.95}]
set sw_vdd_y [expr {$hold_b_stub_y + 0.85}]
set hold_track_y [expr {$vdd_y + 4.1}]
set hold_b_track_y [expr {$hold_track_y + 1.0}]

proc via_up {x y} {
    via1 $x $y
    via2 $x $y
}

foreach side {-1 1} {
    set xn [expr {$side * $u_sw_n}]
    set xp [expr {$side * $u_sw_p}]
    set yn [expr {$sw_y0 + $sw_n_w / 2.0}]
    set yp [expr {$sw_y0 + $sw_p_w / 2.0}]
    place if_buffer_switch_n $xn $yn
    place if_buffer_switch_p $xp $yp

    # Drains on the gate track, then down to the gate bar; sources on the vbuf track
    set xg [expr {$side * $u_gate}]
    via1 [expr {$xn - $side * $sw_n_c}] $sw_gate_y
    via1 [expr {$xp - $side * $sw_p_c}] $sw_gate_y
    set x2 [expr {$xp - $side * ($sw_p_c - 0.15)}]
    rect m2 [expr {min($xg - $side * 0.2, $x2)}] [expr {$sw_gate_y - 0.25}] [expr {max($xg - $side * 0.2, $x2)}] [expr {$sw_gate_y + 0.25}]
    via2 $xg $sw_gate_y
    rect m3 [expr {$xg - 0.2}] [expr {$bar_via_y - 0.2}] [expr {$xg + 0.2}] [expr {$sw_gate_y + 0.2}]
    via3 $xg $bar_via_y

    set xv [expr {$side * $u_vbuf}]
    via1 [expr {$xn + $side * $sw_n_c}] $sw_vbuf_y
    via1 [expr {$xp + $side * $sw_p_c}] $sw_vbuf_y
    set x1 [expr {$xn + $side * ($sw_n_c - 0.15)}]
    rect m2 [expr {min($x1, $xv + $side * 0.2)}] [expr {$sw_vbuf_y - 0.25}] [expr {max($x1, $xv + $side * 0.2)}] [expr {$sw_vbuf_y + 0.25}]
    via2 $xv $sw_vbuf_y
    rect m3 [expr {$xv - 0.2}] [expr {$vbuf_y - 0.2}] [expr {$xv + 0.2}] [expr {$sw_vbuf_y + 0.2}]
    via2 $xv $vbuf_y

    # Gates up to the hold risers
    set xh [expr {$side * $u_hold}]
    rect m1 [expr {$xn - 0.145}] [expr {$sw_y0 + $sw_n_w + 0.16}] [expr {$xn + 0.145}] [expr {$hold_stub_y + 0.15}]
    rect m1 [expr {min($xh, $xn) - 0.15}] [expr {$hold_stub_y - 0.15}] [expr {max($xh, $xn) + 0.15}] [expr {$hold_stub_y + 0.15}]
    via_up $xh $hold_stub_y
    rect m3 [expr {$xh - 0.2}] [expr {$hold_stub_y - 0.2}] [expr {$xh + 0.2}] [expr {$hold_track_y + 0.2}]
    via2 $xh $hold_track_y

    set xhb [expr {$side * $u_hold_b}]
    rect m1 [expr {$xp - 0.145}] [expr {$sw_y0 + $sw_p_w + 0.16}] [expr {$xp + 0.145}] [expr {$hold_b_stub_y + 0.15}]
    rect m1 [expr {min($xhb, $xp) - 0.15}] [expr {$hold_b_stub_y - 0.15}] [expr {max($xhb, $xp) + 0.15}] [expr {$hold_b_stub_y + 0.15}]
    via_up $xhb $hold_b_stub_y
    rect m3 [expr {$xhb - 0.2}] [expr {$hold_b_stub_y - 0.2}] [expr {$xhb + 0.2}] [expr {$hold_b_track_y + 0.2}]
    via2 $xhb $hold_b_track_y

    # Own n-well on vbuf, its tap onto the vbuf track, so that the pfet has no body effect;
    # a substrate tap beside the nfet
    set xt [expr {$side * $u_ntap}]
    set well_inner [expr {$side * ($u_sw_p - 1.4)}]
    set well_outer [expr {$side * ($u_ntap + 0.8)}]
    rect nwell [expr {min($well_inner, $well_outer)}] [expr {$sw_y0 - 0.6}] [expr {max($well_inner, $well_outer)}] [expr {$sw_y0 + $sw_p_w + 0.6}]
    tap nsd [expr {$xt - 0.3}] $sw_y0 [expr {$xt + 0.3}] [expr {$sw_y0 + $sw_p_w}]
    via1 $xt $sw_vbuf_y

    # vdd riser of the wake logic, on the n side only
    if {$side > 0} {
        set xd [expr {$side * $u_vdd}]
        rect m3 [expr {$xd - 0.2}] [expr {$sw_vdd_y - 0.2}] [expr {$xd + 0.2}] [expr {$vdd_y + 0.2}]
        via2 $xd $vdd_y
    }
    set xs [expr {$side * ($u_sw_n - 0.95)}]
    tap psd [expr {$xs - 0.3}] $sw_y0 [expr {$xs + 0.3}] [expr {$sw_y0 + $sw_n_w}]
}

# hold and hold_b across the top
rect m2 [expr {-$u_hold - 0.2}] [expr {$hold_track_y - 0.25}] [expr {$u_hold + 0.2}] [expr {$hold_track_y + 0.25}]
rect m2 [expr {-$u_hold_b - 0.2}] [expr {$hold_b_track_y - 0.25}] [expr {$u_hold_b + 0.2}] [expr {$hold_b_track_y + 0.25}]

# Wake logic on the n side, between the switch and the ring: one column a
# stage, nfet under pfet, drains joined on the left, the chain running from
# pd at the ring inwards. Columns: name, pfet, nfet, gate joined.
set logic_columns {
    {hold hold_p hold_n 1}
    {hold_b hold_b_p hold_b_n 1}
    {timer timer_p timer_n 0}
    {pd_b pd_p pd_n 1}
}
set logic_pitch 4.0
set logic_x0 [expr {$u_vbuf + 3.0}]
set logic_n_y [expr {$sw_vdd_y + 4.6}]
set logic_p_y [expr {$logic_n_y + 3.0}]
set logic_vss_y [expr {$logic_n_y - 1.0}]
set logic_vdd_y [expr {$logic_p_y + 1.4}]
set logic_x1 [expr {$logic_x0 - 1.5}]
set logic_x2 [expr {$outer_x - 1.8}]
set n_head [expr {$logic_n_y + 0.25 + 0.46}]
set p_head [expr {$logic_p_y - 0.5 - 0.46}]
set logic_mid_y [expr {($n_head + $p_head) / 2}]
set logic_out_y [expr {$logic_mid_y - 0.8}]
set timer_x 0

# A column whose nfet is longer than its pfet pushes the next one out by the difference
set x $logic_x0
foreach column $logic_columns {
    lassign $column output pfet nfet joined
    set wp [size_of $pfet w]
    set wn [size_of $nfet w]
    set cp [strip_offset [size_of $pfet l]]
    set cn [strip_offset [size_of $nfet l]]
    set next_x [expr {$x + $logic_pitch + max(0.0, 2 * ($cn - $cp))}]
    set xn [expr {$x - $cp + $cn}]
    set gate_x [expr {max($x + $cp, $xn + $cn) + 0.6}]
    place if_buffer_$pfet $x $logic_p_y
    place if_buffer_$nfet $xn $logic_n_y

    # Drains joined on metal2. The short fingers leave no room for a via on
    # both strips, so the sources run on metal1 straight onto the tap bars,
    # past the side that has no gate contact.
    # Vias sit 0.15 um off the finger's centre, away from its gate contact.
    set xd [expr {$x - $cp}]
    set via_p [expr {$logic_p_y + 0.15}]
    set via_n [expr {$logic_n_y + ($joined ? -0.15 : 0.15)}]
    via1 $xd $via_p
    via1 $xd $via_n
    rect m2 [expr {$xd - 0.15}] [expr {$via_n - 0.13}] [expr {$xd + 0.15}] [expr {$via_p + 0.13}]
    rect m1 [expr {$x + $cp - 0.115}] $logic_p_y [expr {$x + $cp + 0.115}] $logic_vdd_y
    if {$joined} {
        rect m1 [expr {$xn + $cn - 0.115}] $logic_vss_y [expr {$xn + $cn + 0.115}] $logic_n_y
    } else {
        via1 [expr {$xn + $cn}] $via_n
        rect m2 [expr {$xn + $cn - 0.15}] $logic_vss_y [expr {$xn + $cn + 0.15}] $via_n
    }

    # Gate bar on the right, from the pfet's bottom contact down to the nfet's
    # top one, or only to the stage input where the nfet has a gate of its own
    set py1 [expr {$logic_p_y - $wp / 2.0 - 0.46}]
    rect m1 [expr {$x - 0.145}] $py1 [expr {$gate_x + 0.15}] [expr {$py1 + 0.3}]
    if {$joined} {
        set ny2 [expr {$logic_n_y + $wn / 2.0 + 0.46}]
        rect m1 [expr {$xn - 0.145}] [expr {$ny2 - 0.3}] [expr {$gate_x + 0.15}] $ny2
        rect m1 [expr {$gate_x - 0.15}] [expr {$ny2 - 0.3}] [expr {$gate_x + 0.15}] [expr {$py1 + 0.3}]
    } else {
        rect m1 [expr {$gate_x - 0.15}] [expr {$logic_mid_y - 0.15}] [expr {$gate_x + 0.15}] [expr {$py1 + 0.3}]
        set timer_x $xd
        set sink_x $xn
        set sink_w $wn
    }
    set column_gate($output) $gate_x
    set column_out($output) $xd
    set x $next_x
}

# Stage inputs: each output on metal1 at mid height into the next gate bar inwards
foreach {from to} {pd_b timer timer hold_b hold_b hold} {
    via1 $column_out($from) $logic_mid_y
    rect m1 [expr {$column_gate($to) - 0.15}] [expr {$logic_mid_y - 0.15}] [expr {$column_out($from) + 0.13}] [expr {$logic_mid_y + 0.15}]
}

# pd from its pin up to the first gate bar
set pd_y [expr {$vbn_y + 1.0}]
set pd_x [expr {$column_gate(pd_b) + 0.9}]
rect m2 [expr {$pd_x - 0.2}] [expr {$pd_y - 0.25}] $outer_x [expr {$pd_y + 0.25}]
via2 $pd_x $pd_y
rect m3 [expr {$pd_x - 0.2}] [expr {$pd_y - 0.2}] [expr {$pd_x + 0.2}] [expr {$logic_mid_y + 0.2}]
via_up $pd_x $logic_mid_y
rect m1 [expr {$column_gate(pd_b) - 0.15}] [expr {$logic_mid_y - 0.15}] [expr {$pd_x + 0.15}] [expr {$logic_mid_y + 0.15}]

# Timer sink gate straight down on metal1 to the vbn track
set sink_head [expr {$logic_n_y - $sink_w / 2.0 - 0.16}]
rect m1 [expr {$sink_x - 0.15}] [expr {$vbn_y - 0.15}] [expr {$sink_x + 0.15}] $sink_head
via1 $sink_x $vbn_y

# hold on metal2 and hold_b on metal3 to their risers
rect m2 [expr {$u_hold - 0.2}] [expr {$logic_mid_y - 0.25}] [expr {$column_out(hold) + 0.15}] [expr {$logic_mid_y + 0.25}]
via2 $u_hold $logic_mid_y
via2 $column_out(hold_b) $logic_out_y
via2 $u_hold_b $logic_out_y
rect m3 [expr {$u_hold_b - 0.2}] [expr {$logic_out_y - 0.2}] [expr {$column_out(hold_b) + 0.2}] [expr {$logic_out_y + 0.2}]

# Rails: vss over a p-tap bar into the ring, vdd over the n-tap bar from the riser
# The tap bar leaves room for the timer sink's gate contact, as long as its gate
set sink_gap [expr {[strip_offset [size_of timer_n l]] + 0.75}]
tap psd $logic_x1 [expr {$logic_vss_y - 0.3}] [expr {$sink_x - $sink_gap}] [expr {$logic_vss_y + 0.3}]
tap psd [expr {$sink_x + $sink_gap}] [expr {$logic_vss_y - 0.3}] $logic_x2 [expr {$logic_vss_y + 0.3}]
rect m2 $logic_x1 [expr {$logic_vss_y - 0.25}] [expr {$outer_x - 0.17}] [expr {$logic_vss_y + 0.25}]
via1 [expr {$outer_x - 0.3}] $logic_vss_y
rect nwell [expr {$logic_x1 - 0.5}] [expr {$logic_p_y - 1.3}] [expr {$logic_x2 + 0.5}] [expr {$logic_vdd_y + 0.8}]
tap nsd $logic_x1 [expr {$logic_vdd_y - 0.3}] $logic_x2 [expr {$logic_vdd_y + 0.3}]
rect m2 [expr {$u_vdd - 0.2}] [expr {$logic_vdd_y - 0.25}] $logic_x2 [expr {$logic_vdd_y + 0.25}]
via2 $u_vdd $logic_vdd_y
for {set x [expr {$logic_x1 + 0.5}]} {$x < $logic_x2 - 0.3} {set x [expr {$x + 2.0}]} {
    via1 $x $logic_vdd_y
    if {abs($x - $sink_x) > $sink_gap + 0.5 && $x < $logic_x2 - 0.3} {
        via1 $x $logic_vss_y
    }
}

# Timer cap above the logic, its bottom plate on the vdd track and its top
# plate reached on metal4 from the timer node. Other metal3 keeps 1.2 um from
# a MIM bottom plate, which sets how close the cap comes to the hold risers.
set ct_half [expr {$ct_side / 2.0}]
set ct_x [expr {$u_hold_b + 0.2 + 1.5 + $ct_half + 0.87}]
set ct_y $vdd_y
place if_buffer_timer_cap $ct_x $ct_y
via2 [expr {$ct_x + $ct_half - 0.15}] $vdd_y
via2 $timer_x $logic_out_y
via3 $timer_x $logic_out_y
rect m3 [expr {$timer_x - 0.25}] [expr {$logic_out_y - 0.25}] [expr {$timer_x + 0.25}] [expr {$logic_out_y + 0.25}]
rect m4 [expr {$timer_x - 0.3}] [expr {$logic_out_y - 0.3}] [expr {$timer_x + 0.3}] [expr {$ct_y - $ct_half + 1.0}]

# Substrate ring, strapped to the sinks' ring
tap_ring psd -$outer_x $ring_bottom $outer_x $ring_top
rect m1 -0.3 [expr {$row_y + $sink_ring_y}] 0.3 $ring_top

pin vss m1 -$outer_x $ring_bottom [expr {-$outer_x + 0.6}] [expr {$ring_bottom + 0.6}]
pin vdd m2 [expr {$outer_x - 0.6}] [expr {$vdd_y - 0.25}] $outer_x [expr {$vdd_y + 0.25}]
pin vbuf m2 [expr {$outer_x - 0.6}] [expr {$vbuf_y - 0.25}] $outer_x [expr {$vbuf_y + 0.25}]
pin vbn m2 [expr {$outer_x - 0.6}] [expr {$vbn_y - 0.25}] $outer_x [expr {$vbn_y + 0.25}]
pin pd m2 [expr {$outer_x - 0.6}] [expr {$pd_y - 0.25}] $outer_x [expr {$pd_y + 0.25}]

gds write $outdir/if_buffer.gds

quit -noprompt

# bias: beta multiplier, start-up, references and replicas

source [file join [file dirname [info script]] draw.tcl]

# Devices connect down (the W 1 resistors up) to a channel of horizontal
# metal3 tracks through metal2 drops; metal4 columns join the channels.

proc via3 {x y} {
    box values [um [expr {$x - 0.16}]] [um [expr {$y - 0.16}]] [um [expr {$x + 0.16}]] [um [expr {$y + 0.16}]]
    sky130::via3_draw
}

proc track_y {channel net} {
    global tracks
    return [dict get $tracks($channel) $net]
}

proc use {channel net x} {
    global usage
    lappend usage($channel,$net) $x
}

# Via1 at (x, y), metal2 to the net's track in channel, via2 there
proc drop {x y channel net} {
    set ty [track_y $channel $net]
    via1 $x $y
    rect m2 [expr {$x - 0.15}] [expr {min($y, $ty) - 0.2}] [expr {$x + 0.15}] [expr {max($y, $ty) + 0.2}]
    via2 $x $ty
    use $channel $net $x
}

# From a strip at (x, from) through metal2 onto the vss tap bar at y
proc drop_to_bar {x from y} {
    via1 $x $from
    via1 $x $y
    rect m2 [expr {$x - 0.15}] [expr {min($from, $y) - 0.2}] [expr {$x + 0.15}] [expr {max($from, $y) + 0.2}]
}

proc link {net x channels} {
    set ys {}
    foreach channel $channels {
        set y [track_y $channel $net]
        via3 $x $y
        use $channel $net $x
        lappend ys $y
    }
    rect m4 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# MOS group at (x0, y0): gate ring, then every strip and the gate dropped to
# its track, or onto the vss tap bar at bar_y where there is one (bar_y > 0)
proc mos {cell x0 y0 w l nf offset gate nets channel bar_y} {
    place $cell $x0 $y0
    set centres [strips $nf $l]
    gate_ring $x0 $y0 $centres $w $offset
    set y [expr {$y0 - $w / 2.0 + 0.25}]
    foreach sx $centres net $nets {
        set x [expr {$x0 + $sx}]
        if {$net eq "vss" && $bar_y > 0} {
            drop_to_bar $x $y $bar_y
        } else {
            drop $x $y $channel $net
        }
    }
    set gx [expr {$x0 + [lindex $centres 0] - 0.55}]
    if {$gate eq "vss" && $bar_y > 0} {
        drop_to_bar $gx $y $bar_y
    } else {
        drop $gx $y $channel $gate
    }
}

set width 66.0

# Device cells
device bias_mirror sky130_fd_pr__pfet_01v8 {w 10 l 0.5 nf 44 guard 0}
device bias_diode_p sky130_fd_pr__pfet_01v8 {w 4 l 0.5 nf 1 guard 0}
device bias_pullup sky130_fd_pr__pfet_01v8 {w 0.42 l 10 nf 1 guard 0}
device bias_switch_p sky130_fd_pr__pfet_01v8 {w 1 l 0.5 nf 1 guard 0}
device bias_core_n2 sky130_fd_pr__nfet_01v8 {w 3.5 l 0.5 nf 2 guard 0}
device bias_core_n1 sky130_fd_pr__nfet_01v8 {w 3.5 l 0.5 nf 1 guard 0}
device bias_start_n sky130_fd_pr__nfet_01v8 {w 1 l 0.5 nf 1 guard 0}
device bias_switch_n sky130_fd_pr__nfet_01v8 {w 2 l 0.5 nf 1 guard 0}
device bias_ref_n sky130_fd_pr__nfet_01v8 {w 5 l 0.5 nf 1 guard 0}
device bias_bleed_n sky130_fd_pr__nfet_01v8 {w 12.5 l 0.5 nf 1 guard 0}
device bias_replica_n sky130_fd_pr__nfet_01v8 {w 10 l 0.25 nf 2 guard 0}
device bias_follower_n sky130_fd_pr__nfet_01v8 {w 3.75 l 0.5 nf 8 guard 0}
device bias_rb sky130_fd_pr__res_high_po_5p73 {w 5.73 l 10.2 guard 0}
# W 1 has no generator of its own; the 1.41 one draws any width
set rrep_l 9.65
set rbuf_l 8.95
device bias_rrep sky130_fd_pr__res_high_po_1p41 [list w 1 l $rrep_l guard 0]
device bias_rbuf sky130_fd_pr__res_high_po_2p85 [list w 2.85 l $rbuf_l guard 0]
device bias_rre sky130_fd_pr__res_high_po_1p41 {w 1 l 2.55 guard 0}
device bias_rtl sky130_fd_pr__res_high_po_1p41 {w 1 l 6.0 guard 0}

load bias

# Rows and channels, bottom to top
set w1_y 8.6
set rb_y 27.2
set bar_y 46.9
set nmos_base 48.0
set mirror_y 78.2
set tracks(C) [dict create vdd 16.6 vbp 17.4 follower_source 18.2 replica_source 19.0]
set tracks(B) [dict create]
set y 35.4
foreach net {core_rb replica_source follower_source vdd vbp vcm vbuf vbn core_p core_n startup kick pd pd_b} {
    dict set tracks(B) $net $y
    set y [expr {$y + 0.8}]
}
set tracks(A) [dict create]
set y 62.3
foreach net {vss startup vbp vbuf vbn core_p core_n vcm vdd pd_b pd} {
    dict set tracks(A) $net $y
    set y [expr {$y + 0.8}]
}

# Resistor row: dummy, RREP x 10, RBUF x 5 (W 2.85), RTL, RRE, dummy, joined
# in series at alternate ends
set w1_gap 0.8
set w1_x0 2.0
set units {}
lappend units [list dummy $rrep_l bias_rrep 1]
for {set i 0} {$i < 10} {incr i} {lappend units [list RREP $rrep_l bias_rrep 1]}
for {set i 0} {$i < 5} {incr i} {lappend units [list RBUF $rbuf_l bias_rbuf 2.85]}
lappend units [list RTL 6.0 bias_rtl 1] [list RRE 2.55 bias_rre 1] [list dummy 6.0 bias_rtl 1]
set position 0
set x $w1_x0
set previous_w 1
foreach unit $units {
    lassign $unit name l cell w
    if {$position > 0} {
        set gap [expr {$w > 1 || $previous_w > 1 ? $w1_gap + 0.2 : $w1_gap}]
        set x [expr {$x + ($w + $previous_w) / 2.0 + $gap}]
    }
    set previous_w $w
    set y $w1_y
    # RRE sits low so that its bottom head meets the bottom head of RTL
    if {$name eq "RRE"} {set y [expr {$w1_y - 3.0 + 1.275}]}
    place $cell $x $y
    dict set w1_x $position $x
    dict set w1_head $position [list [expr {$y + $l / 2 + 1.0}] [expr {$y - $l / 2 - 1.0}]]
    incr position
}

proc w1_join {a b end} {
    global w1_x w1_head
    set y [lindex [dict get $w1_head $a] [expr {$end eq "top" ? 0 : 1}]]
    rect m1 [expr {[dict get $w1_x $a] - 0.45}] [expr {$y - 0.5}] [expr {[dict get $w1_x $b] + 0.45}] [expr {$y + 0.5}]
}
proc w1_end {unit end} {
    global w1_x w1_head
    return [list [dict get $w1_x $unit] [lindex [dict get $w1_head $unit] [expr {$end eq "top" ? 0 : 1}]]]
}

# RREP units 1 to 10, RBUF units 11 to 15
for {set k 1} {$k < 10} {incr k} {
    w1_join $k [expr {$k + 1}] [expr {$k % 2 ? "bottom" : "top"}]
}
for {set k 11} {$k < 15} {incr k} {
    w1_join $k [expr {$k + 1}] [expr {$k % 2 ? "bottom" : "top"}]
}
lassign [w1_end 1 top] x y
drop $x $y C vdd
lassign [w1_end 10 top] x y
drop $x $y C vbp
lassign [w1_end 11 top] x y
drop $x $y C follower_source
lassign [w1_end 15 bottom] x y
rect m1 [expr {$x - 0.2}] 0.3 [expr {$x + 0.2}] $y

# RTL (16) and RRE (17) share replica_tail at the bottom; RTL top and the dummies go to vss
w1_join 16 17 bottom
lassign [w1_end 17 top] x y
drop $x $y C replica_source
w1_join 16 18 top
foreach unit {0 18} {
    foreach end {top bottom} {
        lassign [w1_end $unit $end] x y
        rect m1 [expr {$x - 0.2}] 0.3 [expr {$x + 0.2}] $y
    }
}

# RB: dummy, RB1 to RB5, dummy, in the unit of RL and RE
set rb_pitch 6.5
set rb_x0 [expr {$width / 2 - 3 * $rb_pitch}]
set rb_head 6.1
for {set position 0} {$position < 7} {incr position} {
    place bias_rb [expr {$rb_x0 + $position * $rb_pitch}] $rb_y
}
proc rb_x {position} {
    global rb_x0 rb_pitch
    return [expr {$rb_x0 + $position * $rb_pitch}]
}
foreach {a end} {1 bottom 2 top 3 bottom 4 top} {
    set y [expr {$rb_y + ($end eq "top" ? $rb_head : -$rb_head)}]
    rect m1 [rb_x $a] [expr {$y - 0.8}] [rb_x [expr {$a + 1}]] [expr {$y + 0.8}]
}
drop [rb_x 1] [expr {$rb_y + $rb_head}] B core_rb

# RB5 bottom and both dummies to the ring
rect m1 [rb_x 5] [expr {$rb_y - $rb_head - 0.8}] $width [expr {$rb_y - $rb_head + 0.8}]
foreach y [list [expr {$rb_y + $rb_head}] [expr {$rb_y - $rb_head}]] {
    rect m1 0.3 [expr {$y - 0.8}] [rb_x 0] [expr {$y + 0.8}]
    rect m1 [rb_x 6] [expr {$y - 0.8}] $width [expr {$y + 0.8}]
}

# NMOS row on a tap bar: start-up, core pair 2 1 2, references, replica,
# power-down switches
tap psd 0 [expr {$bar_y - 0.3}] 45.5 [expr {$bar_y + 0.3}]
proc nmos {cell x w l nf gate nets} {
    global nmos_base bar_y
    mos $cell $x [expr {$nmos_base + 0.5 + $w / 2.0}] $w $l $nf 0.16 $gate $nets B $bar_y
}
nmos bias_start_n 3.0 1 0.5 1 core_n {vss startup}
nmos bias_start_n 6.0 1 0.5 1 startup {kick core_p}
nmos bias_core_n2 11.0 3.5 0.5 2 core_n {core_rb core_p core_rb}
nmos bias_core_n1 14.0 3.5 0.5 1 core_n {vss core_n}
nmos bias_core_n2 17.0 3.5 0.5 2 core_n {core_rb core_p core_rb}
nmos bias_ref_n 22.0 5 0.5 1 vbn {vss vbn}
nmos bias_bleed_n 25.5 12.5 0.5 1 vbn {vss vbp}
nmos bias_replica_n 29.5 10 0.25 2 vcm {replica_source vcm replica_source}
nmos bias_switch_n 33.0 2 0.5 1 pd_b {vss kick}
nmos bias_start_n 35.5 1 0.5 1 pd {vss pd_b}
nmos bias_start_n 38.0 1 0.5 1 pd {vss core_n}
nmos bias_switch_n 40.5 2 0.5 1 pd {vss vbn}
nmos bias_start_n 43.0 1 0.5 1 pd {vss startup}

# MRB in its own deep n-well, body on its source
set mrb_x 54.5
set mrb_y [expr {$nmos_base + 4.5}]
set mrb_nets {}
for {set i 0} {$i < 4} {incr i} {lappend mrb_nets follower_source vbuf}
lappend mrb_nets follower_source
mos bias_follower_n $mrb_x $mrb_y 3.75 0.5 8 0.16 vbuf $mrb_nets B 0
set mrb_strips [strips 8 0.5]
set first [expr {$mrb_x + [lindex $mrb_strips 0]}]
set inner_x1 [expr {$first - 2.605}]
set inner_x2 [expr {$mrb_x + [lindex $mrb_strips end] + 0.805}]
set inner_y1 [expr {$mrb_y - 3.0}]
set inner_y2 [expr {$mrb_y + 2.8}]
tap psd [expr {$first - 2.105}] [expr {$mrb_y - 1.9}] [expr {$first - 1.505}] [expr {$mrb_y + 1.9}]
drop [expr {$first - 1.805}] [expr {$mrb_y - 1.6}] B follower_source
rect dnwell [expr {$inner_x1 - 1.1}] [expr {$inner_y1 - 1.1}] [expr {$inner_x2 + 1.1}] [expr {$inner_y2 + 1.1}]
rect nwell [expr {$inner_x1 - 1.6}] [expr {$inner_y1 - 1.6}] [expr {$inner_x2 + 1.6}] $inner_y1
rect nwell [expr {$inner_x1 - 1.6}] $inner_y2 [expr {$inner_x2 + 1.6}] [expr {$inner_y2 + 1.6}]
rect nwell [expr {$inner_x1 - 1.6}] $inner_y1 $inner_x1 $inner_y2
rect nwell $inner_x2 $inner_y1 [expr {$inner_x2 + 1.6}] $inner_y2
tap_ring nsd [expr {$inner_x1 - 1.1}] [expr {$inner_y1 - 1.1}] [expr {$inner_x2 + 1.1}] [expr {$inner_y2 + 1.1}]
drop [expr {$inner_x2 + 0.6}] [expr {$inner_y1 - 0.8}] B vdd

# PMOS row in one n-well: mirror MP1 to MP5 on 22 drain strips (symmetric
# about the middle), the power-down pull-up MDP and inverter MPI, the
# reference diode MPD and the start-up pull-up MSP
set half {vcm vbuf core_n vbuf vcm vbn vcm vbuf core_p vbuf vcm}
set drains [concat $half [lreverse $half]]
set nets {}
foreach drain $drains {lappend nets vdd $drain}
lappend nets vdd
set mirror_x 20.53
mos bias_mirror $mirror_x $mirror_y 10 0.5 44 0.205 core_p $nets A 0
mos bias_switch_p 40.5 [expr {$mirror_y - 4.5}] 1 0.5 1 0.205 pd_b {vdd core_p} A 0
mos bias_switch_p 43.0 [expr {$mirror_y - 4.5}] 1 0.5 1 0.205 pd {vdd pd_b} A 0
mos bias_diode_p 45.5 [expr {$mirror_y - 3.0}] 4 0.5 1 0.205 vbp {vdd vbp} A 0
mos bias_pullup 55.0 [expr {$mirror_y - 4.5}] 0.42 10 1 0.205 pd {vdd startup} A 0

set well_y1 71.2
set well_y2 85.4
rect nwell 1.2 $well_y1 [expr {$width - 1.2}] $well_y2
tap_ring nsd 1.6 [expr {$well_y1 + 0.4}] [expr {$width - 1.6}] [expr {$well_y2 - 0.4}]
drop 1.9 [expr {$well_y1 + 0.7}] A vdd

# Channel links and the vss track of channel A to the ring
set x 36.0
foreach {net channels} {
    vdd {A B C} vbp {A B C} follower_source {B C} replica_source {B C}
    core_n {A B} core_p {A B} vbn {A B} vcm {A B} vbuf {A B} startup {A B}
    pd {A B} pd_b {A B}
} {
    link $net $x $channels
    set x [expr {$x + 1.0}]
}
set y [track_y A vss]
via1 0.3 $y
rect m2 0.15 [expr {$y - 0.2}] 1.3 [expr {$y + 0.2}]
via2 1.15 $y
use A vss 1.15

# Ports on the left (references) and right (supplies and pd)
foreach net {vbn vbp vcm vbuf} {use A $net 0.3}
use A vdd [expr {$width - 0.3}]
use A pd [expr {$width - 0.3}]

# Tracks
foreach key [array names usage] {
    lassign [split $key ,] channel net
    set y [track_y $channel $net]
    set xs $usage($key)
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.2}]
}

# Substrate ring
set height [expr {$well_y2 + 1.2}]
tap_ring psd 0 0 $width $height

pin vss m1 [expr {$width - 0.6}] 0 $width 0.6
pin vdd m3 [expr {$width - 0.6}] [expr {[track_y A vdd] - 0.2}] $width [expr {[track_y A vdd] + 0.2}]
pin pd m3 [expr {$width - 0.6}] [expr {[track_y A pd] - 0.2}] $width [expr {[track_y A pd] + 0.2}]
foreach net {vbn vbp vcm vbuf} {
    set y [track_y A $net]
    pin $net m3 0 [expr {$y - 0.2}] 0.6 [expr {$y + 0.2}]
}

gds write $outdir/bias.gds

quit -noprompt

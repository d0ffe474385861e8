# doubal: the six drawn cells placed and wired as one macro

source [file join [file dirname [info script]] draw.tcl]

drc off
foreach cell {bias rf_input gm_pair quad lo_limiter if_buffer} {
    gds read $outdir/$cell.gds
}

# Gaps between cells, left for the wires that run through them
set gap_gate 5.0
set gap_core 6.0
set gap_if 6.0
set gap_lo 5.0
set gap_bias 8.0
set wire_w 0.4
set strap_w 1.6
set drawing 0

proc bbox {cell} {
    global drawing
    load $cell
    select top cell
    set found [lmap value [box values] {magic::i2u $value}]
    if {$drawing} {
        load doubal
    }
    return $found
}

# Pin rectangle and layer from the port label of a cell, in the cell's own um.
# Magic edits the cell it reads the label in, so the macro is loaded back afterwards.
set labels [dict create]
proc label_of {cell net} {
    global labels drawing
    if {[dict exists $labels $cell $net]} {
        return [dict get $labels $cell $net]
    }
    load $cell
    select top cell
    findlabel $net
    set rect [lmap value [box values] {magic::i2u $value}]
    select clear
    select area labels
    set found [lindex [what -list] 1]
    if {[llength $found] != 1 || [lindex $found 0 0] ne $net} {
        error "$cell has no single label $net"
    }
    set layer [dict get {metal1 m1 metal2 m2 metal3 m3 metal4 m4 metal5 m5} [lindex $found 0 1]]
    select clear
    dict set labels $cell $net [list $layer {*}$rect]
    if {$drawing} {
        load doubal
    }
    return [dict get $labels $cell $net]
}

# Placement: instance, cell, x and y of the cell's origin
set offset [dict create]
proc put {inst cell x y} {
    global offset
    dict set offset $inst [list $cell $x $y]
}

proc edges {inst} {
    global offset
    lassign [dict get $offset $inst] cell x y
    lassign [bbox $cell] x1 y1 x2 y2
    return [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
}

# Pin of a placed instance: layer, rectangle, centre
proc pin_of {inst net} {
    global offset
    lassign [dict get $offset $inst] cell x y
    lassign [label_of $cell $net] layer x1 y1 x2 y2
    return [list $layer [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
}
proc px {inst net} {
    lassign [pin_of $inst $net] layer x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}
proc py {inst net} {
    lassign [pin_of $inst $net] layer x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# Centre column from the bottom up, on the core's vertical axis
lassign [bbox rf_input] x1 y1 x2 y2
put xrf rf_input [expr {-($x1 + $x2) / 2}] [expr {-$y1}]
set rf_top [lindex [edges xrf] 3]

lassign [bbox gm_pair] x1 y1 x2 y2
put xgm gm_pair [expr {-($x1 + $x2) / 2}] [expr {$rf_top + $gap_gate - $y1}]
lassign [edges xgm] gm_left gm_bottom gm_right gm_top

lassign [bbox quad] x1 y1 x2 y2
put xquad quad [expr {-($x1 + $x2) / 2}] [expr {$gm_top + $gap_core - $y1}]
lassign [edges xquad] quad_left quad_bottom quad_right quad_top

lassign [bbox if_buffer] x1 y1 x2 y2
put xbuf if_buffer [expr {-($x1 + $x2) / 2}] [expr {$quad_top + $gap_if - $y1}]
lassign [edges xbuf] buf_left buf_bottom buf_right buf_top

# The limiter's two outputs straddle the quad's LO tracks, so both gate lines bend alike
lassign [bbox lo_limiter] x1 y1 x2 y2
put xlo lo_limiter 0 0
set lo_mid [expr {([py xlo out_p] + [py xlo out_n]) / 2}]
set quad_lo_mid [expr {([py xquad lo_p] + [py xquad lo_n]) / 2}]
put xlo lo_limiter [expr {$quad_left - $gap_lo - $x2}] [expr {$quad_lo_mid - $lo_mid}]

lassign [bbox bias] x1 y1 x2 y2
put xbias bias [expr {$gm_right + $gap_bias - $x1}] [expr {$gm_bottom - $y1}]
lassign [edges xbias] bias_left bias_bottom bias_right bias_top

# Supply trunks right of the bias, far enough out for its deep n-well's spacing
set vdd_x [expr {$bias_right + 2.5}]
set vss_x [expr {$vdd_x + 3.0}]
set right_edge [expr {$vss_x + $strap_w / 2}]

load doubal
set drawing 1
foreach inst [dict keys $offset] {
    lassign [dict get $offset $inst] cell x y
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# Vias from one metal to another at a point
proc via {from to x y} {
    set order {m1 m2 m3 m4 m5}
    set a [lsearch $order $from]
    set b [lsearch $order $to]
    if {$a > $b} {lassign [list $a $b] b a}
    # A stack through metal3 needs a pad of the least metal3 area
    if {$a < 2 && $b > 2} {
        rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    for {set level $a} {$level < $b} {incr level} {
        switch $level {
            0 {via1 $x $y}
            1 {via2 $x $y}
            2 {
                box values [um [expr {$x - 0.16}]] [um [expr {$y - 0.16}]] [um [expr {$x + 0.16}]] [um [expr {$y + 0.16}]]
                sky130::via3_draw
            }
            3 {
                box values [um [expr {$x - 0.59}]] [um [expr {$y - 0.59}]] [um [expr {$x + 0.59}]] [um [expr {$y + 0.59}]]
                sky130::via4_draw
            }
        }
    }
}

proc segment {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# One connection: from one pin to another through the steps, each {x|y value ?layer?}.
# Runs along x are metal2 and along y metal3 unless a step names its layer.
set lengths [dict create]
proc wire {net from to steps} {
    global wire_w lengths
    lassign [pin_of {*}$from] layer
    set x [px {*}$from]
    set y [py {*}$from]
    set previous $layer
    set length 0.0
    set first 1
    foreach step $steps {
        lassign $step axis value step_layer
        if {$step_layer eq ""} {
            set step_layer [expr {$axis eq "x" ? "m2" : "m3"}]
        }
        if {$step_layer ne $previous} {
            via $previous $step_layer $x $y
        }
        if {$axis eq "x"} {
            segment $step_layer $x $y $value $y $wire_w
            set length [expr {$length + abs($value - $x)}]
            set x $value
        } else {
            segment $step_layer $x $y $x $value $wire_w
            set length [expr {$length + abs($value - $y)}]
            set y $value
        }
        set previous $step_layer
    }
    if {abs($x - [px {*}$to]) > 1e-6 || abs($y - [py {*}$to]) > 1e-6} {
        error "wire $net ends at $x $y, away from $to"
    }
    set end_layer [lindex [pin_of {*}$to] 0]
    if {$end_layer ne $previous} {
        via $previous $end_layer $x $y
    }
    dict lappend lengths $net [format %.2f $length]
}

# Supply strap: a via stack from the pin to metal5, then metal5 east to its metal4 trunk
set trunk_y [dict create]
proc strap {net pin trunk_x {edge ""}} {
    global strap_w trunk_y
    lassign [pin_of {*}$pin] layer
    set x [px {*}$pin]
    set y [py {*}$pin]
    via $layer m5 $x $y
    set end [expr {$edge eq "" ? $trunk_x : $edge}]
    segment m5 $x $y $end $y $strap_w
    # Straps that merge share the via of the first
    set taken 0
    if {[dict exists $trunk_y $net]} {
        foreach other [dict get $trunk_y $net] {
            if {abs($other - $y) < 2.5} {set taken 1}
        }
    }
    if {!$taken} {
        via m4 m5 $trunk_x $y
    }
    dict lappend trunk_y $net $y
}

# Macro pin over a cell's pin, on the same metal
proc edge_pin {name pin {use signal}} {
    lassign [pin_of {*}$pin] layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
    pin $name $layer $x1 $y1 $x2 $y2
    port make
    port use $use
}

# Columns between the Gm pair and the bias, from the core outwards
set column [dict create]
set x [expr {$gm_right + 1.5}]
foreach net {vbp vbn vbuf vcm} {
    dict set column $net $x
    set x [expr {$x + 1.2}]
}
set right_column [expr {[lindex [edges xrf] 2] + 2.5}]

# Tracks in the gaps
set gate_p_y [expr {$rf_top + 1.6}]
set gate_n_y [expr {$rf_top + 3.0}]
set gate_n_x [expr {$gm_left - 1.8}]
set gm_out_y [expr {$gm_top + 2.0}]
set vbp_y [expr {$gm_top + 4.2}]
set lo_x [expr {$quad_left - $gap_lo / 2}]
set mix_y [expr {$quad_top + $gap_if / 2}]
set vbn_top_y [expr {$bias_top + 4.0}]
set vbuf_top_y [expr {$bias_top + 5.2}]
set vcm_y [expr {$rf_top + 2.3}]

# gate_p runs out further than gate_n, so that both lines are equally long
set gate_n_length [expr {abs([px xrf gate_n] - $gate_n_x) + abs([px xgm gate_n] - $gate_n_x) + abs([py xgm gate_n] - [py xrf gate_n])}]
set gate_p_length [expr {abs([px xrf gate_p] - $gate_n_x) + abs([px xgm gate_p] - $gate_n_x) + abs([py xgm gate_p] - [py xrf gate_p])}]
set gate_p_x [expr {$gate_n_x - ($gate_n_length - $gate_p_length) / 2}]

# Signal nets: net, pins joined, route
wire gate_p {xrf gate_p} {xgm gate_p} [list [list y $gate_p_y] [list x $gate_p_x] [list y [py xgm gate_p]] [list x [px xgm gate_p]]]
wire gate_n {xrf gate_n} {xgm gate_n} [list [list y $gate_n_y] [list x $gate_n_x] [list y [py xgm gate_n]] [list x [px xgm gate_n]]]
wire gm_p {xgm out_p} {xquad in_p} [list [list y $gm_out_y] [list x [px xquad in_p]] [list y [py xquad in_p]]]
wire gm_n {xgm out_n} {xquad in_n} [list [list y $gm_out_y] [list x [px xquad in_n]] [list y [py xquad in_n]]]
wire lo_gate_p {xlo out_p} {xquad lo_p} [list [list x $lo_x] [list y [py xquad lo_p]] [list x [px xquad lo_p]]]
wire lo_gate_n {xlo out_n} {xquad lo_n} [list [list x $lo_x] [list y [py xquad lo_n]] [list x [px xquad lo_n]]]
wire mix_p {xquad out_p} {xbuf in_p} [list [list y $mix_y] [list x [px xbuf in_p]] [list y [py xbuf in_p]]]
wire mix_n {xquad out_n} {xbuf in_n} [list [list y $mix_y] [list x [px xbuf in_n]] [list y [py xbuf in_n]]]

# Bias nets, up and down the right side
wire vbn {xbias vbn} {xgm vbn} [list [list x [dict get $column vbn]] [list y [py xgm vbn]] [list x [px xgm vbn] m3]]
wire vbn {xbias vbn} {xbuf vbn} [list [list x [dict get $column vbn]] [list y $vbn_top_y] [list x [expr {$right_column + 1.2}]] [list y [py xbuf vbn]] [list x [px xbuf vbn]]]
wire vbp {xbias vbp} {xgm vbp} [list [list x [dict get $column vbp]] [list y $vbp_y] [list x [px xgm vbp]] [list y [py xgm vbp]]]
wire vbuf {xbias vbuf} {xbuf vbuf} [list [list x [dict get $column vbuf]] [list y $vbuf_top_y] [list x $right_column] [list y [py xbuf vbuf]] [list x [px xbuf vbuf]]]
wire vcm {xbias vcm} {xrf vcm} [list [list x [dict get $column vcm]] [list y $vcm_y] [list x $right_column] [list y [py xrf vcm]] [list x [px xrf vcm]]]

# pd: from the right edge into the bias, up the bias's right side to the followers, and
# across the gap between the quad and the followers to the limiter's top edge. It leaves
# the bias on its pin's metal3 and crosses the gap on metal4, since vbn and vbuf run
# through the same gap on metal2.
set pd_x [expr {$bias_right + 1.2}]
set pd_gap_y [expr {$mix_y + 1.2}]
wire pd {xbias pd} {xbuf pd} [list [list x $pd_x m3] [list y [py xbuf pd]] [list x [px xbuf pd]]]
wire pd {xlo pd} {xbias pd} [list [list y $pd_gap_y] [list x $pd_x m4] [list y [py xbias pd]] [list x [px xbias pd] m3]]

# Supplies: metal5 straps over the cells, metal4 trunks on the right
strap vdd {xbias vdd} $vdd_x $right_edge
foreach inst {xgm xquad xlo xbuf} {strap vdd [list $inst vdd] $vdd_x}
strap vss {xgm vss} $vss_x $right_edge
foreach inst {xbias xrf xquad xlo xbuf} {strap vss [list $inst vss] $vss_x}
foreach {net x} [list vdd $vdd_x vss $vss_x] {
    set ys [dict get $trunk_y $net]
    segment m4 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys] $strap_w
}

# Macro pins
edge_pin rf_p {xrf rf_p}
edge_pin rf_n {xrf rf_n}
edge_pin lo_p {xlo in_p}
edge_pin lo_n {xlo in_n}
edge_pin if_p {xbuf out_p}
edge_pin if_n {xbuf out_n}
foreach {net pin} {vdd {xbias vdd} vss {xgm vss}} {
    set y [py {*}$pin]
    set half [expr {$strap_w / 2}]
    pin $net m5 [expr {$right_edge - $strap_w}] [expr {$y - $half}] $right_edge [expr {$y + $half}]
    port make
    port use [expr {$net eq "vdd" ? "power" : "ground"}]
}
segment m3 [px xbias pd] [py xbias pd] $right_edge [py xbias pd] $wire_w
pin pd m3 [expr {$right_edge - 0.6}] [expr {[py xbias pd] - $wire_w / 2}] $right_edge [expr {[py xbias pd] + $wire_w / 2}]
port make
port use signal

puts "doubal wire lengths (um): $lengths"
lassign [bbox doubal] x1 y1 x2 y2
puts [format "doubal size: %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]

gds write $outdir/doubal.gds
lef write $outdir/doubal.lef

quit -noprompt

# Drawing helpers shared by the cell scripts, on the kit's device generators

set outdir build/layout
file mkdir $outdir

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

# Drawing helpers for hand-drawn sky130A analog cells, coordinates in um

# 200 internal units per um puts every edge on the 5 nm grid
proc iu {value} {
    return [expr {round($value * 200.0)}]
}

proc start_cell {} {
    drc off
    units internal
    snap internal
}

proc rect {layer x0 y0 x1 y1} {
    box values [iu $x0] [iu $y0] [iu $x1] [iu $y1]
    paint $layer
}

# vertical and horizontal wires
proc vwire {layer x y0 y1 {width 0.17}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

proc hwire {layer y x0 x1 {height 0.26}} {
    set half [expr {$height / 2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

# li to met1 contact
proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# met1 to met2 contact, drawn with its minimum metal
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc row_length {length nf {taps 0}} {
    return [expr {0.58 + $nf * $length + ($nf - 1) * 0.28 + $taps * 0.72}]
}

# Centers of the source/drain gaps of a row, from its left end. A gap whose
# index is in taps is widened from 0.28 to 1.0 to hold a butted tap.
proc row_gaps {length nf {taps {}}} {
    set gaps {}
    set x 0.15
    for {set i 0} {$i <= $nf} {incr i} {
        lappend gaps $x
        set x [expr {$x + $length + ($i in $taps ? 0.5 : 0.14) + (($i + 1) in $taps ? 0.5 : 0.14)}]
    }
    return $gaps
}

# Row of nf gates across one diffusion strip, with a contact column and li
# in every source/drain gap. Centers are kept in row(NAME,gate) and row(NAME,sd).
# The gaps listed in taps hold a tap of the row's bulk between two contact
# columns, butted to the diffusion 0.3 from each gate (poly.6).
proc mos_row {name type x0 y0 width length nf {taps {}}} {
    global row
    set y1 [expr {$y0 + $width}]
    set x1 [expr {$x0 + [row_length $length $nf [llength $taps]]}]
    if {$type eq "n"} {
        set diffusion ndiff
        set contact ndc
        set tap psd
        set tap_contact psc
    } else {
        set diffusion pdiff
        set contact pdc
        set tap nsd
        set tap_contact nsc
    }
    rect $diffusion $x0 $y0 $x1 $y1

    set gaps [lmap x [row_gaps $length $nf $taps] {expr {$x0 + $x}}]
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        set left [expr {[lindex $gaps $i] + ($i in $taps ? 0.5 : 0.14)}]
        rect poly $left [expr {$y0 - 0.13}] [expr {$left + $length}] [expr {$y1 + 0.13}]
        lappend gates [expr {$left + $length / 2.0}]
    }

    set i 0
    foreach x $gaps {
        if {$i in $taps} {
            set columns [list [expr {$x - 0.36}] [expr {$x + 0.36}]]
            rect $tap [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
            rect $tap_contact [expr {$x - 0.085}] [expr {$y0 + 0.12}] [expr {$x + 0.085}] [expr {$y1 - 0.12}]
        } else {
            set columns [list $x]
        }
        foreach column $columns {
            rect $contact [expr {$column - 0.085}] [expr {$y0 + 0.06}] [expr {$column + 0.085}] [expr {$y1 - 0.06}]
        }
        rect li [expr {[lindex $columns 0] - 0.085}] [expr {$y0 - 0.02}] [expr {[lindex $columns end] + 0.085}] [expr {$y1 + 0.02}]
        incr i
    }

    set row($name,type) $type
    set row($name,y0) $y0
    set row($name,y1) $y1
    set row($name,length) $length
    set row($name,gate) $gates
    set row($name,sd) $gaps
}

proc gate_x {name index} {
    global row
    return [lindex $row($name,gate) $index]
}

proc sd_x {name index} {
    global row
    return [lindex $row($name,sd) $index]
}

# Poly contact on one gate, below or above the strip, with a li pad
# across it. Returns the center y of the pad.
proc gate_contact {name index side} {
    global row
    set x [gate_x $name $index]
    set length $row($name,length)
    # licon.14 and licon.9 spacing to the strip, rounded up
    set space [expr {$row($name,type) eq "n" ? 0.20 : 0.24}]
    if {$side eq "bottom"} {
        set edge $row($name,y0)
        set top [expr {$edge - $space}]
        set bottom [expr {$top - 0.17}]
        set neck [list [expr {$top + 0.08}] $edge]
    } else {
        set edge $row($name,y1)
        set bottom [expr {$edge + $space}]
        set top [expr {$bottom + 0.17}]
        set neck [list $edge [expr {$bottom - 0.08}]]
    }
    set half [expr {max($length / 2.0, 0.135)}]
    rect poly [expr {$x - $half}] [expr {$bottom - 0.08}] [expr {$x + $half}] [expr {$top + 0.08}]
    rect poly [expr {$x - $length / 2.0}] [lindex $neck 0] [expr {$x + $length / 2.0}] [lindex $neck 1]
    rect pc [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] $top
    rect li [expr {$x - 0.165}] $bottom [expr {$x + 0.165}] $top
    return [expr {($bottom + $top) / 2.0}]
}

# Tap strip: diffusion, a row of contacts along its middle, li over it and
# mcons up to the rail unless to_rail is 0
proc tap_strip {type x0 y0 x1 y1 {to_rail 1}} {
    if {$type eq "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    set y [expr {($y0 + $y1) / 2.0}]
    rect $diffusion $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    rect li $x0 $y0 $x1 $y1
    if {$to_rail} {
        rect mcon [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    }
}

# Tap block standing beside a row, contact column down its middle
proc tap_block {type x0 y0 x1 y1} {
    if {$type eq "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    set x [expr {($x0 + $x1) / 2.0}]
    rect $diffusion $x0 $y0 $x1 $y1
    rect $contact [expr {$x - 0.085}] [expr {$y0 + 0.12}] [expr {$x + 0.085}] [expr {$y1 - 0.12}]
    vwire li $x [expr {$y0 + 0.04}] [expr {$y1 - 0.04}]
}

proc rail {y0 y1 x0 x1} {
    rect metal1 $x0 $y0 $x1 $y1
}

# Port label over a rectangle of metal
proc pin {name layer index x0 y0 x1 y1} {
    box values [iu $x0] [iu $y0] [iu $x1] [iu $y1]
    label $name c $layer
    port make $index
}

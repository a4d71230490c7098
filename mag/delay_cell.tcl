# delay_cell layout, one stage of the differential ring
source mag/draw.tcl
start_cell

if {[info exists env(LAYOUT_DIR)]} {
    set layout_dir $env(LAYOUT_DIR)
} else {
    set layout_dir mag
}

set width 24.0
set height 14.58
set xc [expr {$width / 2.0}]

# met1 tracks between and over the rows
set shield_low 3.52
set cap_outp 3.97
set cap_outn 4.42
set shield_mid 4.87
set in_p 5.32
set in_n 5.77
set shield_top 6.22
set pair_outn 6.65
set pair_tail 7.30
set pair_outp 7.95
set gate_outp 8.90
set gate_vbp 9.35
set gate_outn 9.80
set load_outp 11.25
set load_outn 12.45

set cap_y0 0.80
set cap_y1 [expr {$cap_y0 + 2.0}]
set pair_y0 6.30
set load_y0 10.35
set well_y0 8.65
set tap_y0 [expr {$height - 0.62}]

# outp trunk left of center, outn mirrored on the right
set trunk_outp [expr {$xc - 0.8}]
set trunk_outn [expr {$xc + 0.8}]

# p-tap blocks either side of the pair
set tap_left [expr {$xc - 3.375}]
set tap_right [expr {$xc + 3.375}]

# vss rail and p-tap strip. The strip starts 0.13 up so that its implant,
# which grows 0.125 around the tap, stays inside the cell outline.
rail 0 0.56 0 $width
tap_strip p 0.14 0.13 [expr {$width - 0.14}] 0.50

# Capacitor row
mos_row cap n [expr {$xc - [row_length 1.0 18] / 2.0}] $cap_y0 2.0 1.0 18
set cap_top [expr {$cap_outn + 0.085}]

foreach i {0 18} {
    vwire li [sd_x cap $i] $cap_y1 $cap_top
}
mcon [sd_x cap 0] $cap_outp
mcon [sd_x cap 18] $cap_outn
for {set i 1} {$i < 18} {incr i} {
    vwire li [sd_x cap $i] 0.45 $cap_y0
}

set order {p n n p p n n p n p p n n p p n}
for {set i 1} {$i <= 16} {incr i} {
    set x [gate_x cap $i]
    set pad [gate_contact cap $i top]
    vwire li $x $pad $cap_top
    if {[lindex $order [expr {$i - 1}]] eq "p"} {
        mcon $x $cap_outp
    } else {
        mcon $x $cap_outn
    }
}

hwire metal1 $cap_outp [expr {[sd_x cap 0] - 0.145}] [expr {$width - 0.17}]
hwire metal1 $cap_outn [expr {[sd_x cap 0] - 0.145}] [expr {$width - 0.17}]

# hold gate up to met2, which runs down to the bottom edge
set hold_x [gate_x cap 0]
set pad [gate_contact cap 0 top]
mcon $hold_x $pad
rect metal1 [expr {$hold_x - 0.17}] [expr {$pad - 0.13}] [expr {$hold_x + 0.17}] [expr {$pad + 0.13}]
via1 $hold_x $pad
vwire metal2 $hold_x 0 [expr {$pad + 0.16}] 0.26

# twin gate tied to the vss gap beside it
set pad [gate_contact cap 17 top]
vwire li [sd_x cap 17] $cap_y1 [expr {$pad + 0.085}]
rect li [expr {[sd_x cap 17] - 0.085}] [expr {$pad - 0.085}] [gate_x cap 17] [expr {$pad + 0.085}]

# outputs leave on met2 at the right edge
foreach y [list $cap_outp $cap_outn] {
    via1 [expr {$width - 0.33}] $y
    hwire metal2 $y [expr {$width - 0.49}] $width
}

# Input pair, dummy A A B B B B A A dummy
mos_row pair n [expr {$xc - [row_length 0.25 10] / 2.0}] $pair_y0 2.0 0.25 10
set pair_bottom [expr {$in_p - 0.085}]

set order {d p p n n n n p p d}
for {set i 0} {$i < 10} {incr i} {
    set x [gate_x pair $i]
    set pad [gate_contact pair $i bottom]
    switch [lindex $order $i] {
        p {
            vwire li $x $pair_bottom $pad
            mcon $x $in_p
        }
        n {
            vwire li $x $pair_bottom $pad
            mcon $x $in_n
        }
        d {}
    }
}

hwire metal1 $in_p [expr {$xc - 2.36}] [expr {$xc + 2.0}]
hwire metal1 $in_n [expr {$xc - 2.36}] [expr {$xc + 2.0}]
foreach y [list $in_p $in_n] {
    via1 [expr {$xc - 2.2}] $y
    hwire metal2 $y 0 [expr {$xc - 2.04}]
}

# Dummy gates drop in li to a vss gap of the capacitor row, and pick up a
# p-tap block standing beside the pair on the way.
foreach {gate gap tap} [list 0 7 $tap_left 9 11 $tap_right] {
    set x [gate_x pair $gate]
    set down [sd_x cap $gap]
    set pad [expr {$pair_y0 - 0.285}]
    rect li [expr {min($x, $down) - 0.085}] $cap_y1 [expr {max($x, $down) + 0.085}] $pad
    tap_block p [expr {$tap - 0.275}] $pair_y0 [expr {$tap + 0.275}] [expr {$pair_y0 + 2.0}]
    rect li [expr {min($x, $tap) - 0.085}] [expr {$pad - 0.085}] [expr {max($x, $tap) + 0.085}] [expr {$pad + 0.085}]
    vwire li $tap [expr {$pad - 0.085}] [expr {$pair_y0 + 0.04}]
}

# vss shields around the output and input track pairs, so that outp and
# outn (and inp and inn) see the same neighbours and no input track runs
# beside an output track.
foreach y [list $shield_low $shield_mid $shield_top] {
    hwire metal1 $y 0.3 [expr {$width - 0.3}]
}
foreach gap {7 11} {
    mcon [sd_x cap $gap] $shield_low
    mcon [sd_x cap $gap] $shield_mid
}
foreach x [list $tap_left $tap_right] {
    mcon $x $shield_top
}

# pair drains and tail
foreach i {0 1 3 5 7 9 10} {
    mcon [sd_x pair $i] $pair_tail
}
foreach i {2 8} {
    mcon [sd_x pair $i] $pair_outn
}
foreach i {4 6} {
    mcon [sd_x pair $i] $pair_outp
}
hwire metal1 $pair_tail [expr {[sd_x pair 0] - 0.145}] [expr {[sd_x pair 10] + 0.145}]
hwire metal1 $pair_outn [expr {[sd_x pair 2] - 0.145}] [expr {[sd_x pair 8] + 0.145}]
hwire metal1 $pair_outp [expr {[sd_x pair 2] - 0.145}] [expr {[sd_x pair 8] + 0.145}]

via1 $xc $pair_tail
vwire metal2 $xc 0 [expr {$pair_tail + 0.16}] 0.26

# PMOS loads in the n-well
rect nwell 0.64 $well_y0 [expr {$width - 0.64}] $height
mos_row load p [expr {$xc - [row_length 0.35 18] / 2.0}] $load_y0 3.0 0.35 18
set load_bottom [expr {$gate_outp - 0.085}]

# twin | Dp Gp Gn Dn Dn Gn Gp Dp | hold, two fingers each between the ends
set order {t op op vb vb vb vb on on on on vb vb vb vb op op h}
for {set i 0} {$i < 18} {incr i} {
    set x [gate_x load $i]
    switch [lindex $order $i] {
        t {
            set pad [gate_contact load $i top]
            rect li [expr {$x - 0.165}] [expr {$pad - 0.085}] \
                [expr {[sd_x load [expr {$i + 1}]] + 0.085}] [expr {$tap_y0 + 0.05}]
            continue
        }
        h {
            set pad [gate_contact load $i bottom]
            mcon $x $pad
            rect metal1 [expr {$x - 0.17}] [expr {$pad - 0.13}] [expr {$x + 0.17}] [expr {$pad + 0.13}]
            via1 $x $pad
            set hold_b_x $x
            set hold_b_y $pad
            continue
        }
        op {set track $gate_outp}
        on {set track $gate_outn}
        vb {set track $gate_vbp}
    }
    set pad [gate_contact load $i bottom]
    vwire li $x $load_bottom $pad
    mcon $x $track
}

foreach i {1 3 5 7 9 11 13 15 17} {
    vwire li [sd_x load $i] [expr {$load_y0 + 3.0}] [expr {$tap_y0 + 0.05}]
}
foreach i {0 2 4 14 16} {
    mcon [sd_x load $i] $load_outp
}
foreach i {6 8 10 12 18} {
    mcon [sd_x load $i] $load_outn
}

set left [expr {[gate_x load 1] - 0.145}]
set right [expr {[gate_x load 16] + 0.145}]
foreach y [list $gate_vbp $gate_outp $gate_outn] {
    hwire metal1 $y $left $right
}
set left [expr {[sd_x load 0] - 0.145}]
set right [expr {[sd_x load 18] + 0.145}]
foreach y [list $load_outp $load_outn] {
    hwire metal1 $y $left $right
}

# hold_b up to the top edge on met2
vwire metal2 $hold_b_x [expr {$hold_b_y - 0.16}] $height 0.26

via1 $xc $gate_vbp
vwire metal2 $xc [expr {$gate_vbp - 0.16}] $height 0.26

# n-tap strip and vdd rail
tap_strip n 0.82 $tap_y0 [expr {$width - 0.82}] [expr {$height - 0.18}]
rail [expr {$height - 0.56}] $height 0 $width

# Output trunks, the same length on both sides
foreach {x ys} [list $trunk_outp [list $cap_outp $pair_outp $gate_outp $load_outp] \
                     $trunk_outn [list $cap_outn $pair_outn $gate_outn $load_outn]] {
    foreach y $ys {
        via1 $x $y
    }
    vwire metal2 $x [expr {$cap_outp - 0.16}] [expr {$load_outn + 0.16}] 0.26
}

# Ports
pin inp metal2 1 0 [expr {$in_p - 0.13}] 0.3 [expr {$in_p + 0.13}]
pin inn metal2 2 0 [expr {$in_n - 0.13}] 0.3 [expr {$in_n + 0.13}]
pin outp metal2 3 [expr {$width - 0.3}] [expr {$cap_outp - 0.13}] $width [expr {$cap_outp + 0.13}]
pin outn metal2 4 [expr {$width - 0.3}] [expr {$cap_outn - 0.13}] $width [expr {$cap_outn + 0.13}]
pin tail metal2 5 [expr {$xc - 0.13}] 0 [expr {$xc + 0.13}] 0.3
pin vbp metal2 6 [expr {$xc - 0.13}] [expr {$height - 0.3}] [expr {$xc + 0.13}] $height
pin hold metal2 7 [expr {$hold_x - 0.13}] 0 [expr {$hold_x + 0.13}] 0.3
pin hold_b metal2 8 [expr {$hold_b_x - 0.13}] [expr {$height - 0.3}] [expr {$hold_b_x + 0.13}] $height
pin vdd metal1 9 0 [expr {$height - 0.56}] $width $height
pin vss metal1 10 0 0 $width 0.56

# Save with a fixed timestamp so rebuilds compare equal
select clear
cellname rename (UNNAMED) delay_cell
file mkdir $layout_dir
set path [file join $layout_dir delay_cell.mag]
save $path

set handle [open $path r]
set text [read $handle]
close $handle
regsub -line {^timestamp [0-9]+$} $text {timestamp 0} text
set handle [open $path w]
puts -nonewline $handle $text
close $handle

quit -noprompt

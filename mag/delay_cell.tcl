# delay_cell layout, one stage of the differential ring, drawn to the sizes in data/size/ring4.csv
source mag/draw.tcl

proc fail {message} {
    puts stderr "delay_cell: $message"
    exit 1
}

# Order of 2n units of the two sides (p and n) along a row, in blocks of
# p n n p with the second half mirrored, so both sides share a centroid.
# For an odd n the second half also swaps the sides, which leaves the
# centroids 1/n of a unit apart, the closest that one row allows.
proc centroid_order {n} {
    set half {}
    for {set i 0} {$i < $n} {incr i} {
        lappend half [lindex {p n n p} [expr {$i % 4}]]
    }
    set second [lreverse $half]
    if {$n % 2} {
        set second [lmap side $second {expr {$side eq "p" ? "n" : "p"}}]
    }
    return [concat $half $second]
}

# Sizes
set size_file data/size/ring4.csv
if {[catch {open $size_file r} handle]} {
    fail "cannot read the sizes: $handle"
}
set lines [split [string trim [read $handle]] \n]
close $handle
if {![string match "#*" [lindex $lines 0]] || [string trim [lindex $lines 1]] ne "name,value,unit"} {
    fail "$size_file must start with a title comment and the header name,value,unit"
}
foreach line [lrange $lines 2 end] {
    set fields [split [string trim $line] ,]
    if {[llength $fields] != 3 || ![string is double -strict [lindex $fields 1]]} {
        fail "cannot read '$line' in $size_file as name,value,unit"
    }
    lassign $fields name value unit
    set size($name) $value
    set size_unit($name) $unit
}

foreach name {pair_length load_length cap_length} {
    if {![info exists size($name)]} {
        fail "$size_file has no $name"
    }
    set value $size($name)
    if {$size_unit($name) ne "um" || $value < 0.15 || abs($value * 100 - round($value * 100)) > 1e-6} {
        fail "$name is $value $size_unit($name), but must be in um, at least 0.15 and on a 0.01 um grid"
    }
}
foreach name {pair_fingers load_fingers cap_n_fingers cap_p_fingers} {
    if {![info exists size($name)]} {
        fail "$size_file has no $name"
    }
    if {![string is integer -strict $size($name)] || $size($name) < 0} {
        fail "$name is $size($name), but must be a whole number of fingers"
    }
}

# Two fingers of one device share each drain, so the pair and load counts
# must be even. The cell has no room in its n-well for pfet capacitors.
foreach name {pair_fingers load_fingers} {
    if {$size($name) < 2 || $size($name) % 2} {
        fail "$name is $size($name), but the row needs an even count of at least 2"
    }
}
if {$size(cap_p_fingers) > 0} {
    fail "cap_p_fingers is $size(cap_p_fingers), but this layout has no pfet load capacitors. Size with cap_p_fingers 0 or add a pfet capacitor row."
}
if {![info exists size(pair_well)] || $size(pair_well) != 1} {
    fail "pair_well must be 1, because this layout draws the pair in its own p-well on tail"
}

start_cell

if {[info exists env(LAYOUT_DIR)]} {
    set layout_dir $env(LAYOUT_DIR)
} else {
    set layout_dir mag
}

set cap_length $size(cap_length)
set pair_length $size(pair_length)
set load_length $size(load_length)
set cap_nf [expr {2 * $size(cap_n_fingers) + 2}]
set pair_nf [expr {2 * $size(pair_fingers) + 2}]
set load_nf [expr {4 * $size(load_fingers) + 2}]

# Butted taps in the pair row. Every n-diffusion in the isolated p-well must
# lie within 15 um of a tap contact (LU.2.1), and the blocks at the row ends
# only reach so far, so a long row gets taps in source gaps. They come in
# mirrored pairs, with one at the center for an odd count, so both sides
# keep their centroids. Contacts are kept 28 um apart at most.
set pair_taps {}
set pitch [expr {$pair_length + 0.28}]
set span [expr {[row_length $pair_length $pair_nf] + 1.15}]
for {set count 1} {1} {incr count} {
    set gaps [row_gaps $pair_length $pair_nf $pair_taps]
    set tap_x [list -0.575 {*}[lmap i $pair_taps {lindex $gaps $i}] \
                   [expr {[row_length $pair_length $pair_nf [llength $pair_taps]] + 0.575}]]
    set spacing 0
    foreach x [lrange $tap_x 1 end] previous [lrange $tap_x 0 end-1] {
        set spacing [expr {max($spacing, $x - $previous)}]
    }
    if {$spacing <= 28.0} {
        break
    }
    set pair_taps {}
    for {set j 1} {2 * $j <= $count} {incr j} {
        set gap [expr {2 * round(((-0.575 + $j * $span / ($count + 1) - 0.15) / $pitch - 1) / 2.0) + 1}]
        lappend pair_taps $gap [expr {$pair_nf - $gap}]
    }
    if {$count % 2} {
        lappend pair_taps [expr {$pair_nf / 2}]
    }
    set pair_taps [lsort -integer -unique $pair_taps]
}

# Widest row and its margin, rounded up to 0.1 um so that every row center
# stays on the grid. The pair margin holds the tap blocks, the edge of the
# isolated p-well, the deep n-well inside it and the n-well ring. The load
# margin clears the ring's n-tap column, and the capacitor margin the vss
# strap at the left edge.
set width 0
set pair_row [row_length $pair_length $pair_nf [llength $pair_taps]]
foreach {row_width margin} [list [row_length $cap_length $cap_nf] 0.75 $pair_row 3.05 \
                                [row_length $load_length $load_nf] 1.5] {
    set width [expr {max($width, $row_width + 2 * $margin)}]
}
set width [expr {ceil($width * 10 - 1e-6) / 10.0}]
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

# n-tap ring, its strip between the capacitor li and the pair's gate drops
set ring_x0 0.82
set ring_x1 1.19
set ring_y0 4.70
set ring_y1 5.06
set ring_well_y0 4.52

# outp trunk left of center, outn mirrored on the right
set trunk_outp [expr {$xc - 0.8}]
set trunk_outn [expr {$xc + 0.8}]

# vss rail and p-tap strip. The strip starts 0.13 up so that its implant,
# which grows 0.125 around the tap, stays inside the cell outline.
rail 0 0.56 0 $width
tap_strip p 0.14 0.13 [expr {$width - 0.14}] 0.50

# Capacitor row, hold | caps | twin
mos_row cap n [expr {$xc - [row_length $cap_length $cap_nf] / 2.0}] $cap_y0 2.0 $cap_length $cap_nf
set cap_top [expr {$cap_outn + 0.085}]

foreach i [list 0 $cap_nf] {
    vwire li [sd_x cap $i] $cap_y1 $cap_top
}
mcon [sd_x cap 0] $cap_outp
mcon [sd_x cap $cap_nf] $cap_outn
for {set i 1} {$i < $cap_nf} {incr i} {
    vwire li [sd_x cap $i] 0.45 $cap_y0
}

set i 1
foreach side [centroid_order $size(cap_n_fingers)] {
    set x [gate_x cap $i]
    set pad [gate_contact cap $i top]
    vwire li $x $pad $cap_top
    if {$side eq "p"} {
        mcon $x $cap_outp
    } else {
        mcon $x $cap_outn
    }
    incr i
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
set twin [expr {$cap_nf - 1}]
set pad [gate_contact cap $twin top]
vwire li [sd_x cap $twin] $cap_y1 [expr {$pad + 0.085}]
rect li [expr {[sd_x cap $twin] - 0.085}] [expr {$pad - 0.085}] [gate_x cap $twin] [expr {$pad + 0.085}]

# outputs leave on met2 at the right edge
foreach y [list $cap_outp $cap_outn] {
    via1 [expr {$width - 0.33}] $y
    hwire metal2 $y [expr {$width - 0.49}] $width
}

# Input pair, dummy | two-finger units around each drain | dummy
set pair_x0 [expr {$xc - $pair_row / 2.0}]
mos_row pair n $pair_x0 $pair_y0 2.0 $pair_length $pair_nf $pair_taps
set pair_bottom [expr {$in_p - 0.085}]
set pair_last [expr {$pair_nf - 1}]

set drain 2
foreach side [centroid_order [expr {$size(pair_fingers) / 2}]] {
    foreach i [list [expr {$drain - 1}] $drain] {
        set x [gate_x pair $i]
        set pad [gate_contact pair $i bottom]
        vwire li $x $pair_bottom $pad
        if {$side eq "p"} {
            mcon $x $in_p
        } else {
            mcon $x $in_n
        }
    }
    if {$side eq "p"} {
        mcon [sd_x pair $drain] $pair_outn
    } else {
        mcon [sd_x pair $drain] $pair_outp
    }
    incr drain 2
}

set in_via [expr {([gate_x pair 0] + [gate_x pair 1]) / 2.0}]
hwire metal1 $in_p [expr {$in_via - 0.16}] [expr {[gate_x pair [expr {$pair_last - 1}]] + 0.145}]
hwire metal1 $in_n [expr {$in_via - 0.16}] [expr {[gate_x pair [expr {$pair_last - 1}]] + 0.145}]
foreach y [list $in_p $in_n] {
    via1 $in_via $y
    hwire metal2 $y 0 [expr {$in_via + 0.16}]
}

# Dummy gates drop in li to the top vss shield, from a pad between the row
# and the p-tap block beside it. The blocks tap the isolated p-well and go
# to the tail track.
set tap_left [expr {$pair_x0 - 0.575}]
set tap_right [expr {2 * $xc - $tap_left}]
set pad [expr {$pair_y0 - 0.285}]
foreach {gate tap drop} [list 0 $tap_left [expr {$pair_x0 - 0.2}] \
                             $pair_last $tap_right [expr {2 * $xc - $pair_x0 + 0.2}]] {
    set x [gate_x pair $gate]
    gate_contact pair $gate bottom
    rect li [expr {min($x, $drop) - 0.085}] [expr {$pad - 0.085}] [expr {max($x, $drop) + 0.085}] [expr {$pad + 0.085}]
    vwire li $drop [expr {$pad - 0.085}] [expr {$shield_top + 0.085}]
    mcon $drop $shield_top

    tap_block p [expr {$tap - 0.275}] $pair_y0 [expr {$tap + 0.275}] [expr {$pair_y0 + 2.0}]
    mcon $tap $pair_tail
}

# vss shields around the output and input track pairs, so that outp and
# outn (and inp and inn) see the same neighbours and no input track runs
# beside an output track.
foreach y [list $shield_low $shield_mid $shield_top] {
    hwire metal1 $y 0.3 [expr {$width - 0.3}]
}

# The shields reach the vss rail through a strap at the left edge, because
# the outputs leave on the right.
rect metal1 0.3 0 0.6 [expr {$shield_top + 0.13}]

# pair tail and drain tracks
for {set i 1} {$i < $pair_nf} {incr i 2} {
    mcon [sd_x pair $i] $pair_tail
}
mcon [sd_x pair 0] $pair_tail
mcon [sd_x pair $pair_nf] $pair_tail
hwire metal1 $pair_tail [expr {$tap_left - 0.145}] [expr {$tap_right + 0.145}]
hwire metal1 $pair_outn [expr {[sd_x pair 2] - 0.145}] [expr {[sd_x pair [expr {$pair_nf - 2}]] + 0.145}]
hwire metal1 $pair_outp [expr {[sd_x pair 2] - 0.145}] [expr {[sd_x pair [expr {$pair_nf - 2}]] + 0.145}]

via1 $xc $pair_tail
vwire metal2 $xc 0 [expr {$pair_tail + 0.16}] 0.26

# Isolated p-well of the pair. The n-well is one piece on vdd: the load
# well above, a strip below and a column on each side, which together
# cover every edge of the deep n-well.
set pwell_x0 [expr {$tap_left - 0.405}]
set pwell_x1 [expr {2 * $xc - $pwell_x0}]
set pwell_y0 [expr {$pair_y0 - 0.34}]
set pwell_y1 $well_y0
rect dnwell [expr {$pwell_x0 - 1.03}] [expr {$pwell_y0 - 1.03}] [expr {$pwell_x1 + 1.03}] [expr {$pwell_y1 + 1.03}]
rect nwell 0.64 $ring_well_y0 [expr {$width - 0.64}] $pwell_y0
rect nwell 0.64 $pwell_y0 $pwell_x0 $pwell_y1
rect nwell $pwell_x1 $pwell_y0 [expr {$width - 0.64}] $pwell_y1

# n-tap ring, joined to the top strip in diffusion and li
tap_strip n $ring_x0 $ring_y0 [expr {$width - $ring_x0}] $ring_y1 0
foreach x [list $ring_x0 [expr {$width - $ring_x1}]] {
    tap_block n $x $ring_y1 [expr {$x + $ring_x1 - $ring_x0}] $tap_y0
    vwire li [expr {$x + ($ring_x1 - $ring_x0) / 2.0}] $ring_y0 $tap_y0
}

# PMOS loads in the n-well
rect nwell 0.64 $well_y0 [expr {$width - 0.64}] $height
mos_row load p [expr {$xc - [row_length $load_length $load_nf] / 2.0}] $load_y0 3.0 $load_length $load_nf
set load_bottom [expr {$gate_outp - 0.085}]
set load_last [expr {$load_nf - 1}]

# twin | two-finger units | hold. The units come in blocks of four with
# the outp side at the ends, in turn diodes first (Dp Dn Gn Gp) and diodes
# last (Gp Gn Dn Dp), so the diode and gated units of one side share their
# centroids with those of the other. With an odd count of blocks the first
# diodes-last block swaps its outn units (Gp Dn Gn Dp) to balance the extra
# diodes-first block.
set blocks [expr {$size(load_fingers) / 2}]
set units {}
for {set block 0} {$block < $blocks} {incr block} {
    if {$block % 2 == 0} {
        lappend units {p diode} {n diode} {n gated} {p gated}
    } elseif {$block == 1 && $blocks % 2} {
        lappend units {p gated} {n diode} {n gated} {p diode}
    } else {
        lappend units {p gated} {n gated} {n diode} {p diode}
    }
}

set drain 2
foreach unit $units {
    lassign $unit side kind
    if {$kind eq "gated"} {
        set track $gate_vbp
    } elseif {$side eq "p"} {
        set track $gate_outp
    } else {
        set track $gate_outn
    }
    foreach i [list [expr {$drain - 1}] $drain] {
        set x [gate_x load $i]
        set pad [gate_contact load $i bottom]
        vwire li $x $load_bottom $pad
        mcon $x $track
    }
    if {$side eq "p"} {
        mcon [sd_x load $drain] $load_outp
    } else {
        mcon [sd_x load $drain] $load_outn
    }
    incr drain 2
}
mcon [sd_x load 0] $load_outp
mcon [sd_x load $load_nf] $load_outn

# twin gate and its source up to the n-tap strip
set x [gate_x load 0]
set pad [gate_contact load 0 top]
rect li [expr {$x - 0.165}] [expr {$pad - 0.085}] [expr {[sd_x load 1] + 0.085}] [expr {$tap_y0 + 0.05}]

# hold_b gate up to met2, which runs to the top edge
set hold_b_x [gate_x load $load_last]
set hold_b_y [gate_contact load $load_last bottom]
mcon $hold_b_x $hold_b_y
rect metal1 [expr {$hold_b_x - 0.17}] [expr {$hold_b_y - 0.13}] [expr {$hold_b_x + 0.17}] [expr {$hold_b_y + 0.13}]
via1 $hold_b_x $hold_b_y
vwire metal2 $hold_b_x [expr {$hold_b_y - 0.16}] $height 0.26

# sources up to the n-tap strip
for {set i 1} {$i < $load_nf} {incr i 2} {
    vwire li [sd_x load $i] [expr {$load_y0 + 3.0}] [expr {$tap_y0 + 0.05}]
}

set left [expr {[gate_x load 1] - 0.145}]
set right [expr {[gate_x load [expr {$load_last - 1}]] + 0.145}]
foreach y [list $gate_vbp $gate_outp $gate_outn] {
    hwire metal1 $y $left $right
}
set left [expr {[sd_x load 0] - 0.145}]
set right [expr {[sd_x load $load_nf] + 0.145}]
foreach y [list $load_outp $load_outn] {
    hwire metal1 $y $left $right
}

# vbp up to the top edge on met2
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

package ifneeded andelay::spice 0.1 [list source [file join $dir spice.tcl]]
package ifneeded andelay::ring 0.1 [list source [file join $dir ring.tcl]]
package ifneeded andelay::check 0.1 [list source [file join $dir check.tcl]]

# Celdra package index

package ifneeded celdra 0.1 [list apply {{dir} {
    source [file join $dir netlist.tcl]
    source [file join $dir cmfb.tcl]
}} $dir]

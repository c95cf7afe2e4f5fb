# Celdra package index

package ifneeded celdra 0.1 [list apply {{dir} {
    foreach name {netlist spice cmfb corners tables sweep mismatch plot crossings} {
        source [file join $dir $name.tcl]
    }
}} $dir]

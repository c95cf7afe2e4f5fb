# Celdra package index

package ifneeded celdra 0.1 [list apply {{dir} {
    foreach name {netlist spice opcheck cmfb corners tables sweep mismatch plot crossings size} {
        source [file join $dir $name.tcl]
    }
}} $dir]

# Celdra package index

package ifneeded celdra 0.1 [list apply {{dir} {
    foreach name {netlist spice linear opcheck compare cmfb cmtransfer corners tables sweep mismatch plot crossings size response jump} {
        source [file join $dir $name.tcl]
    }
}} $dir]

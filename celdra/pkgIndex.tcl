# Celdra package index

package ifneeded celdra 0.1 [list source [file join $dir netlist.tcl]]

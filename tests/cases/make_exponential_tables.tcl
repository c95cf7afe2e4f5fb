#!/usr/bin/env tclsh
# Exponential gm/ID tables for the sizing tests

# Every device follows ID = W I0 exp(VGS / s) with no dependence on L, VDS
# or VSB, so that a mirror copies its width ratio exactly and a translinear
# loop gives Iq Iab = Istack^2 (Wout Wab) / (Wstack1 Wstack2).

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path $root
package require celdra 0.1

if {[llength $argv] != 1} {
    puts stderr "usage: make_exponential_tables.tcl FOLDER"
    exit 1
}
set folder [file normalize [lindex $argv 0]]

# Law and constant columns
# The PMOS carries a tenth of the NMOS current at the same VGS, which keeps
# Msrc out of triode at 1.32 V.
set i0 {sg13_lv_nmos 1e-3 sg13_lv_pmos 1e-4}
set slope 0.07
set vdsat 0.1

set vgs {}
for {set i 0} {$i < 54} {incr i} {
    lappend vgs [format %.3f [expr {0.025 * $i}]]
}
set grid [dict create l {1e-07 1e-05} vsb {0 0.6} vds {0.05 1.32} vgs $vgs]

# Write one table a device and finger width, all alike
foreach device {sg13_lv_nmos sg13_lv_pmos} {
    foreach width $::celdra::tables::widths {
        set rows {}
        foreach l [dict get $grid l] {
            foreach vsb [dict get $grid vsb] {
                foreach vds [dict get $grid vds] {
                    foreach v [dict get $grid vgs] {
                        set idw [expr {[dict get $i0 $device] * exp($v / $slope)}]
                        lappend rows [list $l $v $vds $vsb $idw [expr {1.0 / $slope}] 0.01 0.005 \
                            1e-9 1e-10 2e-10 0.3 $vdsat [expr {4e-24 * $idw}] [expr {1e-18 * $idw}]]
                    }
                }
            }
        }
        set header [dict create generator "tests/cases/make_exponential_tables.tcl, exponential tables for the sizing tests" \
            device $device corner tt process tt temp 27 vdd 1.32 ngspice ngspice-45 kit ihp-sg13g2 width $width fingers 1]
        puts "wrote [::celdra::tables::write [::celdra::tables::path $device tt $folder $width] $header $grid $rows]"
    }
}

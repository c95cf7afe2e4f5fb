#!/usr/bin/env tclsh
# Synthetic gm/ID tables for the lookup tests

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path $root
package require celdra 0.1

# Write into the folder given, or beside this script
set folder [file join $here tables]
if {[llength $argv] == 1} {
    set folder [file normalize [lindex $argv 0]]
}
set generator "tests/cases/make_tables.tcl, a synthetic table for the lookup tests"
set grid {
    l   {1e-06 4e-06}
    vsb {0 0.4}
    vds {0.2 0.6}
    vgs {0.2 0.4 0.6 0.8}
}

# Build the rows from simple functions of the grid point
# id_w grows tenfold every 0.2 V, so it is exact under log interpolation.
# gm_id falls linearly with VGS, except that at VSB 0.4 and L 1 um its
# first row is lowered, so that the peak lies on the second row there.
proc rows {grid} {
    set rows {}
    foreach l [dict get $grid l] {
        set lum [expr {$l * 1e6}]
        foreach vsb [dict get $grid vsb] {
            foreach vds [dict get $grid vds] {
                foreach vgs [dict get $grid vgs] {
                    set id_w [expr {(1 + $vds) * (1 + $vsb) * $lum * 10 ** (5 * $vgs - 3)}]
                    set gm_id [expr {24 - 20 * $vgs + 2 * $vds + $vsb + $lum}]
                    if {$vsb == 0.4 && $lum == 1 && $vgs == 0.2} {
                        set gm_id [expr {$gm_id - 8}]
                    }
                    set gds_id [expr {0.1 * $lum + $vds + $vsb + $vgs}]
                    set gmb_id [expr {$gm_id / 5.0}]
                    set cgg_w [expr {1e-9 * (1 + $lum + $vgs)}]
                    set cgd_w [expr {1e-10 * (1 + $vds)}]
                    set cdd_w [expr {2e-10 * (1 + $vsb)}]
                    set vth [expr {0.3 + 0.1 * $vsb - 0.01 * $vds}]
                    set vdsat [expr {0.1 + 0.5 * $vgs}]
                    set sid_w [expr {4e-24 * $id_w}]
                    set sfl_w [expr {1e-18 * $id_w}]
                    lappend rows [list $l $vgs $vds $vsb $id_w $gm_id $gds_id $gmb_id \
                        $cgg_w $cgd_w $cdd_w $vth $vdsat $sid_w $sfl_w]
                }
            }
        }
    }
    return $rows
}

# Write the good table
set header [dict create generator $generator device sg13_lv_nmos corner tt \
    process tt temp 27 vdd 1.2 ngspice ngspice-45 kit ihp-sg13g2 width 2e-06 fingers 1]
set good [::celdra::tables::write [file join $folder sg13_lv_nmos_tt.txt] $header $grid [rows $grid]]
puts "wrote $good"

# Write garbled copies of it, each under a corner name of its own
proc garble {good corner script} {
    set channel [open $good r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set lines [apply [list lines $script] $lines]
    set path [file join [file dirname $good] sg13_lv_nmos_$corner.txt]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    puts "wrote $path"
}

# Drop the last column from the header and every row
garble $good no_column {
    set result {}
    foreach line $lines {
        if {[string match "# columns *" $line] || [string match "# units *" $line] || [string index $line 0] ne "#"} {
            set line [join [lrange [split $line] 0 end-1]]
        }
        lappend result $line
    }
    return $result
}

# Put a word in place of a number on the 20th row
garble $good not_number {
    set index [expr {[lsearch -not -glob $lines "#*"] + 19}]
    set words [split [lindex $lines $index]]
    lset words 5 abc
    return [lreplace $lines $index $index [join $words]]
}

# Cut the last five rows
garble $good truncated {
    return [lrange $lines 0 end-5]
}

# Swap two rows, so that their VGS no longer follows the grid
garble $good swapped {
    set index [expr {[lsearch -not -glob $lines "#*"] + 2}]
    set a [lindex $lines $index]
    set b [lindex $lines $index+1]
    return [lreplace $lines $index $index+1 $b $a]
}

# Drop the grid line of VSB
garble $good no_grid {
    return [lsearch -all -inline -not -glob $lines "# grid vsb *"]
}

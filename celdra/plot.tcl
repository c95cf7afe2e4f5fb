# Celdra gm/ID plots

package provide celdra 0.1

namespace eval ::celdra::plot {

    # Lengths and bias of the plotted curves
    variable lengths {1.3e-07 1e-06 1e-05}
    variable vds 0.6
    variable vsb 0

    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Plot gm/ID against ID/W at every corner, one panel for each length.
# Options: -tables DIR, -out DIR, -corners NAMES, -limits FILE.
# Returns the written PNG files.
proc ::celdra::plot::run {args} {
    variable root
    variable lengths
    variable vds
    variable vsb

    set options [dict create \
        -tables [file join $root build tables] \
        -out [file join $root build plots] \
        -corners {} \
        -limits [file join $root signoff opamp1.limits.toml]]
    set options [::celdra::options $options $args]
    dict with options {}
    set gnuplot [auto_execok gnuplot]
    if {$gnuplot eq ""} {
        Fail "gnuplot is not on PATH"
    }
    set corners ${-corners}
    if {[llength $corners] == 0} {
        set corners [::celdra::corners::transistor [::celdra::corners::read ${-limits}]]
    }
    file mkdir ${-out}

    set written {}
    foreach device $::celdra::sweep::devices {

        # Write one data file for each corner and length
        set panels {}
        set index 0
        foreach l $lengths {
            set curves {}
            foreach corner $corners {
                set table [::celdra::tables::load $device $corner ${-tables}]
                set grid [dict get $table grid]
                set il [Index [dict get $grid l] $l L]
                set isb [Index [dict get $grid vsb] $vsb VSB]
                set ids [Index [dict get $grid vds] $vds VDS]
                set data [file join ${-out} ${device}_${corner}_$index.dat]
                set channel [open $data w]
                puts $channel "# id_w gm_id of $device at $corner, L $l, VDS $vds, VSB $vsb"
                foreach row [dict get $table nodes "$il $isb $ids"] {
                    puts $channel "[lindex $row 0] [lindex $row 1]"
                }
                close $channel
                lappend curves [list $data $corner]
            }
            lappend panels [list $l $curves]
            incr index
        }

        # Write and run the gnuplot script
        set png [file join ${-out} gmid_$device.png]
        set script [file join ${-out} gmid_$device.gp]
        set channel [open $script w]
        puts $channel "# celdra plot of gm/ID against ID/W for $device; generated"
        puts $channel "set terminal pngcairo size 1500,520 font 'sans,11'"
        puts $channel "set output '[file tail $png]'"
        puts $channel "set multiplot layout 1,[llength $panels] title '$device, gm/ID against ID/W at VDS = $vds V, VSB = $vsb V' noenhanced"
        puts $channel "set logscale x"
        puts $channel "set format x '10^{%T}'"
        puts $channel "set xlabel 'ID/W (A/m, the same as uA/um)'"
        puts $channel "set ylabel 'gm/ID (1/V)'"
        puts $channel "set grid"
        puts $channel "set key top right"
        puts $channel "set yrange \[0:*\]"
        foreach panel $panels {
            lassign $panel l curves
            puts $channel "set title 'L = [format %g [expr {$l * 1e6}]] um'"
            set parts {}
            foreach curve $curves {
                lassign $curve data corner
                lappend parts "'[file tail $data]' using 1:2 with lines linewidth 2 title '$corner' noenhanced"
            }
            puts $channel "plot [join $parts {, }]"
        }
        puts $channel "unset multiplot"
        close $channel
        file delete -force $png
        set here [pwd]
        cd ${-out}
        set code [catch {exec {*}$gnuplot [file tail $script] 2>@1} message]
        cd $here
        if {$code} {
            Fail "gnuplot failed on $script: $message"
        }
        if {![file isfile $png] || [file size $png] == 0} {
            Fail "gnuplot wrote no $png"
        }
        puts stderr "celdra plot: wrote $png"
        lappend written $png
    }
    return $written
}

proc ::celdra::plot::Index {values value name} {
    set position 0
    foreach candidate $values {
        if {abs($candidate - $value) <= 1e-9 * max(abs($value), 1e-12)} {
            return $position
        }
        incr position
    }
    Fail "$name $value is not on the table's grid"
}

proc ::celdra::plot::Fail {message} {
    return -code error -level 2 -errorcode {CELDRA PLOT} $message
}

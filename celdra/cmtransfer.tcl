# Celdra common-mode transfer check

package provide celdra 0.1

namespace eval ::celdra::cmtransfer {

    # Accepted distance of each crossing from the servo's vf, in mV
    variable limit_mv 5

    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Benches and the figures read from each
    variable benches {
        op         {file benches/op.sp figures servo_vf_v}
        cmtransfer {file benches/cmtransfer.sp figures {vf_up_v vf_down_v vf_gap_mv}}
    }

    # Fine sweeps of the cmtransfer bench, each named by the crossing it measures
    variable sweeps {up vf_up_v down vf_down_v}

    # Half width of the figure's close-up around the upward crossing, in mV
    variable closeup_mv 0.5
}

# Public commands

# Deck of one bench at a corner, with the fine sweeps written out when data is 1
proc ::celdra::cmtransfer::deck {bench netlist setting {data 0}} {
    variable benches
    variable root
    variable sweeps

    # Check the arguments
    if {![dict exists $benches $bench]} {
        Fail "unknown bench $bench (known: [join [dict keys $benches] {, }])"
    }
    if {[catch {dict exists $setting name} named] || !$named} {
        Fail "setting has no name: $setting"
    }
    if {![file isfile $netlist] || ![file readable $netlist]} {
        Fail "$netlist: cannot read the netlist file"
    }
    if {$data ni {0 1}} {
        Fail "data must be 0 or 1, not $data"
    }
    if {$data && $bench ne "cmtransfer"} {
        Fail "only the cmtransfer bench writes its sweeps"
    }
    set file [file join $root [dict get $benches $bench file]]
    lassign [::celdra::spice::benchBody $file] body start end

    # Write each fine sweep after its crossing is measured
    if {$data} {
        foreach {direction figure} $sweeps {
            set found [lsearch -all -regexp $body "^meas dc $figure "]
            if {[llength $found] != 1} {
                Fail "$file: expected one line 'meas dc $figure ...', found [llength $found]"
            }
            set body [linsert $body [expr {[lindex $found 0] + 1}] \
                "let cm_error_mv = cm_error*1000" "wrdata cmtransfer_$direction.dat vf_v cm_error_mv"]
        }
        set body [linsert $body [expr {$start + 1}] "set wr_singlescale" "set wr_vecnames"]
    }
    set body [linsert $body [expr {$start + 1}] "set num_threads=1"]

    # Put the kit corner in front of the bench
    set lines [list "* opamp1 $bench bench of the celdra cmtransfer check at [dict get $setting name]" ""]
    lappend lines {*}[::celdra::spice::cornerHeader $setting $netlist] ""
    return "[join [concat $lines $body] \n]\n"
}

# Run one bench in its own folder and return its figures
proc ::celdra::cmtransfer::run {bench netlist setting dir {data 0}} {
    variable benches

    set text [deck $bench $netlist $setting $data]
    set folder [::celdra::spice::prepare $dir $text]
    set results [::celdra::spice::runAll [list $folder] 1]
    set outcome [dict get $results $folder]
    set log [dict get $outcome log]
    if {[dict get $outcome status] ne "ok"} {
        Fail "$bench bench at [dict get $setting name] failed: [dict get $outcome message] (log $log)"
    }
    if {[catch {parse [Contents $log] [dict get $benches $bench figures]} figures]} {
        Fail "$log: $figures"
    }
    return $figures
}

# Figures of an ngspice log, each printed once as "name = number"
proc ::celdra::cmtransfer::parse {text names} {
    if {[catch {::celdra::spice::figures $text $names} result]} {
        Fail $result
    }
    return $result
}

# Say ok when both crossings lie within the limit of the servo's vf
proc ::celdra::cmtransfer::judge {servo transfer {limit ""}} {
    variable limit_mv
    if {$limit eq ""} {
        set limit $limit_mv
    }

    # Check the arguments
    if {![::celdra::finite $limit] || $limit <= 0} {
        Fail "limit $limit mV is not a positive number"
    }
    foreach {label figures names} [list op $servo servo_vf_v cmtransfer $transfer {vf_up_v vf_down_v}] {
        if {[catch {dict size $figures}]} {
            Fail "$label figures are not a dictionary: $figures"
        }
        foreach name $names {
            if {![dict exists $figures $name]} {
                Fail "figure $name is missing"
            }
            if {![::celdra::finite [dict get $figures $name]]} {
                Fail "figure $name is [dict get $figures $name], which is not a number"
            }
        }
    }

    # Compare each crossing with the servo
    set held [dict get $servo servo_vf_v]
    set problems {}
    foreach name {vf_up_v vf_down_v} {
        set crossing [dict get $transfer $name]
        set distance [expr {1000.0 * ($crossing - $held)}]
        if {abs($distance) > $limit} {
            lappend problems [format "%s %.6g V lies %+.3f mV from servo_vf_v %.6g V, more than %s mV" \
                $name $crossing $distance $held $limit]
        }
    }
    if {[llength $problems] > 0} {
        Fail [join $problems ", and "]
    }
    return ok
}

# Rows of one written sweep as {vf_v cm_error_mv} pairs
proc ::celdra::cmtransfer::curve {file} {
    lassign [::celdra::spice::readData $file] names rows
    set columns {}
    foreach name {vf_v cm_error_mv} {
        set column [lsearch -exact $names $name]
        if {$column < 0} {
            Fail "$file: no column $name (found: [join $names {, }])"
        }
        lappend columns $column
    }
    if {[llength $rows] == 0} {
        Fail "$file: no data rows"
    }
    set points {}
    foreach row $rows {
        lappend points [list [lindex $row [lindex $columns 0]] [lindex $row [lindex $columns 1]]]
    }
    return $points
}

# Draw the transfer of both sweeps into a PNG, working in dir
proc ::celdra::cmtransfer::figure {png netlist setting dir {generator ""}} {
    variable sweeps
    variable closeup_mv

    # Find gnuplot before running ngspice
    set gnuplot [auto_execok gnuplot]
    if {$gnuplot eq ""} {
        Fail "gnuplot is not on PATH, so $png cannot be drawn"
    }
    if {$generator eq ""} {
        set generator "celdra cmtransfer figure"
    }

    # Run the bench with its sweeps written out
    set corner [dict get $setting name]
    puts "cmtransfer figure: ngspice at $corner on [::celdra::relative $netlist] ..."
    set figures [run cmtransfer $netlist $setting $dir 1]
    puts [format "cmtransfer figure: vf_up_v %.6g V, vf_down_v %.6g V, vf_gap_mv %.4g" \
        [dict get $figures vf_up_v] [dict get $figures vf_down_v] [dict get $figures vf_gap_mv]]

    # Write one plain data file a sweep
    foreach {direction figure} $sweeps {
        set points [curve [file join $dir cmtransfer_$direction.dat]]
        set channel [open [file join $dir $direction.txt] w]
        puts $channel "# generated by $generator: vf_v cm_error_mv of the $direction sweep at $corner"
        foreach point $points {
            puts $channel [join $point " "]
        }
        close $channel
        puts "cmtransfer figure: $direction sweep, [llength $points] points"
    }

    # Write and run the gnuplot script
    set centre [dict get $figures vf_up_v]
    set script [file join $dir cm_transfer.gp]
    set image [file join $dir cm_transfer.png]
    set channel [open $script w]
    puts $channel "# generated by $generator"
    puts $channel "set terminal pngcairo size 1300,500 font 'sans,11'"
    puts $channel "set output '[file tail $image]'"
    puts $channel "set multiplot layout 1,2 title 'opamp1 output common mode against a forced vf, $corner, [::celdra::relative $netlist]' noenhanced"
    puts $channel "set grid"
    puts $channel "set key top right"
    puts $channel "set ylabel 'output common mode minus vcm (mV)'"
    puts $channel "set title 'vf from 0 V to vdd'"
    puts $channel "set xlabel 'vf (V)'"
    puts $channel "set xrange \[0:[dict get $setting vdd]\]"
    puts $channel "plot 'up.txt' using 1:2 with lines linewidth 3 title 'vf swept up', 'down.txt' using 1:2 with lines linewidth 2 dashtype 2 title 'vf swept down'"
    puts $channel "set title sprintf('close-up around the upward crossing at %.4f V', $centre)"
    puts $channel "set xlabel 'vf minus the upward crossing (mV)'"
    puts $channel "set xrange \[-$closeup_mv:$closeup_mv\]"
    puts $channel "plot 'up.txt' using ((\$1 - $centre)*1000):2 with linespoints linewidth 3 pointtype 7 pointsize 0.6 title 'vf swept up', 'down.txt' using ((\$1 - $centre)*1000):2 with linespoints linewidth 2 dashtype 2 pointtype 6 title 'vf swept down'"
    puts $channel "unset multiplot"
    close $channel
    file delete -force $image
    set here [pwd]
    cd $dir
    set code [catch {exec {*}$gnuplot [file tail $script] 2>@1} message]
    cd $here
    if {$code} {
        Fail "gnuplot failed on $script: $message"
    }
    if {![file isfile $image] || [file size $image] == 0} {
        Fail "gnuplot wrote no $image"
    }
    file mkdir [file dirname $png]
    file copy -force $image $png
    puts "cmtransfer figure: wrote $png"
    return $figures
}

# Helpers

proc ::celdra::cmtransfer::Contents {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::celdra::cmtransfer::Fail {message} {
    return -code error -level 2 -errorcode {CELDRA CMTRANSFER} $message
}

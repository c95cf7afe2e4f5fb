# gm/ID tables against direct ngspice runs

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path $root
package require celdra 0.1

set work [file join $root build tests tables_direct]
set tables [file join $root build tables]
set limits [file join $root signoff opamp1.limits.toml]
set width $::celdra::sweep::width

# Grid point of every check
set point {l 1e-06 vgs 0.55 vds 0.6 vsb 0.2}

# Central-difference step in VGS, VDS and VSB
set step 0.005

# Threshold sweep in the linear region
set linearVds 0.05
set sweepStep 0.005
set sweepEnd 1.2

# Capacitance and noise runs
set acFrequency 1e6
set floorFrom 1e6

# Relative limits of the table columns
set relative {
    id_w   0.01
    gm_id  0.01
    gds_id 0.01
    gmb_id 0.02
    cgg_w  0.03
    cgd_w  0.03
    cdd_w  0.03
    sid_w  0.05
    sfl_w  0.05
}

# Largest flicker share of the white-noise floor
# The floor then overstates sid by little more than 1 %, well inside its
# 5 % limit.
set flickerShare 0.01

# Threshold limit
# The threshold extrapolated at the peak gm lies 8 mV to 44 mV above the
# model's vth in these runs. A vth that is half or double its value is at
# least 95 mV off.
set vthLimit 0.06

# Saturation voltage limit
# The model's vdsat lies 12 % to 17 % below the hand estimate
# 2 / (n gm/ID) + 2 kT/q in these runs. A factor of 2 is at least 50 % off.
set vdsatLimit 0.3

set boltzmann 1.380649e-23
set charge 1.602176634e-19

# Helpers

# Return the error message of a script, or a note that it passed
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Compare a table value with a measured one
# Returns ok, or a line that names both figures and the limit.
proc compare {column table measured limit {source ngspice}} {
    foreach {name value} [list table $table measured $measured] {
        if {![::celdra::finite $value]} {
            return "$column: the $name value $value is not a number"
        }
    }
    if {$measured == 0} {
        return "$column: the measured value is zero"
    }
    set error [expr {($table - $measured) / double($measured)}]
    if {abs($error) > $limit} {
        return [format "%s: table %.5g, %s %.5g, %+.2f %% off, past the limit of %g %%" \
            $column $table $source $measured [expr {100 * $error}] [expr {100 * $limit}]]
    }
    return ok
}

# Compare two voltages against an absolute limit
proc compareVolts {column table measured limit} {
    if {![::celdra::finite $table] || ![::celdra::finite $measured]} {
        return "$column: table $table or measured $measured is not a number"
    }
    set error [expr {$table - $measured}]
    if {abs($error) > $limit} {
        return [format "%s: table %.4f V, measured %.4f V, %+.1f mV off, past the limit of %g mV" \
            $column $table $measured [expr {1000 * $error}] [expr {1000 * $limit}]]
    }
    return ok
}

# Load a table, failing with the command that builds it when it is missing
proc loadTable {device corner {folder ""}} {
    global tables
    if {$folder eq ""} {
        set folder $tables
    }
    set path [::celdra::tables::path $device $corner $folder]
    if {![file isfile $path]} {
        error "no gm/ID table of $device at $corner ($path); run make tables to build it"
    }
    return [::celdra::tables::load $device $corner $folder]
}

# Table value at the check point, with VDS given
proc tableValue {device corner column vds {folder ""}} {
    global point tables
    if {$folder eq ""} {
        set folder $tables
    }
    set table [loadTable $device $corner $folder]
    set grid [dict get $table grid]
    foreach {name value} [list l [dict get $point l] vgs [dict get $point vgs] vds $vds vsb [dict get $point vsb]] {
        if {[gridIndex [dict get $grid $name] $value] < 0} {
            error "[dict get $table path]: $name $value is not on the grid, so the check would test the interpolation"
        }
    }
    return [::celdra::tables::lookup $device $corner [dict get $point l] $vds [dict get $point vsb] \
        vgs [dict get $point vgs] $column $folder]
}

proc gridIndex {values value} {
    set i 0
    foreach grid $values {
        if {abs($grid - $value) <= 1e-9 * max(abs($value), 1e-12)} {
            return $i
        }
        incr i
    }
    return -1
}

# Largest gm/ID of the table along VGS at the check point's L, VDS and VSB
proc peakGmId {device corner} {
    global point
    set table [loadTable $device $corner]
    set grid [dict get $table grid]
    set key {}
    foreach name {l vsb vds} {
        lappend key [gridIndex [dict get $grid $name] [dict get $point $name]]
    }
    set column [lsearch -exact [lrange [dict keys $::celdra::tables::columns] 4 end] gm_id]
    set peak 0.0
    foreach row [dict get $table nodes $key] {
        set peak [expr {max($peak, [lindex $row $column])}]
    }
    return $peak
}

# Deck

proc deck {device setting} {
    global point step linearVds sweepStep sweepEnd acFrequency width
    dict with point {}

    # Drive PMOS with negative gate and drain and a positive bulk
    set sign [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
    set lines {}
    lappend lines "* celdra tables_direct check of $device at process [dict get $setting process], [dict get $setting temp] C"
    lappend lines ".lib [file join [::celdra::spice::models] cornerMOSlv.lib] mos_[dict get $setting process]"
    lappend lines ".temp [dict get $setting temp]"
    lappend lines "vg g 0 dc [expr {$sign * $vgs}] ac 1"
    lappend lines "vd d 0 dc [expr {$sign * $vds}] ac 0"
    lappend lines "vb b 0 dc [expr {-$sign * $vsb}]"
    lappend lines "x1 d g 0 b $device w=$width l=$l ng=$::celdra::sweep::fingers"
    lappend lines "h1 out 0 vd 1"
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"

    # Tighten reltol, because the central differences subtract currents that
    # differ by well under 1 %. A tighter abstol stalls the operating point.
    lappend lines "option reltol=1e-6"

    # Operating points around the check point
    foreach {name dg dd db} [list \
            center    0      0      0 \
            vgs_up    $step  0      0 \
            vgs_down -$step  0      0 \
            vds_up    0      $step  0 \
            vds_down  0     -$step  0 \
            vsb_up    0      0      $step \
            vsb_down  0      0     -$step] {
        lappend lines "alter vg dc=[expr {$sign * ($vgs + $dg)}]"
        lappend lines "alter vd dc=[expr {$sign * ($vds + $dd)}]"
        lappend lines "alter vb dc=[expr {-$sign * ($vsb + $db)}]"
        lappend lines "op"
        lappend lines "wrdata op_$name.txt v(g) v(d) v(b) i(vd)"
    }
    lappend lines "alter vg dc=[expr {$sign * $vgs}]"
    lappend lines "alter vd dc=[expr {$sign * $vds}]"
    lappend lines "alter vb dc=[expr {-$sign * $vsb}]"

    # Drive the gate, then the drain
    lappend lines "ac lin 1 $acFrequency $acFrequency"
    lappend lines "wrdata ac_gate.txt i(vg) i(vd)"
    lappend lines "alter vg acmag=0"
    lappend lines "alter vd acmag=1"
    lappend lines "ac lin 1 $acFrequency $acFrequency"
    lappend lines "wrdata ac_drain.txt i(vg) i(vd)"
    lappend lines "alter vd acmag=0"
    lappend lines "alter vg acmag=1"

    # Noise of the drain current, which h1 turns into v(out) at 1 V/A
    # The spectral densities are the plot before the integrated noise.
    lappend lines "noise v(out) vg dec 10 1 1e9"
    lappend lines "setplot previous"
    lappend lines "wrdata noise.txt onoise_spectrum"

    # Sweep VGS in the linear region
    lappend lines "alter vd dc=[expr {$sign * $linearVds}]"
    lappend lines "dc vg 0 [expr {$sign * $sweepEnd}] [expr {$sign * $sweepStep}]"
    lappend lines "wrdata linear.txt i(vd)"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# Results

# Read a wrdata file into its column names and rows
proc readData {file} {
    if {![file isfile $file]} {
        error "$file: ngspice wrote no data"
    }
    set channel [open $file r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "$file: [llength $values] values under [llength $names] names"
        }
        foreach value $values {
            if {![::celdra::finite $value]} {
                error "$file: $value is not a number"
            }
        }
        lappend rows $values
    }
    if {[llength $rows] == 0} {
        error "$file: no data rows"
    }
    return [list $names $rows]
}

# Drain current magnitude of one operating point
proc drainCurrent {dir name sign} {
    lassign [readData [file join $dir op_$name.txt]] names rows
    set column [lsearch -exact $names i(vd)]
    if {$column < 0} {
        error "$dir: op_$name.txt has no drain current"
    }
    set value [lindex $rows 0 $column]
    set current [expr {-$sign * $value}]
    if {$current <= 0} {
        error "$dir: the drain current at $name flows the wrong way ($value A)"
    }
    return $current
}

# Measured figures of one finished run
proc measure {dir device setting} {
    global step linearVds acFrequency floorFrom width boltzmann charge
    set sign [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
    set figures [dict create]

    # Currents and central differences
    foreach name {center vgs_up vgs_down vds_up vds_down vsb_up vsb_down} {
        set current($name) [drainCurrent $dir $name $sign]
    }
    set id $current(center)
    dict set figures id_w [expr {$id / $width}]
    dict set figures gm_id [expr {($current(vgs_up) - $current(vgs_down)) / (2 * $step * $id)}]
    dict set figures gds_id [expr {($current(vds_up) - $current(vds_down)) / (2 * $step * $id)}]
    dict set figures gmb_id [expr {($current(vsb_down) - $current(vsb_up)) / (2 * $step * $id)}]

    # Capacitances from the imaginary parts
    # ngspice counts a source current into its + terminal, which is out of
    # the device, so the gate and drain currents change sign.
    set omega [expr {2 * acos(-1) * $acFrequency}]
    lassign [readData [file join $dir ac_gate.txt]] names rows
    lassign [lindex $rows 0] - - gateImag - -
    dict set figures cgg_w [expr {-$gateImag / $omega / $width}]
    lassign [readData [file join $dir ac_drain.txt]] names rows
    lassign [lindex $rows 0] - - gateImag - drainImag
    dict set figures cgd_w [expr {$gateImag / $omega / $width}]
    dict set figures cdd_w [expr {-$drainImag / $omega / $width}]

    # Take the white floor as the least density above 1 MHz
    # Flicker noise dominates below the floor, and the density rises again
    # towards 1 GHz.
    lassign [readData [file join $dir noise.txt]] names rows
    set spectrum {}
    foreach row $rows {
        lappend spectrum [lindex $row 0] [expr {[lindex $row 1] ** 2}]
    }
    set floor ""
    foreach {frequency density} $spectrum {
        if {$frequency >= $floorFrom && ($floor eq "" || $density < $floor)} {
            set floor $density
            set floorFrequency $frequency
        }
    }
    if {$floor eq ""} {
        error "$dir: the noise run has no point above $floorFrom Hz"
    }
    set low [densityAt $spectrum 1.0]
    set decade [densityAt $spectrum 10.0]
    if {$decade <= $floor} {
        error "$dir: the noise density at 10 Hz is not above the floor, so there is no flicker noise to measure"
    }
    dict set figures sid_w [expr {$floor / $width}]
    dict set figures sfl_w [expr {($low - $floor) / $width}]

    # Extrapolate the flicker tail from 1 Hz and 10 Hz to the floor
    set exponent [expr {log10(($low - $floor) / ($decade - $floor))}]
    dict set figures floor_frequency $floorFrequency
    dict set figures flicker_exponent $exponent
    dict set figures flicker_share [expr {($low - $floor) / $floorFrequency ** $exponent / $floor}]

    # Extrapolate the threshold from the largest gm in the linear region
    lassign [readData [file join $dir linear.txt]] names rows
    set vgs {}
    set ids {}
    foreach row $rows {
        lappend vgs [expr {abs([lindex $row 0])}]
        lappend ids [expr {-$sign * [lindex $row 1]}]
    }
    set best -1
    set gmBest 0.0
    for {set i 1} {$i < [llength $vgs] - 1} {incr i} {
        set gm [expr {([lindex $ids $i+1] - [lindex $ids $i-1]) / ([lindex $vgs $i+1] - [lindex $vgs $i-1])}]
        if {$gm > $gmBest} {
            set gmBest $gm
            set best $i
        }
    }
    if {$best < 2 || $best > [llength $vgs] - 3} {
        error "$dir: gm of the linear sweep peaks at the sweep's edge, VGS [lindex $vgs $best] V"
    }
    dict set figures vth [expr {[lindex $vgs $best] - [lindex $ids $best] / $gmBest - $linearVds / 2}]
    dict set figures phit [expr {$boltzmann * ([dict get $setting temp] + 273.15) / $charge}]
    return $figures
}

# Density of the spectrum point at a frequency
proc densityAt {spectrum frequency} {
    foreach {f density} $spectrum {
        if {abs(log($f / $frequency)) < 1e-6} {
            return $density
        }
    }
    error "the noise run has no point at $frequency Hz"
}

# Table against measurement for every column of one table
# Returns a dict column -> {table measured error unit limit verdict}.
proc evaluate {device corner setting figures} {
    global point relative vthLimit vdsatLimit flickerShare width linearVds

    # Check that the table was made at this corner and width
    set header [dict get [loadTable $device $corner] header]
    if {[dict get $header process] ne [dict get $setting process]
            || [dict get $header temp] != [dict get $setting temp]
            || [dict get $header width] != $width} {
        error "the table of $device at $corner is of process [dict get $header process], [dict get $header temp] C,\
            width [dict get $header width] m, the check needs [dict get $setting process], [dict get $setting temp] C,\
            $width m; run make tables to rebuild it"
    }

    set rows [dict create]
    dict for {column limit} $relative {
        set table [tableValue $device $corner $column [dict get $point vds]]
        set measured [dict get $figures $column]
        set verdict [compare $column $table $measured $limit]
        dict set rows $column [list $table $measured [expr {100 * ($table - $measured) / $measured}] % [expr {100 * $limit}] $verdict]
    }

    # Refuse a floor that still holds flicker noise
    set share [dict get $figures flicker_share]
    if {$share > $flickerShare} {
        set message [format "sid_w: the flicker tail is %.2f %% of the noise floor at %.3g Hz, more than %g %%, so the floor is not white" \
            [expr {100 * $share}] [dict get $figures floor_frequency] [expr {100 * $flickerShare}]]
        dict set rows sid_w [lreplace [dict get $rows sid_w] end end $message]
    }

    # Threshold in the linear region
    set table [tableValue $device $corner vth $linearVds]
    set measured [dict get $figures vth]
    dict set rows vth [list $table $measured [expr {1000 * ($table - $measured)}] mV [expr {1000 * $vthLimit}] \
        [compareVolts vth $table $measured $vthLimit]]

    # Estimate the saturation voltage as 2 / (n gm/ID) + 2 kT/q, n from the weak-inversion gm/ID
    set phit [dict get $figures phit]
    set n [expr {1.0 / ($phit * [peakGmId $device $corner])}]
    set hand [expr {2.0 / ($n * [dict get $figures gm_id]) + 2 * $phit}]
    set table [tableValue $device $corner vdsat [dict get $point vds]]
    dict set rows vdsat [list $table $hand [expr {100 * ($table - $hand) / $hand}] % [expr {100 * $vdsatLimit}] \
        [compare vdsat $table $hand $vdsatLimit "hand estimate"]]
    return $rows
}

# Print the figures of one table
proc report {device corner rows figures} {
    set sources {vth "linear extrapolation at VDS 50 mV" vdsat "hand estimate"}
    puts "  $device at $corner"
    puts [format "    %-7s %12s %12s %11s %8s  %s" column table measured error limit verdict]
    dict for {column row} $rows {
        lassign $row table measured error unit limit verdict
        set source [expr {[dict exists $sources $column] ? "([dict get $sources $column])" : ""}]
        puts [format "    %-7s %12.5g %12.5g %+8.3f %-2s %5g %-2s %-4s %s" $column $table $measured $error $unit $limit $unit \
            [expr {$verdict eq "ok" ? "ok" : "MISS"}] $source]
    }
    puts [format "    noise floor at %.3g Hz, flicker tail %.2f %% of it, flicker exponent %.3f" \
        [dict get $figures floor_frequency] [expr {100 * [dict get $figures flicker_share]}] [dict get $figures flicker_exponent]]
}

# Check of the comparison itself

puts "tables direct: comparison"

test tables-direct-compare-inside {a value 0.9 % off passes the 1 % limit} -body {
    compare gm_id 10.09 10.0 0.01
} -result ok

test tables-direct-compare-past {a value 1.5 % off misses the 1 % limit} -body {
    compare gm_id 10.15 10.0 0.01
} -result {gm_id: table 10.15, ngspice 10, +1.50 % off, past the limit of 1 %}

test tables-direct-compare-just-past {a value 1.01 % low misses the 1 % limit} -body {
    compare id_w 9.899 10.0 0.01
} -result {id_w: table 9.899, ngspice 10, -1.01 % off, past the limit of 1 %}

test tables-direct-compare-not-number {a table value that is not a number misses} -body {
    compare gds_id nan 0.2 0.01
} -result {gds_id: the table value nan is not a number}

test tables-direct-compare-volts {a threshold 59 mV off passes and 61 mV off misses the 60 mV limit} -body {
    list [compareVolts vth 0.35 0.291 0.06] [compareVolts vth 0.35 0.289 0.06]
} -result {ok {vth: table 0.3500 V, measured 0.2890 V, +61.0 mV off, past the limit of 60 mV}}

test tables-direct-missing-table {a missing table fails and names make tables} -body {
    set empty [file join $work empty]
    file mkdir $empty
    failure {tableValue sg13_lv_nmos tt gm_id 0.6 $empty}
} -match glob -result {no gm/ID table of sg13_lv_nmos at tt (*); run make tables to build it}

# Runs

puts "tables direct: corners"

set corners {}
set names {}
test tables-direct-corners {the limits file and the crossings give the eight table corners} -body {
    set corners [::celdra::corners::read $limits]
    set names [::celdra::corners::transistor $corners]
} -result {tt ss_hot ff_cold ss_cold_low ff_hot_low ss_passives_bcs_room ff_passives_wcs_room tt_hot}

test tables-direct-present {every table is built} -body {
    set missing {}
    foreach device $::celdra::sweep::devices {
        foreach corner $names {
            if {![file isfile [::celdra::tables::path $device $corner $tables]]} {
                lappend missing ${device}_$corner
            }
        }
    }
    if {[llength $missing]} {
        error "no gm/ID table for [join $missing {, }] in $tables; run make tables to build them"
    }
    llength $missing
} -result 0

puts "tables direct: ngspice runs"

set runs [dict create]
set results [dict create]
test tables-direct-runs {every ngspice run of the checks finishes} -body {
    file delete -force $work
    foreach device $::celdra::sweep::devices {
        foreach corner $names {
            set dir [::celdra::spice::prepare [file join $work ${device}_$corner] \
                [deck $device [dict get $corners $corner]]]
            dict set runs $dir [list $device $corner]
        }
    }
    set jobs [exec nproc]
    set jobs [expr {min($jobs, 8)}]
    puts "  [dict size $runs] runs, $jobs at a time"
    set started [clock milliseconds]
    set results [::celdra::spice::runAll [dict keys $runs] $jobs "" {apply {{line} {
        if {[string match failed* $line]} {
            puts "  $line"
        }
    }}}]
    puts [format "  ngspice took %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    set failed {}
    dict for {dir result} $results {
        if {[dict get $result status] ne "ok"} {
            lappend failed "[file tail $dir]: [dict get $result message] (log [dict get $result log])"
        }
    }
    join $failed \n
} -result {}

# Checks

set columns [concat [dict keys $relative] vth vdsat]
foreach corner $names {
    puts "tables direct: corner $corner"
    foreach device $::celdra::sweep::devices {
        set key ${device}_$corner
        set dir [file join [file normalize $work] $key]

        # Measure and compare once for each table
        test tables-direct-$key-figures "$device at $corner: the run gives every figure" -body {
            unset -nocomplain evaluated($key) problem($key)
            if {![dict exists $results $dir] || [dict get $results $dir status] ne "ok"} {
                set problem($key) "the ngspice run of $device at $corner did not finish, see tables-direct-runs"
                error $problem($key)
            }
            if {[catch {
                set figures [measure $dir $device [dict get $corners $corner]]
                set evaluated($key) [evaluate $device $corner [dict get $corners $corner] $figures]
            } message]} {
                set problem($key) $message
                error $message
            }
            report $device $corner $evaluated($key) $figures
            lsort [dict keys $evaluated($key)]
        } -result [lsort $columns]

        foreach column $columns {
            test tables-direct-$key-$column "$device at $corner: the table's $column passes its check" -body {
                if {![info exists evaluated($key)]} {
                    error "no figures of $device at $corner: $problem($key)"
                }
                lindex [dict get $evaluated($key) $column] end
            } -result ok
        }
    }
}

cleanupTests

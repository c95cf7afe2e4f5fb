# Celdra Pelgrom coefficients

package provide celdra 0.1

namespace eval ::celdra::mismatch {

    # Monte Carlo size and seed, fixed
    variable samples 1000
    variable seed 20261

    # Square devices of two areas, W = L in metres
    variable sides {1e-06 4e-06}

    # Bias: two gate voltages at a small drain voltage, one near threshold
    # and one in strong inversion, whose gm/ID differ by about ten times
    variable vds 0.05
    variable vgs {0.25 0.9}

    variable devices {sg13_lv_nmos sg13_lv_pmos}

    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Deck of one device type: every sample of both areas in one circuit, where
# the kit's mismatch section gives each instance its own draw
proc ::celdra::mismatch::deck {device {kit ""}} {
    variable samples
    variable seed
    variable sides
    variable vds
    variable vgs

    if {$device ni $::celdra::mismatch::devices} {
        Fail "unknown device $device (known: [join $::celdra::mismatch::devices {, }])"
    }
    set sign [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
    set models [::celdra::spice::models $kit]
    lassign $vgs low high

    set lines {}
    lappend lines "* celdra mismatch of $device"
    lappend lines ".option seed=$seed"
    lappend lines ".lib [file join $models cornerMOSlv.lib] mos_tt_mismatch"
    lappend lines ".temp 27"
    lappend lines "vg g 0 [expr {$sign * $low}]"
    lappend lines "vd d 0 [expr {$sign * $vds}]"
    set saves {}
    set area 0
    foreach side $sides {
        incr area
        for {set i 1} {$i <= $samples} {incr i} {
            lappend lines "xa${area}s$i d g 0 0 $device w=$side l=$side ng=1"
            lappend saves "@n.xa${area}s$i.n$device\[ids\]" "@n.xa${area}s$i.n$device\[gm\]"
        }
    }
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    # Save in short lines, because ngspice drops an overlong one
    for {set i 0} {$i < [llength $saves]} {incr i 40} {
        lappend lines "save [join [lrange $saves $i [expr {$i + 39}]]]"
    }
    lappend lines "dc vg [expr {$sign * $low}] [expr {$sign * $high}] [expr {$sign * ($high - $low)}]"
    lappend lines "wrdata samples.txt all"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# Samples of a finished run: dict area -> {ids {low high} gm {low high}} lists
proc ::celdra::mismatch::readSamples {file} {
    variable samples
    variable sides
    variable vgs

    if {![file isfile $file]} {
        Fail "$file: ngspice wrote no samples"
    }
    lassign [::celdra::spice::readData $file] names rows
    if {[llength $rows] != 2} {
        Fail "$file: [llength $rows] bias points, expected 2"
    }
    foreach row $rows want $vgs number {2 3} {
        if {abs(abs([lindex $row 0]) - $want) > 1e-6} {
            Fail "$file:$number: VGS [lindex $row 0] where the bias is $want"
        }
    }

    # Map each sample's ids and gm to their columns
    set found [dict create]
    set column 0
    foreach name $names {
        if {[regexp {^@n\.xa(\d+)s(\d+)\.n\w+\[(ids|gm)\]$} $name -> area sample variable]} {
            dict set found $area $sample $variable $column
        }
        incr column
    }

    # Gather both biases of every sample, area by area
    lassign $rows low high
    set result [dict create]
    for {set area 1} {$area <= [llength $sides]} {incr area} {
        set lists [dict create ids,0 {} ids,1 {} gm,0 {} gm,1 {}]
        for {set i 1} {$i <= $samples} {incr i} {
            foreach variable {ids gm} {
                if {![dict exists $found $area $i $variable]} {
                    Fail "$file: no column for $variable of sample $i of area $area"
                }
                set position [dict get $found $area $i $variable]
                dict lappend lists $variable,0 [lindex $low $position]
                dict lappend lists $variable,1 [lindex $high $position]
            }
        }
        dict set result $area [dict create \
            ids [list [dict get $lists ids,0] [dict get $lists ids,1]] \
            gm [list [dict get $lists gm,0] [dict get $lists gm,1]]]
    }
    return $result
}

# Threshold and current-factor deviations of each sample.
# At two biases the relative current deviation is d(beta)/beta - (gm/ID) dVT,
# so two biases with unequal gm/ID separate the two. Returns
# {dvt_list dbeta_list} in V and as fractions.
proc ::celdra::mismatch::separate {ids gm} {
    lassign $ids low high
    lassign $gm gmLow gmHigh
    if {[llength $low] < 4 || [llength $low] != [llength $high]} {
        Fail "too few or unequal samples ([llength $low], [llength $high])"
    }
    set meanLow [Mean $low]
    set meanHigh [Mean $high]
    if {$meanLow <= 0 || $meanHigh <= 0} {
        Fail "mean drain current is not positive ($meanLow, $meanHigh)"
    }
    set ratioLow [expr {[Mean $gmLow] / $meanLow}]
    set ratioHigh [expr {[Mean $gmHigh] / $meanHigh}]
    if {$ratioLow - $ratioHigh < 1} {
        Fail "gm/ID at the two biases, $ratioLow and $ratioHigh per V, is too close to separate threshold and current factor"
    }
    set dvt {}
    set dbeta {}
    foreach a $low b $high {
        set ra [expr {$a / $meanLow - 1.0}]
        set rb [expr {$b / $meanHigh - 1.0}]
        set shift [expr {($rb - $ra) / ($ratioLow - $ratioHigh)}]
        lappend dvt $shift
        lappend dbeta [expr {$ra + $ratioLow * $shift}]
    }
    return [list $dvt $dbeta]
}

# Pelgrom coefficients from the deviations at each area.
# areas is a list of {area_um2 dvt dbeta}. The single-device coefficient is
# the root mean square of sigma * sqrt(area) over the areas; the pair
# coefficient comes from the differences of consecutive samples.
proc ::celdra::mismatch::coefficients {areas} {
    if {[llength $areas] < 1} {
        Fail "no areas"
    }
    set rows {}
    set sums {0.0 0.0 0.0 0.0}
    foreach entry $areas {
        lassign $entry area dvt dbeta
        if {![::celdra::finite $area] || $area <= 0} {
            Fail "area $area is not a positive number"
        }
        set root [expr {sqrt($area)}]
        set values [list \
            [expr {[Sigma $dvt] * $root}] \
            [expr {[Sigma $dbeta] * $root}] \
            [expr {[Sigma [Pairs $dvt]] * $root}] \
            [expr {[Sigma [Pairs $dbeta]] * $root}]]
        lappend rows [list $area [Sigma $dvt] [Sigma $dbeta] {*}$values]
        set next {}
        foreach sum $sums value $values {
            lappend next [expr {$sum + $value * $value}]
        }
        set sums $next
    }
    set result {}
    foreach sum $sums {
        lappend result [expr {sqrt($sum / [llength $areas])}]
    }
    return [list $result $rows]
}

# Whole run: returns the written file
# Options: -out FILE, -work DIR, -kit NAME, -jobs N
proc ::celdra::mismatch::run {args} {
    variable root
    variable devices
    variable samples
    variable seed
    variable sides
    variable vds
    variable vgs

    set options [dict create \
        -out [file join $root build tables pelgrom.txt] \
        -work [file join $root build mismatch] \
        -kit ihp-sg13g2 \
        -jobs [::celdra::spice::cores]]
    set options [::celdra::options $options $args]
    dict with options {}
    set version [::celdra::spice::version]

    # One run folder for each device type
    set runs [dict create]
    foreach device $devices {
        set dir [::celdra::spice::prepare [file join ${-work} $device] [deck $device ${-kit}]]
        dict set runs $dir $device
    }
    set results [::celdra::spice::runAll [dict keys $runs] ${-jobs} ${-kit} ::celdra::mismatch::Progress]

    set failures {}
    set lines {}
    dict for {dir device} $runs {
        set result [dict get $results $dir]
        if {[dict get $result status] ne "ok"} {
            lappend failures "$device: [dict get $result message] (log [dict get $result log])"
            continue
        }
        if {[catch {
            set data [readSamples [file join $dir samples.txt]]
            set areas {}
            set area 0
            foreach side $sides {
                incr area
                set deviations [separate [dict get $data $area ids] [dict get $data $area gm]]
                lappend areas [list [expr {$side * $side * 1e12}] {*}$deviations]
            }
            coefficients $areas
        } fit]} {
            lappend failures "$device: $fit (log [dict get $result log])"
            continue
        }
        lassign $fit coefficient rows
        foreach row $rows side $sides {
            lassign $row area sigmaVt sigmaBeta
            lappend lines [format "area %s %.4g %.4g %d %.4g %.4g" $device \
                [expr {$side * 1e6}] [expr {$side * 1e6}] $samples [expr {$sigmaVt * 1e3}] [expr {$sigmaBeta * 100}]]
        }
        lassign $coefficient avt abeta avtPair abetaPair
        lappend lines [format "coefficient %s %.4g %.4g %.4g %.4g" $device \
            [expr {$avt * 1e3}] [expr {$abeta * 100}] [expr {$avtPair * 1e3}] [expr {$abetaPair * 100}]]
    }
    if {[llength $failures]} {
        Fail "[llength $failures] of [dict size $runs] runs failed, [file tail ${-out}] was not written:\n  [join $failures "\n  "]"
    }

    # Write through a temporary file
    file mkdir [file dirname ${-out}]
    set channel [open ${-out}.tmp w]
    puts $channel "# celdra mismatch, Pelgrom coefficients of the kit's mismatch section; generated, do not edit"
    puts $channel "# corner tt mismatch temp 27 samples $samples seed $seed ngspice $version kit ${-kit}"
    puts $channel "# bias VDS $vds V, VGS [join $vgs { and }] V; square devices"
    puts $channel "# sigma(VT) = avt / sqrt(W L) for one device, sigma(dVT) = avt_pair / sqrt(W L) for a pair; likewise beta"
    puts $channel "# columns area: device w_um l_um samples sigma_vt_mv sigma_beta_pct"
    puts $channel "# columns coefficient: device avt_mv_um abeta_pct_um avt_pair_mv_um abeta_pair_pct_um"
    foreach line $lines {
        puts $channel $line
    }
    close $channel
    file rename -force ${-out}.tmp ${-out}
    Progress "wrote ${-out}"
    return ${-out}
}

# Read the coefficients: dict device -> {avt_mv_um .. abeta_pair_pct_um}
proc ::celdra::mismatch::read {file} {
    if {![file isfile $file] || ![file readable $file]} {
        Fail "$file: cannot read the Pelgrom coefficients"
    }
    set channel [open $file r]
    set lines [split [::read $channel] \n]
    close $channel
    set result [dict create]
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        switch -- [lindex $words 0] {
            area {
                set expected 7
            }
            coefficient {
                set expected 6
            }
            default {
                Fail "$file:$number: unknown row [lindex $words 0]"
            }
        }
        if {[llength $words] != $expected} {
            Fail "$file:$number: [llength $words] fields, a [lindex $words 0] row has $expected"
        }
        foreach value [lrange $words 2 end] {
            if {![::celdra::finite $value]} {
                Fail "$file:$number: $value is not a number"
            }
        }
        if {[lindex $words 0] eq "coefficient"} {
            set device [lindex $words 1]
            if {[dict exists $result $device]} {
                Fail "$file:$number: $device is given twice"
            }
            dict set result $device [dict create \
                avt_mv_um [lindex $words 2] abeta_pct_um [lindex $words 3] \
                avt_pair_mv_um [lindex $words 4] abeta_pair_pct_um [lindex $words 5]]
        }
    }
    if {[dict size $result] == 0} {
        Fail "$file: no coefficient rows"
    }
    return $result
}

# Helpers

proc ::celdra::mismatch::Mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

proc ::celdra::mismatch::Sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        Fail "a standard deviation needs two values at least"
    }
    set mean [Mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Differences of consecutive samples, 1 - 2, 3 - 4, ...
proc ::celdra::mismatch::Pairs {values} {
    set differences {}
    foreach {a b} $values {
        if {$b ne ""} {
            lappend differences [expr {$a - $b}]
        }
    }
    return $differences
}

proc ::celdra::mismatch::Progress {line} {
    puts stderr "celdra mismatch: $line"
}

proc ::celdra::mismatch::Fail {message} {
    return -code error -level 2 -errorcode {CELDRA MISMATCH} $message
}

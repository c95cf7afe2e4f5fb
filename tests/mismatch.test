# Pelgrom coefficient tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work [file join $root build tests mismatch]
set celdra [file join $root bin celdra]
set built [file join $root build tables pelgrom.txt]
lappend auto_path $root
package require celdra 0.1

file delete -force $work
file mkdir $work

# Return the error message of a script, or a note that it passed
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Match numbers to a part in a million
proc near {expected actual} {
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($e - $a) > 1e-6 * max(abs($e), 1e-30)} {
            return 0
        }
    }
    return 1
}
customMatch near near

# Read a parameter of the kit's mismatch section
proc kitParameter {name} {
    set file [file join [::celdra::spice::models] sg13g2_moslv_mismatch.lib]
    set channel [open $file r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)" $text -> value]} {
        error "$file: no parameter $name"
    }
    return $value
}

puts "mismatch: against the kit's own parameters"

# The kit draws each device's threshold shift with a sigma of
# delvto_mm / sqrt(W L) with W L in um^2, so the single-device coefficient is
# delvto_mm in V um. Its current factor moves by factuo_mm / sqrt(W L) through
# the mobility, and by dw_mm / W and dl_mm / L through the drawn size, which
# for a square device is sqrt(factuo_mm^2 + dw^2 + dl^2) / sqrt(W L) with dw
# and dl in um. A pair differs by sqrt(2) times more. The coefficients come
# from 1000 samples at each area, so they scatter by about 3 %; a limit of
# 12 % still fails on a factor of sqrt(2), which is 41 %.
set limit 0.12
if {![file isfile $built]} {
    puts "  $built is missing: run make mismatch"
}
foreach device {sg13_lv_nmos sg13_lv_pmos} type {nmos pmos} {
    set delvto [kitParameter sg13g2_lv_${type}_delvto_mm]
    set factuo [kitParameter sg13g2_lv_${type}_factuo_mm]
    set dw [expr {[kitParameter sg13g2_lv_${type}_dw_mm] * 1e6}]
    set dl [expr {[kitParameter sg13g2_lv_${type}_dl_mm] * 1e6}]
    set avt [expr {$delvto * 1e3}]
    set abeta [expr {sqrt($factuo ** 2 + $dw ** 2 + $dl ** 2) * 100}]
    set hand [dict create avt_mv_um $avt abeta_pct_um $abeta \
        avt_pair_mv_um [expr {$avt * sqrt(2)}] abeta_pair_pct_um [expr {$abeta * sqrt(2)}]]
    dict for {name expected} $hand {
        test mismatch-kit-$device-$name "the fitted $name of $device lies within 12 % of the kit's" -body {
            set measured [dict get [::celdra::mismatch::read $built] $device $name]
            puts [format "  %s %s: fitted %.4g, from the kit's parameters %.4g" $device $name $measured $expected]
            expr {abs($measured / $expected - 1) <= $limit}
        } -result 1
    }
}

# A pair coefficient given in place of a single one is off by sqrt(2)
test mismatch-kit-catches-root-two {the limit fails a coefficient that is sqrt(2) off} -body {
    set expected [expr {[kitParameter sg13g2_lv_nmos_delvto_mm] * 1e3}]
    set measured [dict get [::celdra::mismatch::read $built] sg13_lv_nmos avt_pair_mv_um]
    expr {abs($measured / $expected - 1) <= $limit}
} -result 0

puts "mismatch: separation of threshold and current factor"

# Relative current deviation is dbeta - (gm/ID) dVT at each bias, here with
# gm/ID of 20 and 2 per V at the two biases
test mismatch-separate {threshold and current-factor deviations are recovered} -body {
    set dvt {0.002 -0.001 0.0 0.003 -0.004}
    set dbeta {0.001 0.0 -0.002 0.004 -0.003}
    set ids {{} {}}
    set gm {{} {}}
    foreach shift $dvt factor $dbeta {
        foreach bias {0 1} current {1e-6 1e-4} ratio {20.0 2.0} {
            set value [expr {$current * (1 + $factor - $ratio * $shift)}]
            lset ids $bias [concat [lindex $ids $bias] $value]
            lset gm $bias [concat [lindex $gm $bias] [expr {$ratio * $current}]]
        }
    }
    lassign [::celdra::mismatch::separate $ids $gm] foundVt foundBeta
    set meanVt [::celdra::mismatch::Mean $dvt]
    set meanBeta [::celdra::mismatch::Mean $dbeta]
    set errors {}
    foreach a $dvt b $foundVt c $dbeta d $foundBeta {
        lappend errors [expr {abs(($a - $meanVt) - $b) < 2e-5 && abs(($c - $meanBeta) - $d) < 2e-4}]
    }
    lsort -unique $errors
} -result 1

test mismatch-separate-close {biases of nearly equal gm/ID fail} -body {
    failure {::celdra::mismatch::separate {{1 1.1 0.9 1} {2 2.2 1.8 2}} {{10 10 10 10} {19 19 19 19}}}
} -match glob -result "gm/ID at the two biases, 10.0 and 9.5 per V, is too close*"

test mismatch-separate-few {fewer than four samples fail} -body {
    failure {::celdra::mismatch::separate {{1 2} {1 2}} {{1 2} {1 2}}}
} -result "too few or unequal samples (2, 2)"

puts "mismatch: coefficients"

# Deviations 1, -1, -1, 1 (mV) have a sample sigma of sqrt(4/3) mV, and
# their pair differences 2, -2 a sigma of sqrt(8) mV. At 4 um^2 the
# coefficients are twice the sigmas.
test mismatch-coefficients {coefficients from known deviations} -body {
    set deviations {0.001 -0.001 -0.001 0.001}
    lindex [::celdra::mismatch::coefficients [list [list 4.0 $deviations $deviations]]] 0
} -match near -result [list [expr {2 * sqrt(4.0 / 3) * 1e-3}] [expr {2 * sqrt(4.0 / 3) * 1e-3}] \
    [expr {2 * sqrt(8.0) * 1e-3}] [expr {2 * sqrt(8.0) * 1e-3}]]

# Deviations of +-2 mV at 1 um^2 and at 4 um^2 give single coefficients of
# 2 and 4 mV um, whose root mean square is sqrt(10) mV um in either order.
# The factor sqrt(3/4) undoes the sample sigma of four values.
foreach {name order} {small-first {1.0 4.0} large-first {4.0 1.0}} {
    test mismatch-coefficients-$name "the coefficient is the same whichever area comes first ($name)" -body {
        set deviations {0.002 -0.002 -0.002 0.002}
        set areas {}
        foreach area $order {
            lappend areas [list $area $deviations $deviations]
        }
        expr {[lindex [::celdra::mismatch::coefficients $areas] 0 0] * sqrt(3.0 / 4)}
    } -match near -result [expr {sqrt(10.0) * 1e-3}]
}

test mismatch-coefficients-area {an area that is not positive fails} -body {
    failure {::celdra::mismatch::coefficients {{0 {1 2 3 4} {1 2 3 4}}}}
} -result "area 0 is not a positive number"

puts "mismatch: decks and files"

test mismatch-deck {the deck holds every sample of both areas at the mismatch corner} -body {
    set lines [split [::celdra::mismatch::deck sg13_lv_pmos] \n]
    list [llength [lsearch -all -regexp $lines {^\.lib .*/cornerMOSlv\.lib mos_tt_mismatch$}]] \
        [llength [lsearch -all -regexp $lines {^xa1s\d+ d g 0 0 sg13_lv_pmos w=1e-06 l=1e-06 ng=1$}]] \
        [llength [lsearch -all -regexp $lines {^xa2s\d+ d g 0 0 sg13_lv_pmos w=4e-06 l=4e-06 ng=1$}]] \
        [lsearch -inline $lines "dc vg *"] [lsearch -inline $lines "vd *"]
} -result {1 1000 1000 {dc vg -0.25 -0.9 -0.65} {vd d 0 -0.05}}

test mismatch-seed {the deck fixes the seed of its draws} -body {
    lsearch -inline [split [::celdra::mismatch::deck sg13_lv_nmos] \n] ".option seed=*"
} -result ".option seed=$::celdra::mismatch::seed"

test mismatch-repeat {two runs give the same coefficients} -body {
    puts "  two Monte Carlo runs ..."
    set texts {}
    foreach run {first second} {
        set out [file join $work $run pelgrom.txt]
        ::celdra::mismatch::run -out $out -work [file join $work $run runs] -jobs 2
        set channel [open $out r]
        lappend texts [lsearch -all -inline [split [read $channel] \n] coefficient*]
        close $channel
    }
    expr {[lindex $texts 0] eq [lindex $texts 1] && [llength [lindex $texts 0]] == 2}
} -result 1

foreach {name pattern} {
    not_number     {*pelgrom_not_number.txt:3: abc is not a number}
    short_row      {*pelgrom_short_row.txt:2: 5 fields, a coefficient row has 6}
    unknown_row    {*pelgrom_unknown_row.txt:3: unknown row slope}
    no_coefficient {*pelgrom_no_coefficient.txt: no coefficient rows}
} {
    test mismatch-read-$name "a garbled coefficient file fails with file and line ($name)" -body {
        failure [list ::celdra::mismatch::read [file join $cases pelgrom_$name.txt]]
    } -match glob -result $pattern
}

test mismatch-read-missing {a missing coefficient file fails} -body {
    failure {::celdra::mismatch::read [file join $work absent.txt]}
} -match glob -result "*absent.txt: cannot read the Pelgrom coefficients"

test mismatch-samples-missing {a run that wrote no samples fails} -body {
    failure {::celdra::mismatch::readSamples [file join $work absent.txt]}
} -match glob -result "*absent.txt: ngspice wrote no samples"

test mismatch-nokit {a run under a kit that does not exist fails and writes nothing} -body {
    puts "  ngspice with kit nokit ..."
    set out [file join $work nokit pelgrom.txt]
    set code [catch {exec $celdra mismatch -kit nokit -jobs 2 -out $out -work [file join $work nokit runs] 2>@1} output]
    list $code [string match "*2 of 2 runs failed*run.log)*" $output] [file exists $out] [file exists $out.tmp]
} -result {1 1 0 0}

cleanupTests

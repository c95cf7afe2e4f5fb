# Static common-mode error against ngspice

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests cm_static]
lappend auto_path $root
package require celdra 0.1

file delete -force $work
file mkdir $work

set netlist [file join $root designs opamp1 opamp1.spice]
set limits [file join $root signoff opamp1.limits.toml]
set samples 50
set jobs 2

# Predicted sigma of vf - vb at tt, 1.2 V
puts "cm_static: predicted spread of vf - vb of the committed netlist at tt"
set ::celdra::size::folder ""
set intent [::celdra::size::intent [file join $root designs opamp1 intent.tcl]]
set ::celdra::size::Intent [dict replace $intent currents [::celdra::size::Currents $intent]]
set corners [::celdra::corners::read $limits]
set pelgrom [::celdra::size::Pelgrom [file join $::celdra::tables::folder pelgrom.txt]]
set sized [::celdra::size::readNetlist $netlist]
set state [::celdra::size::solve $sized $corners tt 1.2]
lassign [::celdra::size::spread $sized $corners tt 1.2 $state $pelgrom] - - sigma contributions
set predicted [expr {1e3 * $sigma}]
set shifts [lmap pair [::celdra::size::largest $contributions 5] {
    format "%s %+.2f" [lindex $pair 0] [expr {1e3 * [lindex $pair 1]}]
}]
puts [format "  vf - vb %.3f mV, sigma %.3f mV; largest moves per sigma in mV: %s" \
    [expr {1e3 * [dict get $state figures cm_error]}] $predicted [join $shifts {, }]]

# Supply samples of the compare run, seeds 1 to 50
puts "cm_static: $samples supply samples at tt with $jobs jobs"
set setting [dict get $corners tt]
dict set setting name tt
set folders {}
for {set seed 1} {$seed <= $samples} {incr seed} {
    lappend folders [::celdra::spice::prepare [file join $work tt_supply_seed$seed] \
        [::celdra::compare::sampleDeck supply $netlist $setting $seed]]
}
set started [clock milliseconds]
set results [::celdra::spice::runAll $folders $jobs]
set problems {}
set values {}
foreach folder $folders {
    set outcome [dict get $results $folder]
    if {[dict get $outcome status] ne "ok"} {
        lappend problems "[file tail $folder]: [dict get $outcome message] (log [dict get $outcome log])"
        continue
    }
    if {[catch {::celdra::compare::evaluate supply $folder} figures]} {
        lappend problems "[file tail $folder]: $figures"
        continue
    }
    lappend values [dict get $figures cm_static_mv]
}
if {[llength $problems]} {
    set sampled "[llength $problems] of $samples samples cannot be read:\n  [join $problems "\n  "]"
} elseif {[catch {::celdra::compare::statistics $values} sampled]} {
    set sampled "samples: $sampled"
}
puts [format "  ran in %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
if {[dict exists $sampled sigma]} {
    puts [format "  simulated sigma %.3f mV, mean %.3f mV over %d samples" \
        [dict get $sampled sigma] [dict get $sampled mean] [dict get $sampled count]]
}

# Verdict of the compare judge on a prediction
proc verdict {prediction} {
    if {![dict exists $::sampled sigma]} {
        error $::sampled
    }
    set entry [dict get $::celdra::compare::figures cm_static_sigma_mv]
    set judged [::celdra::compare::judge [dict get $entry kind] [dict get $entry tolerance] $prediction [dict get $::sampled sigma]]
    puts [format "  %.3f mV predicted: error %+.1f %%, %s" $prediction [dict get $judged error] [dict get $judged verdict]]
    dict get $judged verdict
}

puts "cm_static: predicted sigma against the samples"

test cm-static-sigma-tt {the predicted sigma of vf - vb lies within the compare tolerance of 50 samples at tt} -body {
    verdict $predicted
} -result ok

test cm-static-sigma-halved {half the predicted sigma would miss the samples} -body {
    verdict [expr {$predicted / 2.0}]
} -result miss

test cm-static-sigma-doubled {twice the predicted sigma would miss the samples} -body {
    verdict [expr {$predicted * 2.0}]
} -result miss

test cm-static-sample-count {every sample of seeds 1 to 50 was read} -body {
    if {![dict exists $sampled count]} {
        error $sampled
    }
    dict get $sampled count
} -result 50

cleanupTests
